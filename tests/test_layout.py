"""Drawing checks on small made-up cells."""

import importlib.util

import pytest

from fulcrum.layout import Cell, LayoutError
from fulcrum.rules import ROOT


def strip(widths, pitch, sites=6):
    """An NMOS strip with gates at the given pitch, a contact between each pair."""
    cell = Cell("fmx12t__strip_1", sites)
    contacts = [cell.t.x_track(1) + n * pitch for n in range(len(widths) + 1)]
    gates = [contact + pitch / 2 for contact in contacts[:-1]]
    cell.diffusion("n", contacts, gates, widths)
    return cell


def routed(owner="A", low=-0.3):
    """A two-site cell with a vertical li1 strip of the owner's net through a pin site."""
    cell = Cell("fmx12t__pin_1", 2)
    x, y = cell.t.x_track(1), cell.t.y_track(5)
    cell.vli(x, y + low, y + 0.3, owner)
    return cell, x, y


# Diffusion

@pytest.mark.parametrize("widths", [[0.84, 0.42], [0.42, 0.84]])
def test_unequal_widths_at_tight_pitch(widths):
    with pytest.raises(LayoutError, match="poly.7"):
        strip(widths, 0.46)


def test_equal_widths_at_tight_pitch():
    cell = strip([0.84, 0.84], 0.46)
    assert sum(layer == "diff" for layer, _, _ in cell.shapes) == 2


def test_unequal_widths_at_wider_pitch():
    strip([0.84, 0.42], 0.69)


def test_width_below_difftap_2():
    cell = Cell("fmx12t__span_1", 1)
    assert cell.span("n", 0.42) == (0.235, 0.655)
    with pytest.raises(LayoutError, match="difftap.2"):
        cell.span("n", 0.415)


@pytest.mark.parametrize("kind, fits, leaves", [("n", 0.84, 0.845), ("p", 1.145, 1.15)])
def test_width_leaving_its_region(kind, fits, leaves):
    cell = Cell("fmx12t__span_1", 1)
    cell.span(kind, fits)
    with pytest.raises(LayoutError, match="region"):
        cell.span(kind, leaves)


# Pins

def test_pin_on_grid(tmp_path):
    cell, x, y = routed()
    cell.pin("A", x, y, "INPUT")
    assert cell.gds(tmp_path / "pin.gds").stat().st_size > 0
    assert "  PIN A\n" in cell.lef(["A", "VPWR", "VGND", "VNB", "VPB"], "test", tmp_path / "pin.lef").read_text()


@pytest.mark.parametrize("dx, dy", [(0.005, 0.0), (0.0, 0.005)])
def test_pin_off_grid(dx, dy):
    cell, x, y = routed()
    with pytest.raises(LayoutError, match="routing grid"):
        cell.pin("A", x + dx, y + dy, "INPUT")


@pytest.mark.parametrize("owner, low", [("B", -0.3), ("A", 0.0)], ids=["other net", "half covered"])
def test_pin_without_its_own_li1(owner, low):
    cell, x, y = routed(owner, low)
    with pytest.raises(LayoutError, match="no li1 of its own"):
        cell.pin("A", x, y, "INPUT")


# Poly contacts

def test_poly_contact_pads_along_either_axis():
    cell = Cell("fmx12t__pad_1", 2)
    r = cell.r
    x, y = cell.t.x_track(0), cell.t.contact_rows[1]
    tall = cell.poly_contact(x, y, "A")
    wide = cell.poly_contact(x + 0.46, y, "B", along="x")
    enclosed = r["licon.1"] + 2 * r["li.5"]
    assert tall[2] - tall[0] == pytest.approx(r["li.1"]) and tall[3] - tall[1] == pytest.approx(enclosed)
    assert wide[2] - wide[0] == pytest.approx(enclosed) and wide[3] - wide[1] == pytest.approx(r["li.1"])
    with pytest.raises(LayoutError, match="cannot reach"):
        cell.poly_contact(x, y, "C", li_reach=y + 0.5, along="x")
    with pytest.raises(LayoutError, match="along x or y"):
        cell.poly_contact(x, y, "D", along="z")


# Via landings on pins

def landed(*gaps):
    """A pin on a two-site cell with a 0.14 um met1 line of another net at each gap right of a 0.29 um landing."""
    cell, x, y = routed()
    cell.pin("A", x, y, "INPUT")
    for gap in gaps:
        left = x + 0.145 + gap
        cell.met1(left, y - 0.5, left + 0.14, y + 0.5, "B")
    return cell


@pytest.mark.parametrize("gap", [0.135, 0.14, 0.145])
def test_landing_clearance_near_m1_2(gap):
    assert landed(gap).landing_clearance("A") == pytest.approx(gap, abs=1e-6)
    # the narrow landing gains 0.03 um on each side
    assert landed(gap).landing_clearance("A", "L1M1_PR_M") == pytest.approx(gap + 0.03, abs=1e-6)


@pytest.mark.parametrize("gaps", [(0.3, 0.2), (0.2, 0.3)])
def test_landing_clearance_takes_the_nearest(gaps):
    assert landed(*gaps).landing_clearance("A") == pytest.approx(0.2, abs=1e-6)


