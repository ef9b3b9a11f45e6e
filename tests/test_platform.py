import math

import pytest

from fulcrum.block import platform
from fulcrum.rules import TABLE, Rules
from fulcrum.template import Template

CELLS = ["fmx12t__inv_1", "fmx12t__tap_1", "fmx12t__fill_1", "fmx12t__tie_1", "fmx12t__buf_1"]
NETLIST = "module mult8 (a, y);\n  fmx12t__inv_1 u1 (.A(a), .Y(y));\n  fmx12t__buf_1 u2 (.A(a), .X(y));\nendmodule\n"


def table(tmp_path, lu):
    text = TABLE.read_text().replace('"LU.2" = 15.0', f'"LU.2" = {lu}')
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return Rules(path)


def test_tap_distance_against_the_hand_calculation():
    # LU.2 = LU.3 = 15 um and a 4.08 um row: sqrt(15^2 - 2.04^2) = sqrt(225 - 4.1616) = 14.8606 um along the row;
    # less half of the 0.46 um tap, 14.6306 um, which is 31.8 sites, so 31 sites of 0.46 um = 14.26 um.
    distance, reach = platform.tap_distance()
    assert distance == pytest.approx(14.26, abs=1e-9)
    assert reach == pytest.approx(14.8606, abs=1e-4)
    # taps 28.52 um apart in a row leave 28.06 um, room for the widest cell of 24 um
    assert 2 * distance - 0.46 >= Template().max_width


def test_tap_distance_one_step_past_the_limit_fails(tmp_path):
    # The widest cell (24 um) needs taps 24.46 um apart, a distance of 27 sites (12.42 um), so a reach of 12.65 um
    # and an LU of sqrt(12.65^2 + 2.04^2) = 12.8134 um; 12.815 keeps 27 sites and 12.810, one grid step less, does not.
    assert platform.tap_distance(table(tmp_path, 12.815))[0] == pytest.approx(12.42, abs=1e-9)
    with pytest.raises(platform.PlatformError, match="less than the widest cell of 24 um"):
        platform.tap_distance(table(tmp_path, 12.81))


def test_tap_distance_takes_the_smaller_rule(tmp_path):
    rules = table(tmp_path, 12.81)
    assert rules["LU.3"] == 15.0
    with pytest.raises(platform.PlatformError):
        platform.tap_distance(rules)


def test_tap_distance_shorter_than_half_a_row_fails(tmp_path):
    with pytest.raises(platform.PlatformError, match="do not reach across half a row"):
        platform.tap_distance(table(tmp_path, 2.0))


