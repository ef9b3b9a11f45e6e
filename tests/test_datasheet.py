"""Datasheets from small made-up views."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from fulcrum import datasheet
from fulcrum.datasheet import DatasheetError, build, delay_svg, interpolate, worst
from fulcrum.liberty import parse
from fulcrum.rules import Rules

SMALL = (Path(__file__).parent / "cases" / "small.lib").read_text()
CELL = "fmx12t__demo_1"
HEAD = "<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->"

# 2x2 tables over slews 0.04, 0.06 ns and loads 0.002, 0.008 pF, so that the page's point (0.05 ns, 0.005 pF)
# lies halfway on both axes and every figure is the mean of its four entries
TABLES = {
    "A": {"cell_rise": [[0.10, 0.20], [0.14, 0.24]], "cell_fall": [[0.05, 0.09], [0.07, 0.11]],
          "rise_transition": [[0.02, 0.04], [0.02, 0.04]], "fall_transition": [[0.03, 0.09], [0.05, 0.11]],
          "rise_power": [[0.010, 0.012], [0.014, 0.016]], "fall_power": [[0.001, 0.001], [0.001, 0.001]]},
    "B": {"cell_rise": [[0.12, 0.22], [0.16, 0.30]], "cell_fall": [[0.04, 0.08], [0.06, 0.10]],
          "rise_transition": [[0.02, 0.06], [0.04, 0.08]], "fall_transition": [[0.01, 0.02], [0.01, 0.02]],
          "rise_power": [[0.005, 0.005], [0.005, 0.005]], "fall_power": [[0.02, 0.02], [0.03, 0.05]]},
}
LEAKAGE = [("!A&!B", 0.2), ("A&B", 0.9), ("A&!B", 0.4)]


LIBRARY_HEAD = """library ("demo") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");"""


def table(kind, rows, scale):
    body = ", ".join('"' + ", ".join(f"{value * scale:.6g}" for value in row) + '"' for row in rows)
    return f'{kind} ("t") {{ index_1 ("0.04, 0.06"); index_2 ("0.002, 0.008"); values ({body}); }}'