def test_landing_clearance_across_a_corner():
    cell, x, y = routed()
    cell.pin("A", x, y, "INPUT")
    cell.met1(x + 0.145 + 0.09, y + 0.115 + 0.12, x + 1.0, y + 1.0, "B")
    assert cell.landing_clearance("A") == pytest.approx(0.15, abs=1e-6)


def test_landing_clearance_needs_a_pin_a_via_and_other_metal():
    cell = landed(0.2)
    with pytest.raises(LayoutError, match="0 pin labels for Z"):
        cell.landing_clearance("Z")
    with pytest.raises(LayoutError, match="no landing"):
        cell.landing_clearance("A", "M1M2_PR")
    bare, x, y = routed()
    bare.pin("A", x, y, "INPUT")
    bare.shapes = [shape for shape in bare.shapes if shape[0] != "met1"]
    with pytest.raises(LayoutError, match="no met1 of another net"):
        bare.landing_clearance("A")


def layout_script(folder):
    spec = importlib.util.spec_from_file_location(f"{folder}_layout", ROOT / "cells" / folder / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_mux2_a0_takes_the_usual_landing():
    cell = layout_script("muxtg2").draw()
    assert cell.landing_clearance("A0") >= cell.r["m1.2"]


def support_cells():
    drawn = [layout_script("tie").draw()]
    for folder in ("inv", "buf", "and2", "ebufn", "fa", "ha"):
        module = layout_script(folder)
        drawn += [module.draw(*size) for size in module.SIZES]
    return drawn


@pytest.mark.parametrize("via", ["L1M1_PR", "L1M1_PR_M"])
def test_support_cell_pins_take_either_landing(via):
    short = [(cell.name, net, cell.landing_clearance(net, via)) for cell in support_cells() for net in cell.pins
             if cell.landing_clearance(net, via) < cell.r["m1.2"]]
    assert short == []


@pytest.mark.parametrize("folder", ["muxtg2", "muxi2t", "xnx2", "muxs2", "cmp42"])
@pytest.mark.parametrize("via", ["L1M1_PR", "L1M1_PR_M"])
def test_central_cell_pins_take_either_landing(folder, via):
    cell = layout_script(folder).draw()
    assert [(net, cell.landing_clearance(net, via)) for net in cell.pins if cell.landing_clearance(net, via) < cell.r["m1.2"]] == []


def test_least_spacings_from_the_rules():
    cell = Cell("fmx12t__spacing_1", 3)
    # licon.1 / 2 + licon.11 + half the gate, and difftap.3 / 2 + licon.1 / 2 + licon.5a
    assert cell.near == 0.215
    assert cell.first == 0.26


def test_stack_needs_poly_7_beside_its_end_gates():
    cell = Cell("fmx12t__stack_1", 6)
    reach, half = cell.edge(), cell.t.gate_length / 2
    left = 0.5
    # the first gate as close to the left contact as poly.7 allows, then 0.005 um closer
    gate = left - reach + half + cell.r["poly.7"]
    cell.stack("n", left, left + 0.75, [gate, left + 0.5], 0.84)
    with pytest.raises(LayoutError, match="poly.7"):
        cell.stack("n", left, left + 0.75, [gate - 0.005, left + 0.5], 0.84)
    # a narrower strip's gate beside the left contact pulls the diffusion in by poly.4
    box = cell.stack("n", left, left + 1.2, [left + 0.4, left + 0.8], 0.84, beside=left - 0.2)
    assert box[0] == pytest.approx(left - 0.2 + half + cell.r["poly.4"]) and box[0] > left - reach


def test_contact_within_keeps_its_li1_between_floor_and_ceiling():
    cell = Cell("fmx12t__contact_1", 4)
    low, high = cell.span("n", 0.84)
    line = cell.contact_within("n", 0.5, 0.84, "Y", floor=low + 0.2)
    assert line[1] >= low + 0.2 - 1e-9
    with pytest.raises(LayoutError, match="no room for a contact"):
        cell.contact_within("n", 0.5, 0.84, "Y", floor=high - 0.1)


@pytest.mark.parametrize("channel", [0.4, 3.6])
def test_channel_pads_reach_toward_the_channel(channel):
    cell = Cell("fmx12t__channel_1", 6)
    half, row, pad = cell.r["li.1"] / 2, 2.04, 0.2
    end = cell.channel("S", row, channel, 0.5, 1.5, 2.0, pad)
    assert end == ((1.5 - half, row - pad, 2.0, row + half) if channel < row else (1.5 - half, row - half, 2.0, row + pad))
    lines = [box for layer, box, net in cell.shapes if layer == "li1" and net == "S"]
    along = [box for box in lines if box[1] == pytest.approx(channel - half) and box[3] == pytest.approx(channel + half)]
    assert len(along) == 1 and along[0][0] == pytest.approx(0.5 - half) and along[0][2] == pytest.approx(1.5 + half)
    assert len(lines) == 4
