"""Corners of the specification and the cut device models."""

import re
import subprocess
from pathlib import Path

import pytest

from fulcrum.models import ModelError, corners, devices, kit_models, light_include

TT = '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
SS = '[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n'

# device lines as Magic's extraction writes them
EXTRACTED = """* NGSPICE file created from fmx12t__mux2_1.ext - technology: sky130A

.subckt fmx12t__mux2_1 A0 A1 S X VGND VNB VPB VPWR
X0 X m VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.88 as=0.16 ps=1.34 w=1.14 l=0.15
X1 m S a0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=0.92 as=0.11 ps=1.36 w=0.65 l=0.15
X2 VGND m X VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17 pd=1.82 as=0.09 ps=0.92 w=0.65 l=0.15
C0 VPWR X 0.12f
.ends
"""
PAIR = ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_project_corners():
    found = corners()
    assert list(found) == ["tt_025C_1v80", "ss_100C_1v60"]
    assert found["tt_025C_1v80"] == {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0}
    assert found["ss_100C_1v60"] == {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100.0}


@pytest.mark.parametrize("text", [
    'kind = "cells"\n',
    TT.replace("vdd = 1.8\n", ""),
    TT.replace("temp = 25\n", ""),
    TT.replace('name = "tt_025C_1v80"\n', ""),
    TT.replace('"tt"', '"typical"'),
    TT.replace("vdd = 1.8", "vdd = 0.0"),
    TT.replace("vdd = 1.8", "vdd = true"),
    TT.replace("vdd = 1.8", 'vdd = "1.8"'),
    TT.replace("temp = 25", "temp = nan"),
    TT + TT.replace('"tt"', '"ss"'),
    TT.replace("[[corner]]", "[corner]"),
    "corner = 3\n",
    "[[corner\n",
])
def test_bad_limits(tmp_path, text):
    with pytest.raises(ModelError):
        corners(limits(tmp_path, text))


def test_limits_file_missing_or_unreadable(tmp_path):
    with pytest.raises(ModelError, match="no such"):
        corners(tmp_path / "absent.toml")
    with pytest.raises(ModelError):
        corners(tmp_path)
    (tmp_path / "binary.toml").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(ModelError, match="TOML"):
        corners(tmp_path / "binary.toml")


def test_corners_keep_order(tmp_path):
    assert list(corners(limits(tmp_path, SS + TT))) == ["ss_100C_1v60", "tt_025C_1v80"]


def test_devices():
    assert devices(EXTRACTED) == PAIR
    assert devices(EXTRACTED.upper()) == PAIR
    assert devices("X3 a b c\n+ d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n") == ["sky130_fd_pr__pfet_01v8_hvt"]
    assert devices("* X4 a b c d sky130_fd_pr__nfet_01v8 w=1\n") == []


def test_light_include(tmp_path):
    text = light_include("tt", PAIR, tmp_path).read_text()
    assert sorted(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)) == PAIR
    assert len(re.findall(r"^\.ends\b", text, re.M | re.I)) == 2
    assert "parameters_fet_tt.spice" in text


def test_light_include_unknown_device(tmp_path):
    with pytest.raises(ModelError, match="sky130_fd_pr__nfet_01v8_xyz"):
        light_include("tt", PAIR + ["sky130_fd_pr__nfet_01v8_xyz"], tmp_path)


def test_light_include_takes_the_resistor_file_whole(tmp_path):
    text = light_include("tt", PAIR + ["sky130_fd_pr__res_generic_po"], tmp_path).read_text()
    assert sorted(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)) == PAIR
    assert re.search(r"^\.include \S+/continuous/models_resistors\.spice$", text, re.M)
    assert "models_resistors" not in light_include("tt", PAIR, tmp_path).read_text()


def test_light_include_refuses_a_resistor_that_needs_another_file(tmp_path):
    # its end caps are subcircuits of the capacitor models
    with pytest.raises(ModelError, match="res_xhigh_po instantiates sky130_fd_pr__model__parasitic__cap_p2ps"):
        light_include("tt", ["sky130_fd_pr__res_xhigh_po"], tmp_path)


def test_light_include_unknown_process(tmp_path):
    with pytest.raises(ModelError, match="typical"):
        light_include("typical", PAIR, tmp_path)


def test_light_include_needs_other_subcircuits(tmp_path):
    # this device instantiates a base subcircuit and a parasitic diode from another model file
    with pytest.raises(ModelError, match="diode"):
        light_include("tt", ["sky130_fd_pr__nfet_g5v0d16v0"], tmp_path)


def test_light_include_simulates_as_the_kit_library(tmp_path):
    # a second simulation of one inverter edge with the kit's whole combined library, at the slow corner
    cases = Path(__file__).parent / "cases" / "char"
    waves = {}
    for name, models in (("light", f".include {light_include('ss', PAIR, tmp_path)}"),
                         ("kit", f".lib {kit_models() / 'sky130.lib.spice'} ss")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.sp").write_text("\n".join([
            f"* inverter edge with the {name} models", models, ".temp 100", f".include {cases / 'inv_cap.spice'}",
            "Vpwr vpwr 0 1.6", "Vgnd vgnd 0 0", "Va a 0 pwl(0 0 0.1n 0 0.2n 1.6)",
            "X1 a y vgnd vgnd vpwr vpwr test_inv_cap", ".control", "tran 5p 1n 0 5p", "wrdata out.txt v(y) i(vpwr)",
            ".endc", ".end", ""]))
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, check=True)
        waves[name] = [[float(word) for word in line.split()] for line in (folder / "out.txt").read_text().splitlines()]
    assert len(waves["light"]) == len(waves["kit"]) > 100
    assert waves["light"][-1][1] < 0.05
    assert max(abs(a - b) for one, other in zip(waves["light"], waves["kit"]) for a, b in zip(one, other)) < 1e-9
