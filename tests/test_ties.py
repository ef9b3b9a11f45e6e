"""Well ties of the tap cell."""

import importlib.util

import pytest

from fulcrum.rules import ROOT
from fulcrum.ties import Nets, TieError, faults, main

SPEC = importlib.util.spec_from_file_location("tap_layout", ROOT / "cells" / "tap" / "layout.py")
TAP = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(TAP)


def tap(tmp_path, contacts=None, label=None):
    """The tap cell's GDS, without the contacts of one rail or without one rail label."""
    cell = TAP.draw()
    cell.shapes = [shape for shape in cell.shapes if not (shape[0] == "licon" and shape[2] == contacts)]
    cell.labels = [one for one in cell.labels if not (one[0] == "met1_label" and one[1] == label)]
    return str(cell.gds(tmp_path / "tap.gds")), cell.name


def test_real_tap_is_tied(tmp_path):
    path, name = tap(tmp_path)
    assert faults(path, name) == []
    assert main([path, name]) == 0


@pytest.mark.parametrize("rail, well", [("VPWR", "VPB"), ("VGND", "VNB")])
def test_tap_without_contacts(tmp_path, rail, well):
    path, name = tap(tmp_path, contacts=rail)
    found = faults(path, name)
    assert len(found) == 1 and found[0].startswith(well)
    assert main([path, name]) == 1


def test_missing_file(tmp_path):
    with pytest.raises(TieError, match="no such GDS"):
        faults(tmp_path / "absent.gds", "fmx12t__tap_1")
    assert main([str(tmp_path / "absent.gds"), "fmx12t__tap_1"]) == 2


def test_missing_cell(tmp_path):
    path, _ = tap(tmp_path)
    with pytest.raises(TieError, match="no cell fmx12t__fill_1"):
        faults(path, "fmx12t__fill_1")
    assert main([path, "fmx12t__fill_1"]) == 2


def test_missing_label(tmp_path):
    path, name = tap(tmp_path, label="VGND")
    assert main([path, name]) == 2


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_joining_unequal_groups(first, second):
    nets = Nets(5)
    nets.join(0, 1)
    nets.join(1, 2)
    nets.join(first, second)
    assert len({nets.find(piece) for piece in range(4)}) == 1
    assert nets.find(4) == 4
