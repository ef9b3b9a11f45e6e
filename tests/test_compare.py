"""Kit comparison: picks, refusals, and one figure of each kind against a second method."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from fulcrum import characterise as char
from fulcrum import compare, datasheet, models
from fulcrum import function as logic
from fulcrum.liberty import parse
from fulcrum.rules import ROOT

CASES = Path(__file__).parent / "cases"
TT = models.corners()["tt_025C_1v80"]


def inverter(name):
    return char.make_description(name, {"drive": 1, "inputs": ["A"], "outputs": {"Y": "!A"}}, "tests")


def model_file(folder, *netlists):
    kinds = sorted({kind for netlist in netlists for kind in models.devices(Path(netlist).read_text())})
    return models.light_include("tt", kinds, folder)


def extracted(cell, folder):
    """A netlist from signoff extract, written into a test folder."""
    status = subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "fmx12t.toml"), cell, "--to", str(folder / "net"),
                             "--out", str(folder / "extract")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert status.returncode == 0, status.stdout[-2000:] + status.stderr[-2000:]
    return folder / "net" / f"{cell}.spice"


# Picks

@pytest.mark.parametrize("values", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_takes_the_greatest_in_either_order(values):
    items = [{"delay": value, "arc": f"arc {n}"} for n, value in enumerate(values)]
    assert compare.worst(items, "delay")["delay"] == 0.3


def test_worst_keeps_the_first_of_equals_and_needs_items():
    items = [{"energy": 0.2, "arc": "first"}, {"energy": 0.2, "arc": "second"}]
    assert compare.worst(items, "energy")["arc"] == "first"
    with pytest.raises(compare.CompareError, match="no energy"):
        compare.worst([], "energy")


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_ratios_are_ours_over_the_kit(order):
    mine = {"delay": {"delay": order[0]}, "energy": {"energy": order[1]}}
    kit = {"delay": {"delay": 4.0}, "energy": {"energy": 4.0}}
    assert compare.ratios(mine, kit) == {"delay_ratio": order[0] / 4, "energy_ratio": order[1] / 4}


# Refusals

def test_a_kit_cell_that_does_not_exist():
    with pytest.raises(compare.CompareError, match="sky130_fd_sc_hd__nokit: no kit partner"):
        compare.kit_cell(compare.HD, "nokit")
    with pytest.raises(compare.CompareError, match="no MACRO sky130_fd_sc_hd__nokit"):
        compare.lef_area(compare.kit_lef(compare.HD), "sky130_fd_sc_hd__nokit")
    with pytest.raises(compare.CompareError, match="fmx12t__nokit_1: no kit partner is set"):
        compare.pair("fmx12t__nokit_1", TT, "unused.spice", "unused")


def test_a_missing_kit_netlist(tmp_path):
    kit = compare.kit_cell(compare.HD, "mux2_1")
    with pytest.raises(compare.CompareError, match="no extracted netlist"):
        compare.measure(kit, TT, compare.kit_netlist(compare.HD, "mux2_1", tmp_path), tmp_path / "work", "unused.spice")


@pytest.mark.parametrize("case, message", [("no_ends", "has no .ends"), ("garbled", "too few nodes")])
def test_a_garbled_netlist(tmp_path, case, message):
    netlist = CASES / "compare" / f"{case}.spice"
    models_path = model_file(tmp_path, CASES / "char" / "inv_cap.spice")
    with pytest.raises(compare.CompareError, match=message):
        compare.measure(inverter(f"test_{case}"), TT, netlist, tmp_path / "work", models_path)


def test_ports_that_are_not_the_pins(tmp_path):
    netlist = CASES / "char" / "inv_cap.spice"
    wrong = char.make_description("test_inv_cap", {"drive": 1, "inputs": ["B"], "outputs": {"Y": "!B"}}, "tests")
    with pytest.raises(compare.CompareError, match="are not test_inv_cap's pins"):
        compare.measure(wrong, TT, netlist, tmp_path / "work", "unused.spice")


def test_an_output_that_makes_no_edge_fails(tmp_path):
    # the inverter is described as a buffer, so the rising edge that the function asks for never comes
    netlist = CASES / "char" / "inv_cap.spice"
    buffer = char.make_description("test_inv_cap", {"drive": 1, "inputs": ["A"], "outputs": {"Y": "A"}}, "tests")
    with pytest.raises(compare.CompareError, match="Y is at .* V before the edge"):
        compare.measure(buffer, TT, netlist, tmp_path / "work", model_file(tmp_path, netlist))


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(compare.CompareError, match="SIGNOFF_HEADER"):
        compare.bench("kit_muxtg2", 1)
    with pytest.raises(compare.CompareError, match="no bench kit_nokit"):
        compare.bench("kit_nokit", 1)


def test_every_compare_bench_of_signoff_resolves_to_its_cell():
    config = tomllib.loads((ROOT / "signoff" / "fmx12t.toml").read_text())
    benches = {entry["name"]: entry["cell"] for entry in config["bench"] if "fulcrum.compare" in entry.get("command", "")}
    assert sorted(benches) == ["kit_cmp42", "kit_ebufn", "kit_fa", "kit_muxi2t", "kit_muxs2", "kit_muxtg2", "kit_xnx2"]
    for name, cell in benches.items():
        assert compare.bench_cell(name) == cell
    support = [cell for cell, given in compare.PAIRS.items() if "bench" not in given]
    assert len(support) == 11
    for cell in support:
        with pytest.raises(compare.CompareError, match="no bench"):
            compare.bench_cell(cell)


@pytest.mark.parametrize("name", [None, "", "fmx12t__nobench_1"])
def test_a_pair_without_a_bench_is_no_bench(monkeypatch, name):
    monkeypatch.setitem(compare.PAIRS, "fmx12t__nobench_1", {"partner": "mux2_1"})
    with pytest.raises(compare.CompareError, match="no bench"):
        compare.bench_cell(name)
    assert compare.main(["--bench", name or ""]) == 1


def test_the_makefile_extracts_every_partner():
    listed = re.search(r"^KIT = (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert sorted(listed) == sorted(compare.KIT)
    wanted = {given["partner"] for given in compare.PAIRS.values()}
    wanted |= {short for given in compare.PAIRS.values() for short in given.get("beside", {}).values()}
    wanted = {member for short in wanted if short in compare.COMPOSITES
              for member, _ in compare.COMPOSITES[short]["members"]} | (wanted - set(compare.COMPOSITES))
    assert wanted == set(compare.KIT)


# Composite partners

FA_PORTS = "A B CIN VGND VNB VPB VPWR COUT SUM"


def fake_fa(folder, ports=FA_PORTS, ends=True):
    """A stand-in for the extracted fa_1 with the given port order: enough for the wiring, not for a run."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* stand-in fa_1", f".subckt sky130_fd_sc_hd__fa_1 {ports}",
             "X0 SUM A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"] + ([".ends"] if ends else [])
    (folder / "sky130_fd_sc_hd__fa_1.spice").write_text("\n".join(lines) + "\n")
    return folder