def build(tmp_path, skip=()):
    """A build folder with a LEF, GDS and Liberty for each cell, less the views named in skip."""
    folder = tmp_path / "build"
    for sub in ("lef", "gds", "lib"):
        (folder / sub).mkdir(parents=True)
    (folder / "lef" / "site.lef").write_text("SITE unit12t\n  SIZE 0.460 BY 4.080 ;\nEND unit12t\n")
    for cell in CELLS:
        if ("lef", cell) not in skip:
            (folder / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 1 BY 4.08 ;\nEND {cell}\n")
        if ("gds", cell) not in skip:
            (folder / "gds" / f"{cell}.gds").write_bytes(b"")
    for corner in platform.CORNERS:
        timed = [cell for cell in CELLS if ("lib", cell, corner) not in skip and "tap" not in cell
                 and "fill" not in cell]
        (folder / "lib" / f"fmx12t__{corner}.lib").write_text(
            "library (fmx12t) {\n" + "".join(f'  cell ("{cell}") {{\n  }}\n' for cell in timed) + "}\n")
    config = tmp_path / "fmx12t.toml"
    config.write_text(f"[library]\ncells = {CELLS!r}\ntap = \"fmx12t__tap_1\"\n".replace("'", '"'))
    netlist = tmp_path / "mult8.v"
    netlist.write_text(NETLIST)
    return folder, config, netlist


def test_platform_is_written(tmp_path, monkeypatch):
    folder, config, netlist = build(tmp_path)
    out, distance = platform.write(tmp_path / "platform", folder, config, netlist)
    merged = (out / "lef" / "fmx12t_merged.lef").read_text()
    assert merged.index("SITE unit12t") < merged.index("MACRO fmx12t__inv_1")
    assert merged.count("MACRO ") == len(CELLS)
    text = (out / "config.mk").read_text()
    assert "export PLACE_SITE = unit12t" in text and "export TAP_CELL_NAME = fmx12t__tap_1" in text
    assert "export FILL_CELLS = fmx12t__fill_1\n" in text
    assert "-pitch {8.160} -offset {0} -followpins" in (out / "pdn.tcl").read_text()
    assert f"tapcell -distance {distance:.2f}" in (out / "tapcell.tcl").read_text()
    assert "make_tracks met1 -x_offset 0.170 -x_pitch 0.340" in (out / "make_tracks.tcl").read_text()
    for name in platform.STOCK.values():
        assert (out / name).is_file()


@pytest.mark.parametrize("view", ["lef", "gds"])
def test_a_used_cell_without_a_view_is_named(tmp_path, view):
    folder, config, netlist = build(tmp_path, {(view, "fmx12t__buf_1")})
    with pytest.raises(platform.PlatformError, match=f"fmx12t__buf_1: no {view.upper()}"):
        platform.write(tmp_path / "platform", folder, config, netlist)
    assert not (tmp_path / "platform").exists()


@pytest.mark.parametrize("corner", platform.CORNERS)
def test_a_used_cell_without_liberty_is_named(tmp_path, corner):
    folder, config, netlist = build(tmp_path, {("lib", "fmx12t__inv_1", corner)})
    with pytest.raises(platform.PlatformError, match=f"fmx12t__inv_1: no Liberty cell at {corner}"):
        platform.write(tmp_path / "platform", folder, config, netlist)


def test_a_netlist_cell_outside_the_library_is_named(tmp_path):
    folder, config, netlist = build(tmp_path)
    netlist.write_text(NETLIST.replace("fmx12t__buf_1", "fmx12t__buf_16"))
    with pytest.raises(platform.PlatformError, match="fmx12t__buf_16: the netlist uses it"):
        platform.write(tmp_path / "platform", folder, config, netlist)


def test_missing_or_garbled_inputs_fail(tmp_path):
    folder, config, netlist = build(tmp_path)
    with pytest.raises(platform.PlatformError, match="no such netlist"):
        platform.write(tmp_path / "platform", folder, config, tmp_path / "none.v")
    with pytest.raises(platform.PlatformError, match="no such configuration"):
        platform.write(tmp_path / "platform", folder, tmp_path / "none.toml", netlist)
    config.write_text("[library\n")
    with pytest.raises(platform.PlatformError, match="no \\[library\\] cells and tap"):
        platform.write(tmp_path / "platform", folder, config, netlist)
    folder, config, netlist = build(tmp_path / "two")
    (folder / "lef" / "fmx12t__inv_1.lef").write_text("garbled\n")
    with pytest.raises(platform.PlatformError, match="no MACRO"):
        platform.write(tmp_path / "platform", folder, config, netlist)


def test_flow_home_is_needed(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    folder, config, netlist = build(tmp_path)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME is not set"):
        platform.write(tmp_path / "platform", folder, config, netlist)


def test_reach_is_the_rule_less_half_a_row():
    rules = Rules()
    assert platform.tap_distance(rules)[1] == pytest.approx(math.sqrt(15.0 ** 2 - 2.04 ** 2))


def test_a_garbled_liberty_fails(tmp_path):
    folder, config, netlist = build(tmp_path)
    (folder / "lib" / "fmx12t__ss_100C_1v60.lib").write_text("library (fmx12t) {\n  cell (\n")
    with pytest.raises(platform.PlatformError, match="fmx12t__ss_100C_1v60.lib"):
        platform.write(tmp_path / "platform", folder, config, netlist)