def library(scale=1.0, order="AB", function="!(A&B)", energy="AB"):
    timings, powers = [], []
    for pin in order:
        tables = TABLES[pin]
        timings.append(f'timing () {{ related_pin : "{pin}"; timing_sense : negative_unate; '
                       + " ".join(table(kind, tables[kind], scale) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
                       + " }")
        if pin in energy:
            powers.append(f'internal_power () {{ related_pin : "{pin}"; '
                          + " ".join(table(kind, tables[kind], scale) for kind in ("rise_power", "fall_power")) + " }")
    leakage = " ".join(f'leakage_power () {{ when : "{when}"; value : {value * scale:g}; }}' for when, value in LEAKAGE)
    return f"""{LIBRARY_HEAD}
  cell ("{CELL}") {{
    cell_leakage_power : {0.5 * scale:g};
    {leakage}
    pin ("A") {{ direction : input; capacitance : {0.00235 * scale:g}; }}
    pin ("B") {{ direction : input; capacitance : 0.004; }}
    pin ("X") {{
      direction : output;
      function : "{function}";
      {" ".join(timings)}
      {" ".join(powers)}
    }}
  }}
}}
"""


def gds(path, boundary=True):
    rules = Rules()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(layer, *corners):
        top.shapes(layout.layer(*rules.layer(layer))).insert(db.DBox(*corners))

    if boundary:
        box("boundary", 0, 0, 0.92, 4.08)
    box("poly", 0.3, 0.5, 0.45, 3.5)
    box("li1", 0.1, 1.0, 0.27, 2.0)
    box("li1", 0.1, 1.8, 0.6, 1.97)
    top.shapes(layout.layer(*rules.layer("li1_label"))).insert(db.DText("A", 0.185, 1.5))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def lef(width=0.92, kind="CORE"):
    pins = "".join(f"  PIN {pin}\n    DIRECTION {direction} ;\n    USE {use} ;\n  END {pin}\n"
                   for pin, direction, use in (("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("X", "OUTPUT", "SIGNAL"),
                                               ("VPWR", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND")))
    return (f"VERSION 5.7 ;\n\nMACRO {CELL}\n  CLASS {kind} ;\n  SIZE {width:.3f} BY 4.080 ;\n  SITE unit12t ;\n"
            f"{pins}END {CELL}\n\nEND LIBRARY\n")


@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "cells" / "demo"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(f'[{CELL}]\ndrive = 1\ninputs = ["A", "B"]\noutputs = {{ X = "!(A&B)" }}\n')
    (folder / "README.md").write_text(f"# {CELL}\n\nA NAND2.\n")
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / f"{CELL}.lef").write_text(lef())
    gds(tmp_path / "build" / "gds" / f"{CELL}.gds")
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "lib" / "tt.lib").write_text(library())
    (tmp_path / "build" / "lib" / "ss.lib").write_text(library(1.5))
    return tmp_path


def pages(root):
    corners = [("tt", root / "build" / "lib" / "tt.lib"), ("ss", root / "build" / "lib" / "ss.lib")]
    return build([CELL], corners, "build/gds/{cell}.gds", "build/lef/{cell}.lef", root=root)


def row(page, title):
    found = [line for line in page.splitlines() if line.startswith(f"| {title} |")]
    assert len(found) == 1, title
    return [cell.strip() for cell in found[0].strip("|").split(" | ")][1:]


# Interpolation

def small_table():
    return parse(SMALL).one("cell", "demo_inv_1").one("pin", "Y").one("timing").table("cell_rise")


@pytest.mark.parametrize("slew, load, expected", [
    (0.01, 0.0005, 0.021),  # an entry
    (0.255, 0.0005, 0.043),  # on the first load line, halfway in slew: 0.021 + 0.5 * 0.044
    (0.1325, 0.02525, 0.1825),  # a quarter in slew and halfway in load: (0.032 + 0.333) / 2
    (0.99, 0.0005, 0.109),  # beyond the grid, extrapolated: 0.021 + 2 * 0.044
])
def test_interpolation(slew, load, expected):
    assert interpolate(small_table(), slew, load) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("entries", [[(0.1, "a"), (0.3, "b"), (-0.2, "c")], [(0.3, "b"), (0.1, "a"), (-0.2, "c")]])
def test_worst_in_either_order(entries):
    assert worst(entries) == (0.3, "b")


# Pages

@pytest.mark.parametrize("order", ["AB", "BA"])
def test_page_figures(project, order):
    for name, scale in (("tt", 1.0), ("ss", 1.5)):
        (project / "build" / "lib" / f"{name}.lib").write_text(library(scale, order))
    page = pages(project)[f"{CELL}.md"]
    assert page.splitlines()[0] == HEAD
    assert "](../../cells/demo/README.md)" in page

    # pF to fF, the ss Liberty's A holds 1.5 times 2.35 fF
    assert row(page, "A") == ["input", "", "2.35", "3.52"]
    assert row(page, "X") == ["output", "`!(A&B)`", "", ""]

    # 0.92 by 4.08 um, two sites of 0.46 um
    assert row(page, f"`{CELL}`") == ["0.920", "4.080", "3.754", "2"]

    # means of the four entries of each table, the worst of the arcs, ss at 1.5 times tt
    assert row(page, "Worst delay (ps)") == ["200.0", "300.0"]
    assert row(page, "Worst output slew, 20% to 80% (ps)") == ["70.0", "105.0"]
    assert row(page, "Worst internal energy (pJ)") == ["0.03000", "0.04500"]
    arcs = [line for line in page.splitlines() if line.startswith("| its arc |")]
    assert arcs == ["| its arc | B fall to X rise | B fall to X rise |", "| its arc | A rise to X fall | A rise to X fall |",
                    "| its arc | B rise to X fall | B rise to X fall |"]

    assert row(page, "Mean of the states, `cell_leakage_power` (nW)") == ["0.5000", "0.7500"]
    assert row(page, "Worst state (nW)") == ["0.9000", "1.350"]
    assert row(page, "its inputs") == ["`A&B`", "`A&B`"]


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_plot_from_the_tables(project, order):
    for name, scale in (("tt", 1.0), ("ss", 1.5)):
        (project / "build" / "lib" / f"{name}.lib").write_text(library(scale, order))
    svg = pages(project)[f"{CELL}_delay.svg"]
    lines = re.findall(r'<polyline points="([^"]+)"', svg)

    # The largest delay is 1.5 * 0.22 ns = 330 ps at ss, so the axis runs to 400 ps in steps of 100. The tt rise
    # line takes the worse arc at 0.04 ns: 120 ps and 220 ps, at y = 260 - 220 * 120 / 400 and 260 - 220 * 220 / 400.
    assert lines[0] == "70,194 400,139"
    assert ">400</text>" in svg and ">500</text>" not in svg
    assert len(lines) == 4


def test_plot_y_coordinate():
    svg = delay_svg("demo", [0.001, 0.01, 0.1], [("tt rise", [0.1, 0.2, 0.48], "#000", False)])

    # axis to 500 ps, plot from y = 260 (0 ps) up to y = 40: 200 ps at 260 - 220 * 200 / 500 = 172; the middle
    # load lies halfway along the log axis from x = 70 to 400
    points = re.search(r'<polyline points="([^"]+)"', svg).group(1).split()
    assert points[1] == "235,172"
    assert points == ["70,216", "235,172", "400,48.8"]


def test_svg_is_deterministic(project):
    first, second = pages(project), pages(project)
    assert set(first) == {f"{CELL}.md", f"{CELL}_layout.svg", f"{CELL}_delay.svg"}
    for name, text in first.items():
        assert text.encode() == second[name].encode()
        assert text.splitlines()[0] == HEAD


def test_layout_merges_each_layer(project):
    svg = pages(project)[f"{CELL}_layout.svg"]

    # two li1 boxes that overlap make one outline, at 100 px per um from a 20 px margin
    li1 = re.search(r'<path d="([^"]+)" fill="#3f78d8"', svg).group(1)
    assert li1.count("M") == 1
    assert ">A</text>" in svg and ">1 um</text>" in svg


# Failures

def test_missing_liberty(project):
    (project / "build" / "lib" / "ss.lib").unlink()
    with pytest.raises(DatasheetError, match="ss.lib: no Liberty"):
        pages(project)


def test_garbled_liberty(project):
    path = project / "build" / "lib" / "tt.lib"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(DatasheetError, match="tt.lib"):
        pages(project)


def test_garbled_table(project):
    path = project / "build" / "lib" / "tt.lib"
    path.write_text(path.read_text().replace('"0.1, 0.2"', '"0.1, 0.z"', 1))
    with pytest.raises(DatasheetError, match="0.z"):
        pages(project)


def test_arc_without_energy(project):
    (project / "build" / "lib" / "tt.lib").write_text(library(energy="A"))
    with pytest.raises(DatasheetError, match="no internal_power for the arcs from B"):
        pages(project)


def test_missing_gds(project):
    (project / "build" / "gds" / f"{CELL}.gds").unlink()
    with pytest.raises(DatasheetError, match="no GDS"):
        pages(project)


def test_gds_without_boundary(project):
    gds(project / "build" / "gds" / f"{CELL}.gds", boundary=False)
    with pytest.raises(DatasheetError, match="no boundary"):
        pages(project)


def test_wrong_unit(project):
    path = project / "build" / "lib" / "tt.lib"
    path.write_text(path.read_text().replace('"1ns"', '"1ps"'))
    with pytest.raises(DatasheetError, match="time_unit"):
        pages(project)


def test_function_differs_from_description(project):
    (project / "build" / "lib" / "tt.lib").write_text(library(function="!(A|B)"))
    with pytest.raises(DatasheetError, match="cell.toml"):
        pages(project)


def test_width_off_the_site_grid(project):
    path = project / "build" / "lef" / f"{CELL}.lef"
    path.write_text(lef(0.925))
    with pytest.raises(DatasheetError, match="whole number"):
        pages(project)


def test_cell_with_logic_missing_from_liberty(project):
    for name in ("tt", "ss"):
        path = project / "build" / "lib" / f"{name}.lib"
        path.write_text(path.read_text().replace(CELL, "fmx12t__other_1"))
    with pytest.raises(DatasheetError, match="not in"):
        pages(project)


def test_spacer_page(project):
    for name in ("tt", "ss"):
        path = project / "build" / "lib" / f"{name}.lib"
        path.write_text(path.read_text().replace(CELL, "fmx12t__other_1"))
    (project / "build" / "lef" / f"{CELL}.lef").write_text(lef(kind="CORE SPACER"))
    files = pages(project)
    assert set(files) == {"fmx12t__demo.md", f"{CELL}_layout.svg"}
    assert "| VPWR | inout | power |" in files["fmx12t__demo.md"]


def test_main_fails_on_a_missing_liberty(project, capsys):
    config = project / "demo.toml"
    config.write_text(f'[library]\ncells = ["{CELL}"]\nlayout = "{project}/build/gds/{{cell}}.gds"\n'
                      f'lef = ["{project}/build/lef/{{cell}}.lef"]\n\n'
                      f'[[corner]]\nname = "tt"\nlib = ["{project}/build/lib/none.lib"]\n')
    out = "build/test_datasheet_missing"
    assert datasheet.main(["--config", str(config), "--out", out]) == 1
    assert "none.lib: no Liberty" in capsys.readouterr().err
    assert not (datasheet.ROOT / out).exists()


def tie_library(leakage):
    return f"""{LIBRARY_HEAD}
  cell ("{CELL}") {{
    cell_leakage_power : {leakage:g};
    pin ("HI") {{ direction : output; function : "1"; }}
    pin ("LO") {{ direction : output; function : "0"; }}
  }}
}}
"""


def test_tie_page_takes_its_one_leakage(project):
    (project / "cells" / "demo" / "cell.toml").write_text(f'[{CELL}]\ndrive = 1\ninputs = []\noutputs = {{ HI = "1", LO = "0" }}\n')
    (project / "build" / "lib" / "tt.lib").write_text(tie_library(0.25))
    (project / "build" / "lib" / "ss.lib").write_text(tie_library(2.5))
    page = pages(project)[f"{CELL}.md"]
    assert "The cell has no timing arcs." in page
    assert row(page, "Worst state (nW)") == ["0.2500", "2.500"]
    assert row(page, "its inputs") == ["none", "none"]
    assert f"{CELL}_delay.svg" not in pages(project)


def test_logic_cell_without_leakage_states(project):
    path = project / "build" / "lib" / "tt.lib"
    path.write_text(re.sub(r"leakage_power \(\) \{[^}]*\}", "", path.read_text()))
    with pytest.raises(DatasheetError, match="no leakage_power states"):
        pages(project)


def test_readme_title_may_name_two_drives(project):
    (project / "cells" / "demo" / "README.md").write_text(f"# fmx12t__demo_4 and {CELL}\n\nTwo drives.\n")
    assert "](../../cells/demo/README.md)" in pages(project)[f"{CELL}.md"]
    (project / "cells" / "demo" / "README.md").write_text(f"# {CELL}x\n\nAnother cell.\n")
    assert "README.md" not in pages(project)[f"{CELL}.md"]


# Three-state outputs

def three_state_library(scale=1.0):
    tables = TABLES["A"]
    timed = " ".join(table(kind, tables[kind], scale) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    enable = " ".join(table(kind, TABLES["B"][kind], scale) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    # the disable arc's 0.5 ns and more would be the worst delay if it were counted as one
    disable = (table("cell_rise", [[0.5, 0.5], [0.5, 0.5]], scale) + " " + table("cell_fall", [[0.7, 0.7], [0.7, 0.7]], scale)
               + ' rise_transition ("scalar") { values ("0"); } fall_transition ("scalar") { values ("0"); }')
    powers = " ".join(f'internal_power () {{ related_pin : "{pin}"; '
                      + " ".join(table(kind, TABLES[pin][kind], scale) for kind in ("rise_power", "fall_power")) + " }"
                      for pin in "AB")
    leakage = " ".join(f'leakage_power () {{ when : "{when}"; value : {value * scale:g}; }}' for when, value in LEAKAGE)
    return f"""{LIBRARY_HEAD}
  cell ("{CELL}") {{
    cell_leakage_power : {0.5 * scale:g};
    {leakage}
    pin ("A") {{ direction : input; capacitance : 0.002; }}
    pin ("B") {{ direction : input; capacitance : 0.004; }}
    pin ("X") {{
      direction : output;
      function : "A";
      three_state : "B";
      capacitance : 0.0026;
      timing () {{ related_pin : "A"; timing_sense : positive_unate; timing_type : combinational; {timed} }}
      timing () {{ related_pin : "B"; timing_sense : negative_unate; timing_type : three_state_enable; {enable} }}
      timing () {{ related_pin : "B"; timing_sense : positive_unate; timing_type : three_state_disable; {disable} }}
      {powers}
    }}
  }}
}}
"""


def test_three_state_page(project):
    (project / "cells" / "demo" / "cell.toml").write_text(
        f'[{CELL}]\ndrive = 1\ninputs = ["A", "B"]\noutputs = {{ X = "A" }}\nthree_state = {{ X = "B" }}\n')
    (project / "build" / "lib" / "tt.lib").write_text(three_state_library())
    (project / "build" / "lib" / "ss.lib").write_text(three_state_library(1.5))
    page = pages(project)[f"{CELL}.md"]
    assert row(page, "X") == ["output", "`A`, high impedance while `B`", "2.60", "2.60"]
    # the enable arc from B is the slowest edge: the mean of B's cell_rise entries, 0.2 ns
    assert row(page, "Worst delay (ps)") == ["200.0", "300.0"]
    assert row(page, "Worst disable time (ps)") == ["700.0", "1050.0"]
    arcs = [line for line in page.splitlines() if line.startswith("| its arc |")]
    assert arcs[0] == "| its arc | B fall to X rise (enable) | B fall to X rise (enable) |"
    assert arcs[-1] == "| its arc | B rise, X 1 to off (disable) | B rise, X 1 to off (disable) |"
    assert "B fall to X rise (enable)" in page