def test_a_missing_or_garbled_fa_1_stops_the_composite(tmp_path):
    with pytest.raises(compare.CompareError, match="sky130_fd_sc_hd__fa_1: no extracted netlist"):
        compare.composite_netlist(compare.HD, "fa_1_series", tmp_path / "none", tmp_path / "out")
    with pytest.raises(compare.CompareError, match="has no .ends"):
        compare.composite_netlist(compare.HD, "fa_1_series", fake_fa(tmp_path / "cut", ends=False), tmp_path / "out")
    with pytest.raises(compare.CompareError, match="are not sky130_fd_sc_hd__fa_1's pins"):
        compare.composite_netlist(compare.HD, "fa_1_series", fake_fa(tmp_path / "short", FA_PORTS.replace(" CIN", "")),
                                  tmp_path / "out")
    with pytest.raises(compare.CompareError, match="no composite of that name"):
        compare.composite_netlist(compare.HD, "nokit", tmp_path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_the_composite_has_the_compressor_ports(tmp_path):
    # the hs extraction gives the ports in another order, so each instance follows the order of its netlist
    netlists = fake_fa(tmp_path / "net", "VNB VPB VPWR CIN VGND A B COUT SUM")
    path = compare.composite_netlist(compare.HD, "fa_1_series", netlists, tmp_path / "out")
    assert path.parent == tmp_path / "out"
    text = path.read_text()
    cell = char.description("fmx12t__cmp42_1")
    assert sorted(char.ports(text, "sky130_fd_sc_hd__fa_1_series")) == sorted(
        [*cell["inputs"], *cell["outputs"], *char.SUPPLIES])
    assert "X0 VNB VPB VPWR X3 VGND X1 X2 COUT S1 sky130_fd_sc_hd__fa_1" in text
    assert "X1 VNB VPB VPWR CIN VGND S1 X4 CARRY SUM sky130_fd_sc_hd__fa_1" in text
    assert char.ports(text, "sky130_fd_sc_hd__fa_1") == "VNB VPB VPWR CIN VGND A B COUT SUM".split()


@pytest.mark.parametrize("cell", ["fmx12t__cmp42_1", "composite"])
def test_both_compressors_count_their_inputs(cell):
    described = char.description(cell) if cell != "composite" else compare.kit_cell(compare.HD, "fa_1_series")
    functions = {name: logic.Function(text) for name, text in described["outputs"].items()}
    states = list(logic.states(described["inputs"]))
    assert len(states) == 32
    for state in states:
        ones = sum(state[pin] for pin in ("X1", "X2", "X3", "X4", "CIN"))
        out = {name: int(function(state)) for name, function in functions.items()}
        assert ones == out["SUM"] + 2 * (out["CARRY"] + out["COUT"]), logic.condition(state)


def test_the_composite_functions_follow_its_wiring():
    # each fa_1 evaluated on the nets before it, in the order of the members
    composite = compare.kit_cell(compare.HD, "fa_1_series")
    adder = {name: logic.Function(text) for name, text in compare.KIT["fa_1"]["outputs"].items()}
    for state in logic.states(composite["inputs"]):
        nets = dict(state)
        for _, wiring in compare.COMPOSITES["fa_1_series"]["members"]:
            given = {pin: nets[wiring[pin]] for pin in compare.KIT["fa_1"]["inputs"]}
            nets.update({wiring[pin]: function(given) for pin, function in adder.items()})
        for name, text in composite["outputs"].items():
            assert bool(nets[name]) == bool(logic.Function(text)(state)), (name, logic.condition(state))


# Second methods

def test_inverter_energy_against_c_v_squared(tmp_path):
    # 50 fF inside the cell and 5 fF of load; the inverter's own drains add a few per cent
    netlist = CASES / "char" / "inv_cap.spice"
    found = compare.measure(inverter("test_inv_cap"), TT, netlist, tmp_path / "work", model_file(tmp_path, netlist))
    by_arc = {item["arc"]: item["energy"] for item in found["records"]}
    charge = 55e-15 * TT["vdd"] ** 2 * 1e12
    assert 1.0 < by_arc["A fall to Y rise"] / charge < 1.1
    assert abs(by_arc["A rise to Y fall"]) < 0.05 * charge
    assert found["energy"]["arc"] == "A fall to Y rise"


def kit_liberty_cell(cell):
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.index("\n    cell (", start + 1)
    return parse("library (kit) {" + text[start:end] + "}").one("cell", cell)


def test_kit_mux2_against_the_kit_liberty(tmp_path):
    # a grid point of the kit's tables; its characterisation used another extraction, so delays agree to about 15%
    netlist = extracted("sky130_fd_sc_hd__mux2_1", tmp_path)
    slew, load = 0.0531329, 0.003510476
    found = compare.measure(compare.kit_cell(compare.HD, "mux2_1"), TT, netlist, tmp_path / "work",
                            model_file(tmp_path, netlist), point=(slew, load))
    cell = kit_liberty_cell("sky130_fd_sc_hd__mux2_1")
    kit_cap = float(cell.one("pin", "S").simple["capacitance"])
    assert found["capacitance"]["S"] == pytest.approx(kit_cap, rel=0.2)
    for timing in cell.one("pin", "X").find("timing"):
        pin, sense = timing.simple["related_pin"], timing.simple["timing_sense"]
        for output_edge in ("rise", "fall"):
            index_1, index_2, rows = timing.table(f"cell_{output_edge}")
            assert (index_1[2], index_2[2]) == pytest.approx((slew, load), rel=1e-5)
            edge = output_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[output_edge]
            arc = f"{pin} {edge} to X {output_edge}"
            ours = [item for item in found["records"] if item["arc"] == arc]
            assert ours, arc
            assert max(item["delay"] for item in ours) == pytest.approx(rows[2][2], rel=0.2), arc
            slews = timing.table(f"{output_edge}_transition")[2]
            assert max(item["slew"] for item in ours) == pytest.approx(slews[2][2], rel=0.25), arc


def test_leakage_against_the_off_device(tmp_path):
    # with A low only the NMOS is off, so the inverter leaks what that device passes at VDS = VDD
    netlist = CASES / "char" / "inv_cap.spice"
    models_path = model_file(tmp_path, netlist)
    found = compare.measure(inverter("test_inv_cap"), TT, netlist, tmp_path / "work", models_path)
    deck = ["* off NMOS", f".include {models_path}", ".temp 25",
            "X0 d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15", "Vd d 0 1.8",
            ".control", "op", "echo \"off $&i(vd)\"", ".endc", ".end", ""]
    (tmp_path / "off.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "off.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    current = abs(float(re.search(r"^off (\S+)$", run.stdout, re.M).group(1)))
    assert found["leakage_states"]["!A"] == pytest.approx(current * 1.8 * 1e9, rel=0.1)


def test_arc_delay_against_our_liberty(tmp_path):
    # a grid point of the Liberty, so that no interpolation enters
    cell = "fmx12t__muxtg2_1"
    subprocess.run(["python3", str(ROOT / "cells" / "muxtg2" / "layout.py")], cwd=ROOT, check=True, timeout=120,
                   env={**os.environ, "PYTHONPATH": str(ROOT)})
    netlist = extracted(cell, tmp_path)
    slew, load = char.SLEWS[1], char.LOADS[2]
    found = compare.measure(char.description(cell), TT, netlist, tmp_path / "work", model_file(tmp_path, netlist),
                            point=(slew, load))
    table = parse((ROOT / "lib" / "fmx12t__tt_025C_1v80.lib").read_text())
    timing = next(group for group in table.one("cell", cell).one("pin", "X").find("timing")
                  if group.simple["related_pin"] == "A0")
    index_1, index_2, rows = timing.table("cell_rise")
    assert (index_1[1], index_2[2]) == (slew, load)
    measured = max(item["delay"] for item in found["records"] if item["arc"] == "A0 rise to X rise")
    assert measured == pytest.approx(rows[1][2], rel=0.02)

    # the datasheet's worst delay, interpolated in the same Liberty at the comparison's point
    library = datasheet.read_liberty(ROOT / "lib" / "fmx12t__tt_025C_1v80.lib")
    sheet = datasheet.corner_figures(library, cell, "tt")["delay"]
    found = compare.measure(char.description(cell), TT, netlist, tmp_path / "point", model_file(tmp_path, netlist))
    assert sheet[0] == pytest.approx(found["delay"]["delay"], rel=0.03)
    assert sheet[1].startswith(found["delay"]["arc"])


# Records and report

def fake_piece(results):
    from types import SimpleNamespace
    return SimpleNamespace(pin="A", follower=None, results=results, where=lambda *args: "test_inv A->Y")


def test_a_record_without_its_edge_fails():
    cell = inverter("test_inv")
    run = {"rise": {}, "fall": {"Y": (0.1, 0.1, 0.0)}, "supply_rise": 0.0, "supply_fall": 0.0}
    with pytest.raises(compare.CompareError, match="no edge of Y was measured"):
        compare.records(cell, [fake_piece({((), (0, 0)): run})])


def test_report_gives_each_corner_its_tables():
    # results are filed by the input edge, so the falling output of an inverter is the one of the rising input
    cell = inverter("test_inv")
    run = {"rise": {"Y": (0.2, 0.1, 0.0)}, "fall": {"Y": (0.1, 0.1, 0.0)}, "supply_rise": 0.03, "supply_fall": 0.01,
           "cap_rise": 0.002, "cap_fall": 0.002}
    mine = compare.figures(cell, [fake_piece({((), (0, 0)): run})], {"A": 1.0, "!A": 2.0})
    kit = {**mine, "delay": {**mine["delay"], "delay": 0.4}}
    found = [{"corner": corner, "skew": None, "ratios": compare.ratios(mine, kit),
              "cells": [{**mine, "library": "fmx12t", "role": "cell", "area": 2.0},
                        {**kit, "cell": "sky130_fd_sc_hd__inv_1", "library": compare.HD, "role": "partner", "area": 1.0}]}
             for corner in ("tt_025C_1v80", "ss_100C_1v60")]
    found[1]["skew"] = {"rise": -85e-12, "fall": 37e-12}
    text = compare.report(found, "a test")
    assert "S_N moved 85.0 ps before S as S rose and S_N moved 37.0 ps after S as S fell" in text.split("## ss")[1]
    assert text.splitlines()[0].startswith("<!-- Written by make compare")
    assert text.index("## tt_025C_1v80") < text.index("## ss_100C_1v60")
    assert "| `test_inv` | `sky130_fd_sc_hd__inv_1` | 0.500 | 1.000 | 2.000 | | |" in text
    assert "| `test_inv` | 2.000 | 200.0 | A rise to Y fall | 100.0 | 30.00 / 20.00 | 2 / 1.5 | A 2.00 |" in text


def test_a_shared_partner_runs_once(monkeypatch):
    calls = []

    def measure(cell, corner, netlist, folder, *rest):
        calls.append(cell["name"])
        return {"delay": {"delay": 1.0}, "energy": {"energy": 1.0}}

    monkeypatch.setattr(compare, "measure", measure)
    monkeypatch.setattr(compare, "lef_area", lambda path, cell: 1.0)
    monkeypatch.setattr(char, "skews", lambda *args: {"rise": 0.0, "fall": 0.0})
    runs = {}
    for name in ("fmx12t__muxtg2_1", "fmx12t__muxs2_1"):
        compare.pair(name, TT, "unused.spice", "unused", information=False, kit_runs=runs)
    assert calls == ["fmx12t__muxtg2_1", "sky130_fd_sc_hd__mux2_1", "fmx12t__muxs2_1"]


def fake_pieces(cell, delays):
    """Pieces whose every output edge takes the delay given for its output, at the one point (0, 0)."""
    from types import SimpleNamespace
    pieces = []
    for pin in cell["inputs"]:
        side = [other for other in cell["inputs"] if other != pin]
        results = {}
        for state in logic.states(side):
            run = {"supply_rise": 0.01, "supply_fall": 0.01, "cap_rise": 0.001, "cap_fall": 0.001}
            for edge in ("rise", "fall"):
                before, after = {**state, pin: edge == "fall"}, {**state, pin: edge == "rise"}
                run[edge] = {name: (delays[name], 0.05, 0.0) for name, text in cell["outputs"].items()
                             if logic.Function(text)(before) != logic.Function(text)(after)}
            results[(char._key(state), (0, 0))] = run
        pieces.append(SimpleNamespace(pin=pin, follower=None, results=results, where=lambda *args: cell["name"]))
    return pieces


def test_cout_does_not_set_the_compressor_ratio(monkeypatch):
    # COUT is the slowest output on both sides, and each side's own counted outputs give the ratio 0.3 / 0.6
    delays = {"fmx12t__cmp42_1": {"SUM": 0.3, "CARRY": 0.25, "COUT": 0.5},
              "sky130_fd_sc_hd__fa_1_series": {"SUM": 0.6, "CARRY": 0.7, "COUT": 0.9}}
    counted = {}

    def measure(cell, corner, netlist, folder, model_file, point, skew, jobs, outputs=None):
        counted[cell["name"]] = outputs
        return compare.figures(cell, fake_pieces(cell, delays[cell["name"]]), {"": 1.0}, outputs)

    monkeypatch.setattr(compare, "measure", measure)
    monkeypatch.setattr(compare, "partner_netlist", lambda *args: "unused.spice")
    monkeypatch.setattr(compare, "lef_area", lambda path, cell: 1.0)
    found = compare.pair("fmx12t__cmp42_1", TT, "unused.spice", "unused", information=False)
    assert counted == {"fmx12t__cmp42_1": ("SUM", "CARRY"), "sky130_fd_sc_hd__fa_1_series": ("SUM",)}
    assert found["ratios"]["delay_ratio"] == pytest.approx(0.5)
    assert found["cells"][1]["area"] == 2.0
    every = compare.figures(char.description("fmx12t__cmp42_1"),
                            fake_pieces(char.description("fmx12t__cmp42_1"), delays["fmx12t__cmp42_1"]), {"": 1.0})
    assert every["delay"]["output"] == "COUT"


def worst_by_edge(found, pin, output, position):
    """The worst delay from pin to output for each edge at that word of the arc (1 the input's, 4 the output's)."""
    worst = {}
    for item in found["records"]:
        words = item["arc"].split()
        if words[0] == pin and words[3] == output:
            worst[words[position]] = max(worst.get(words[position], 0.0), item["delay"])
    assert set(worst) == {"rise", "fall"}, worst
    return worst


def test_composite_sum_delay_against_its_two_stages(tmp_path):
    # The worst X1 to SUM delay of the composite against one fa_1 from A to SUM loaded by the A pin of another,
    # plus one fa_1 from A to SUM with 5 fF, joined on the edge that passes between them. In the composite the
    # second adder sees the first one's slew rather than 50 ps, hence 25%, which still catches a stage lost or
    # counted twice.
    netlist = extracted("sky130_fd_sc_hd__fa_1", tmp_path)
    models_path = model_file(tmp_path, netlist)
    adder = compare.kit_cell(compare.HD, "fa_1")
    second = compare.measure(adder, TT, netlist, tmp_path / "second", models_path, jobs=3)
    first = compare.measure(adder, TT, netlist, tmp_path / "first", models_path,
                            point=(compare.SLEW, second["capacitance"]["A"]), jobs=3)
    composite = compare.composite_netlist(compare.HD, "fa_1_series", netlist.parent, tmp_path / "composite")
    found = compare.measure(compare.kit_cell(compare.HD, "fa_1_series"), TT, composite, tmp_path / "whole",
                            models_path, outputs=("SUM",), jobs=5)
    into, out_of = worst_by_edge(first, "A", "SUM", 4), worst_by_edge(second, "A", "SUM", 1)
    stages = max(into[edge] + out_of[edge] for edge in ("rise", "fall"))
    whole = max(worst_by_edge(found, "X1", "SUM", 1).values())
    assert whole == pytest.approx(stages, rel=0.25)


# Support cells

def tie(name):
    return char.make_description(name, {"drive": 1, "inputs": [], "outputs": {"HI": "1", "LO": "0"}}, "tests")


def resistor_tie(folder, swap=None):
    """The 1 kohm tie, or a copy under folder with one line of it replaced: swap = (old line, new line)."""
    netlist = CASES / "compare" / "tie_1k.spice"
    if swap is None:
        return netlist
    text = netlist.read_text()
    assert swap[0] in text
    path = folder / "tie.spice"
    path.write_text(text.replace(swap[0], swap[1]))
    return path


def test_hold_of_a_known_resistor(tmp_path):
    # 10 uA through 1 kohm droops 10 mV from each rail
    netlist = resistor_tie(tmp_path)
    found = compare.hold(tie("test_tie_1k"), TT, netlist, tmp_path / "work", model_file(tmp_path, netlist))
    assert found == {"HI": pytest.approx(1000, rel=0.01), "LO": pytest.approx(1000, rel=0.01)}


@pytest.mark.parametrize("swap, output, ohms", [
    (("R0 VPWR HI 1k", "R0 VPWR HI 89k"), "HI", 89e3),
    (("R0 VPWR HI 1k", "R0 VPWR HI 91k"), "HI", None),
    (("R1 LO VGND 1k", "R1 LO VGND 91k"), "LO", None),
    (("R0 VPWR HI 1k", "R0 VPWR HI 1"), "HI", 1.0),
    (("R0 VPWR HI 1k", "V0 HI VPWR 1m"), "HI", None),
])
def test_hold_needs_a_droop_between_zero_and_half_the_supply(tmp_path, swap, output, ohms):
    # half of 1.8 V is 0.9 V, which 10 uA reaches through 90 kohm
    netlist = resistor_tie(tmp_path, swap)
    measure = lambda: compare.hold(tie("test_tie_1k"), TT, netlist, tmp_path / "work", model_file(tmp_path, netlist))
    if ohms is None:
        with pytest.raises(compare.CompareError, match=f"{output} moves .* so it does not hold"):
            measure()
    else:
        assert measure()[output] == pytest.approx(ohms, rel=0.01)


def test_hold_of_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(compare.CompareError, match="no extracted netlist"):
        compare.hold(tie("test_tie_1k"), TT, tmp_path / "none.spice", tmp_path / "work", "unused.spice")
    with pytest.raises(compare.CompareError, match="no extracted netlist"):
        compare.tie_figures(tie("test_tie_1k"), TT, tmp_path / "none.spice", tmp_path / "work", "unused.spice")
    netlist = resistor_tie(tmp_path, ("R1 LO VGND 1k", "R1 LO"))
    with pytest.raises(compare.CompareError, match="ngspice failed"):
        compare.hold(tie("test_tie_1k"), TT, netlist, tmp_path / "work", model_file(tmp_path, netlist))
    with pytest.raises(compare.CompareError, match="every output is a constant"):
        compare.hold(inverter("test_inv_cap"), TT, CASES / "char" / "inv_cap.spice", tmp_path / "work", "unused.spice")


@pytest.mark.parametrize("text, message", [
    ("fulcrum hold HI 0.01\n", "0 droops of LO"),
    ("fulcrum hold HI 0.01\nfulcrum hold HI 0.02\nfulcrum hold LO 0.01\n", "2 droops of HI"),
    ("fulcrum hold HI 0.01\nfulcrum hold LO 0.0x1\n", "not a number"),
    ("fulcrum hold HI 0.01\nfulcrum hold LO nan\n", "is nan"),
])
def test_a_garbled_hold_log(text, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.droops(text, {"HI": "1", "LO": "0"}, "test")


def test_the_tie_pair_against_the_kit_tie(tmp_path, monkeypatch):
    # the schematic stands in for the layout that is not drawn yet
    kit = extracted("sky130_fd_sc_hd__conb_1", tmp_path)
    schematic = ROOT / "cells" / "tie" / "fmx12t__tie_1.cdl"
    kit_area = compare.lef_area
    monkeypatch.setattr(compare, "lef_area", lambda path, cell: 5.0 if cell.startswith("fmx12t") else kit_area(path, cell))
    found = compare.pair("fmx12t__tie_1", TT, model_file(tmp_path, kit, schematic), tmp_path / "work", netlist=schematic,
                         netlists=kit.parent, information=False)
    mine, partner = found["cells"]
    assert (mine["cell"], partner["cell"], partner["role"]) == ("fmx12t__tie_1", "sky130_fd_sc_hd__conb_1", "partner")
    assert found["ratios"] == {"area_ratio": pytest.approx(5.0 / partner["area"])}
    for output in ("HI", "LO"):
        assert 0 < partner["hold"][output] < 50 < 500 < mine["hold"][output] < 50e3
    text = compare.report([found], "a test")
    assert "| `fmx12t__tie_1` | 5.000 |" in text.split("| Tie cell |")[1]
    assert "| fmx12t cell | hd partner |" not in text and "The tie cell has no input" in text


def test_a_tie_beside_a_cell_with_inputs_fails(monkeypatch):
    monkeypatch.setitem(compare.PAIRS, "fmx12t__tie_1", {"partner": "inv_1"})
    monkeypatch.setattr(compare, "tie_figures", lambda *args: {"leakage": 0.0, "hold": {"HI": 1.0, "LO": 1.0}})
    monkeypatch.setattr(compare, "lef_area", lambda path, cell: 1.0)
    with pytest.raises(compare.CompareError, match="has inputs"):
        compare.pair("fmx12t__tie_1", TT, "unused.spice", "unused", information=False)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_a_strong_cell_also_runs_at_its_scaled_load(monkeypatch, order):
    # each input's arcs take their own delay, and only the run at 10 fF sets the scaled figures
    delays = {("fmx12t__and2_2", 0.005): (0.05, 0.05), ("sky130_fd_sc_hd__and2_2", 0.005): (0.05, 0.05),
              ("fmx12t__and2_2", 0.01): order, ("sky130_fd_sc_hd__and2_2", 0.01): (0.2, 0.2)}
    calls = []

    def measure(cell, corner, netlist, folder, model_file, point, skew, jobs, outputs=None):
        calls.append((cell["name"], cell["drive"], point))
        first, second = delays[(cell["name"], point[1])]
        pieces = [fake_pieces(cell, {"X": first})[0], fake_pieces(cell, {"X": second})[1]]
        return compare.figures(cell, pieces, {"": 1.0}, outputs)

    monkeypatch.setattr(compare, "measure", measure)
    monkeypatch.setattr(compare, "partner_netlist", lambda *args: "unused.spice")
    monkeypatch.setattr(compare, "lef_area", lambda path, cell: 1.0)
    found = compare.pair("fmx12t__and2_2", TT, "unused.spice", "unused", information=False)
    assert [call[:2] for call in calls] == [("fmx12t__and2_2", 2), ("sky130_fd_sc_hd__and2_2", 2)] * 2
    assert [call[2][1] for call in calls] == pytest.approx([0.005, 0.005, 0.01, 0.01])
    scaled = found["scaled"]
    assert scaled["load"] == pytest.approx(0.01)
    assert scaled["cell"]["delay"] == 0.3
    assert scaled["cell"]["arc"].startswith("A" if order[0] > order[1] else "B")
    assert scaled["delay_ratio"] == pytest.approx(1.5)
    assert found["ratios"]["delay_ratio"] == pytest.approx(1.0)

    text = compare.report([found], "a test")
    assert (f"| `fmx12t__and2_2` | 10 | 300.0 | {scaled['cell']['arc']}, {scaled['cell']['state']} "
            "| `sky130_fd_sc_hd__and2_2` | 200.0 | 1.500 |") in text

    calls.clear()
    delays.update({("fmx12t__and2_1", 0.005): order, ("sky130_fd_sc_hd__and2_1", 0.005): (0.2, 0.2)})
    found = compare.pair("fmx12t__and2_1", TT, "unused.spice", "unused", information=False)
    assert "scaled" not in found and len(calls) == 2


def test_three_state_records_take_each_enable_edge_from_its_own_state():
    cell = compare.kit_cell(compare.HD, "ebufn_1")
    one = dict(cell, slews=(compare.SLEW,), loads=(compare.LOAD,))
    low, high = char._key({"A": False}), char._key({"A": True})
    for delays in ((0.3, 0.1), (0.1, 0.3)):
        enable = char.Piece(one, {"name": "tt_025C_1v80"}, "TE_B", "unused.spice", "unused")
        for key, delay in zip((low, high), delays):
            enable.results[(key, (0, 0))] = {"rise": {"Z": (0.9, 0.01, 0.0)}, "fall": {"Z": (delay, 0.02, 0.0)},
                                             "supply_rise": 0.0, "supply_fall": 0.01}
        data = char.Piece(one, {"name": "tt_025C_1v80"}, "A", "unused.spice", "unused")
        data.results[(char._key({"TE_B": False}), (0, 0))] = {edge: {"Z": (0.05, 0.02, 0.0)} for edge in ("rise", "fall")} | {
            "supply_rise": 0.01, "supply_fall": 0.01}
        found = compare.records(one, [enable, data])
        # the 0.9 ns disable cut-offs never count, and each enable edge is read from the state that makes it
        enables = sorted((item["arc"], item["state"], item["delay"]) for item in found if "(enable)" in item["arc"])
        assert enables == [("TE_B fall to Z fall (enable)", "!A", delays[0]), ("TE_B fall to Z rise (enable)", "A", delays[1])]
        assert compare.worst(found, "delay")["delay"] == 0.3
