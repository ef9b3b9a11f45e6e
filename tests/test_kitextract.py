"""Magic extraction of the hs kit cells."""

import pytest

from fulcrum import characterise as char
from fulcrum import kitextract


def test_an_hs_inverter(tmp_path):
    path, = kitextract.extract(["sky130_fd_sc_hs__inv_1"], kitextract.library_gds(), tmp_path / "out", tmp_path / "work")
    text = path.read_text()
    assert text.startswith("* sky130_fd_sc_hs__inv_1, extracted by Magic")
    assert set(char.ports(text, "sky130_fd_sc_hs__inv_1")) == {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert sorted(words[5] for words in devices) == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
    assert "#" not in text


def test_a_cell_that_is_not_in_the_library(tmp_path):
    with pytest.raises(kitextract.ExtractError, match="sky130_fd_sc_hs__nokit: not in"):
        kitextract.extract(["sky130_fd_sc_hs__nokit"], kitextract.library_gds(), tmp_path / "out", tmp_path / "work")


@pytest.mark.parametrize("netlist, message", [
    ("* nothing here\n", "has no .subckt"),
    (".subckt sky130_fd_sc_hs__inv_1 A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "lacks an nfet or a pfet"),
])
def test_a_garbled_magic_netlist(tmp_path, netlist, message):
    with pytest.raises(kitextract.ExtractError, match=message):
        kitextract.tidy("sky130_fd_sc_hs__inv_1", netlist, tmp_path)


TIE = ".subckt sky130_fd_sc_hs__conb_1 VNB VPB VPWR VGND LO HI\n{devices}.ends\n"
RESISTORS = "X0 VPWR HI sky130_fd_pr__res_generic_po w=0.51 l=0.045\nX1 LO VGND sky130_fd_pr__res_generic_po w=0.51 l=0.045\n"


def test_a_tie_of_resistors_alone(tmp_path):
    path = kitextract.tidy("sky130_fd_sc_hs__conb_1", TIE.format(devices=RESISTORS), tmp_path)
    assert char.ports(path.read_text(), "sky130_fd_sc_hs__conb_1") == "VNB VPB VPWR VGND LO HI".split()


@pytest.mark.parametrize("devices", ["", "C0 HI LO 0.05f\n",
                                     RESISTORS + "X2 HI LO VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"])
def test_a_tie_without_its_resistors_or_with_one_kind_of_transistor(tmp_path, devices):
    with pytest.raises(kitextract.ExtractError, match="lacks an nfet or a pfet"):
        kitextract.tidy("sky130_fd_sc_hs__conb_1", TIE.format(devices=devices), tmp_path)


def test_a_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kitextract.ExtractError, match="no sky130_fd_sc_hs GDS"):
        kitextract.library_gds()


def test_an_unset_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kitextract.ExtractError, match="FLOW_HOME is not set"):
        kitextract.library_gds()
