"""Characteriser: side-state choice, measurement limits, failures and one energy check against C V^2."""

import re
import subprocess
from pathlib import Path

import pytest

from fulcrum import characterise as char
from fulcrum import function, liberty, models

CASES = Path(__file__).parent / "cases" / "char"
TT = models.corners()["tt_025C_1v80"]
DEVICES = ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]


def describe(name, inputs, outputs, slews=(0.05,), loads=(0.0005,)):
    cell = char.make_description(name, {"drive": 1, "inputs": inputs, "outputs": outputs}, "test")
    return {**cell, "slews": slews, "loads": loads}


def state(**values):
    return {name: bool(value) for name, value in values.items()}


# Side states

def fake_piece(cell, pin, delays):
    """A piece whose results are given: delays[state index][(i, j)] in ns, for both edges of every output."""
    piece = char.Piece(cell, TT, pin, "unused.spice", "unused")
    states = [one for arc in piece.arcs for one in arc["states"]]
    for index, table in enumerate(delays):
        for point, delay in table.items():
            run = {edge: {out: (delay, delay / 2, float(index)) for out in cell["outputs"]} for edge in ("rise", "fall")}
            piece.results[(char._key(states[index]), point)] = {**run, "cap_rise": 0.001, "cap_fall": 0.001}
    return piece


def test_crossing_tables_give_the_slowest_state_at_each_point():
    # A0 of a MUX2 has two side states; the first is slower at small slews, the second at large ones
    cell = describe("test_mux", ["A0", "A1", "S"], {"X": "(A0&!S) | (A1&S)"}, slews=(0.01, 1.0), loads=(0.001,))
    first = {(0, 0): 0.30, (1, 0): 0.50}
    second = {(0, 0): 0.20, (1, 0): 0.70}
    for order, slower_at_small in (((first, second), 0.0), ((second, first), 1.0)):
        others = [fake_piece(cell, pin, [{(0, 0): 0.1, (1, 0): 0.1}] * 2) for pin in ("A1", "S")]
        arcs, _ = char.tables(cell, [fake_piece(cell, "A0", order), *others])
        rise = arcs[0]["rise"]
        assert [row[0][0] for row in rise] == [0.30, 0.70]
        assert rise[0][0][2] == slower_at_small


def test_pick_both_orders():
    a, b = state(A=0), state(A=1)
    assert char.pick([((1.0, 0, 0), a), ((2.0, 0, 0), b)]) == b
    assert char.pick([((2.0, 0, 0), b), ((1.0, 0, 0), a)]) == b
    assert char.pick([((1.0, 0, 0), a), ((2.0, 0, 0), b)], slowest=False) == a
    assert char.pick([((2.0, 0, 0), b), ((1.0, 0, 0), a)], slowest=False) == a
    with pytest.raises(char.CharError):
        char.pick([])


def test_four_states_run_everywhere_five_are_sampled():
    grid = dict(slews=char.SLEWS, loads=char.LOADS)
    four = describe("test_four", ["A", "B", "C", "D"], {"Y": "A & (B ^ C)"}, **grid)
    five = describe("test_five", ["A", "B", "C", "D"], {"Y": "A & (B | C & D)"}, **grid)
    piece = char.Piece(four, TT, "A", "unused.spice", "unused")
    assert len(piece.arcs[0]["states"]) == char.ALL_POINTS_STATES
    assert len(piece.first) == 4 * 25
    piece = char.Piece(five, TT, "A", "unused.spice", "unused")
    assert len(piece.arcs[0]["states"]) == char.ALL_POINTS_STATES + 1
    assert len(piece.first) == 5 * 5


def test_sampled_states_slowest_at_any_sample_are_chosen():
    cell = describe("test_five", ["A", "B", "C", "D"], {"Y": "A & (B | C & D)"}, slews=char.SLEWS, loads=char.LOADS)
    samples = char.samples(cell)
    assert samples == [(0, 0), (0, 4), (4, 0), (4, 4), (2, 2)]
    # state 3 is slowest at the first corner, state 1 everywhere else
    delays = [{point: 0.1 for point in samples} for _ in range(5)]
    for point in samples:
        delays[1][point] = 0.5
    delays[3][(0, 0)] = 0.9
    piece = fake_piece(cell, "A", delays)
    states = piece.arcs[0]["states"]
    assert piece._chosen() == [states[3], states[1]]

    # the report names the slowest state at each sampled point, for each output edge
    lines = char.side_state_report(cell, "tt_025C_1v80", piece.picks)
    assert lines[0].startswith("# Written by python3 -m fulcrum.characterise: test_five at tt_025C_1v80")
    first = [line for line in lines[1:] if "| slew 0.01 load 0.0005 |" in line]
    assert first and all(line.endswith(function.condition(states[3])) for line in first)
    later = [line for line in lines[1:] if "| slew 1.5 load 0.1 |" in line]
    assert later and all(line.endswith(function.condition(states[1])) for line in later)
    assert len(lines) == 1 + len(samples) * 2 * len(piece.arcs)


# Measurement limits, on written waveforms

def write_wave(folder, cell, point, final, vdd=1.8, delay=0.1e-9):
    """An inverter's response to the characteriser's two stimuli, ending at `final` volts after each edge."""
    edges = char.timing(cell["slews"][point[0]], cell["loads"][point[1]], 1)
    start, ramp, stop = edges["start"], edges["ramp"], edges["stop"]
    for edge, (low, high), (y0, y1) in (("rise", (0, vdd), (vdd, vdd - final)), ("fall", (vdd, 0), (0, final))):
        corners = [(0, low, y0), (start, low, y0), (start + ramp, high, y0), (start + ramp + delay, high, y1), (stop, high, y1)]
        steps = 2000
        lines = ["time v(a) v(y) i(vsupply_vpwr) i(vsupply_vpb) i(vmove)"]
        for k in range(steps + 1):
            t = stop * k / steps
            for (t0, a0, v0), (t1, a1, v1) in zip(corners, corners[1:]):
                if t0 <= t <= t1:
                    share = (t - t0) / (t1 - t0) if t1 > t0 else 0
                    lines.append(f"{t:.12e} {a0 + (a1 - a0) * share:.6e} {v0 + (v1 - v0) * share:.6e} 0 0 0")
                    break
        (folder / f"run0_{edge}.txt").write_text("\n".join(lines) + "\n")


def measure(tmp_path, final):
    cell = describe("test_inv", ["A"], {"Y": "!A"})
    piece = char.Piece(cell, TT, "A", "unused.spice", tmp_path)
    write_wave(tmp_path, cell, (0, 0), final)
    return piece._measure(tmp_path, 0, {}, (0, 0), 1.8)


def test_settled_output_just_inside_the_limit(tmp_path):
    result = measure(tmp_path, 1.8 * (1 - char.SETTLE) + 0.001)
    delay, slew, _ = result["rise"]["Y"]
    assert delay > 0 and slew > 0


def test_unsettled_output_just_past_the_limit(tmp_path):
    with pytest.raises(char.CharError, match="not within 2% of"):
        measure(tmp_path, 1.8 * (1 - char.SETTLE) - 0.001)


@pytest.mark.parametrize("short, fails", [(0.5e-6, False), (2e-6, True)])
def test_transient_that_stops_short(tmp_path, short, fails):
    # the last sample of the falling edge's run is moved from the stop time to just inside or just past the
    # allowed shortfall
    cell = describe("test_inv", ["A"], {"Y": "!A"})
    piece = char.Piece(cell, TT, "A", "unused.spice", tmp_path)
    write_wave(tmp_path, cell, (0, 0), 1.8)
    path = tmp_path / "run0_fall.txt"
    lines = path.read_text().splitlines()
    stop = float(lines[-1].split()[0])
    lines[-1] = f"{stop * (1 - short):.12e} " + lines[-1].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    if fails:
        with pytest.raises(char.CharError, match=r"\(A fall\).*no convergence"):
            piece._measure(tmp_path, 0, {}, (0, 0), 1.8)
    else:
        assert piece._measure(tmp_path, 0, {}, (0, 0), 1.8)["fall"]["Y"][0] > 0


def test_missing_and_garbled_data(tmp_path):
    cell = describe("test_inv", ["A"], {"Y": "!A"})
    piece = char.Piece(cell, TT, "A", "unused.spice", tmp_path)
    with pytest.raises(char.CharError, match="no data file run0_rise.txt"):
        piece._measure(tmp_path, 0, {}, (0, 0), 1.8)
    write_wave(tmp_path, cell, (0, 0), 1.8)
    (tmp_path / "run0_fall.txt").unlink()
    with pytest.raises(char.CharError, match="no data file run0_fall.txt"):
        piece._measure(tmp_path, 0, {}, (0, 0), 1.8)
    (tmp_path / "run0_rise.txt").write_text("time v(a) v(y)\n0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(char.CharError, match="2 values for 3 columns"):
        piece._measure(tmp_path, 0, {}, (0, 0), 1.8)


# ngspice runs

@pytest.fixture(scope="module")
def model_file(tmp_path_factory):
    return models.light_include("tt", DEVICES, tmp_path_factory.mktemp("models"))


def run_piece(tmp_path, model_file, netlist, name, **grid):
    cell = describe(name, ["A"], {"Y": "!A"}, **grid)
    piece = char.Piece(cell, TT, "A", CASES / netlist, tmp_path)
    return cell, piece.run(model_file)


def test_energy_against_c_v_squared(tmp_path, model_file):
    # rising Y charges the 50 fF inside the cell from the supply, C V^2 = 162 fJ; falling Y draws almost nothing
    cell, piece = run_piece(tmp_path, model_file, "inv_cap.spice", "test_inv_cap", loads=(0.0005, 0.03))
    arcs, _ = char.tables(cell, [piece])
    hand = 50e-15 * 1.8 ** 2 * 1e12
    for point in range(2):
        assert arcs[0]["rise"][0][point][2] == pytest.approx(hand, rel=0.15)
        assert abs(arcs[0]["fall"][0][point][2]) < 0.1 * hand


def test_missing_netlist(tmp_path):
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.characterise(["fmx12t__muxtg2_1"], ["tt_025C_1v80"], 1, netlists=tmp_path, out=tmp_path, work=tmp_path)


def test_garbled_netlist(tmp_path):
    (tmp_path / "fmx12t__muxtg2_1.spice").write_text(".subckt fmx12t__muxtg2_1 A0 A1 S VGND VNB VPB VPWR X\nX0 X m\n")
    with pytest.raises(char.CharError, match="no .ends"):
        char.characterise(["fmx12t__muxtg2_1"], ["tt_025C_1v80"], 1, netlists=tmp_path, out=tmp_path, work=tmp_path)
    (tmp_path / "fmx12t__muxtg2_1.spice").write_text(".subckt fmx12t__muxtg2_1 A0 A1 VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(char.CharError, match="ports"):
        char.characterise(["fmx12t__muxtg2_1"], ["tt_025C_1v80"], 1, netlists=tmp_path, out=tmp_path, work=tmp_path)


def test_device_without_model_fails(tmp_path, model_file):
    with pytest.raises(char.CharError, match="test_narrow tt_025C_1v80 A->Y.*ngspice failed"):
        run_piece(tmp_path, model_file, "unknown_device.spice", "test_narrow")


def test_non_converging_run_names_the_point(tmp_path, model_file):
    with pytest.raises(char.CharError, match=r"test_stuck tt_025C_1v80 A->Y at slew 0.05 ns, load 0.0005 pF"):
        run_piece(tmp_path, model_file, "stuck.spice", "test_stuck")


def test_leakage_of_an_inverter(tmp_path, model_file):
    cell = describe("test_inv_cap", ["A"], {"Y": "!A"})
    found = char.leakage(cell, TT, CASES / "inv_cap.spice", tmp_path, model_file)
    assert sorted(found) == ["!A", "A"] and all(value > 0 for value in found.values())


def test_leakage_op_that_fails_names_the_state(tmp_path, model_file):
    # the operating point of A high has no solution; its current must not be taken from the state before it
    cell = describe("test_stuck", ["A"], {"Y": "!A"})
    with pytest.raises(char.CharError, match="test_stuck tt_025C_1v80 leakage of A: ngspice failed"):
        char.leakage(cell, TT, CASES / "stuck.spice", tmp_path, model_file)


def test_arcs_of_the_mux2_description():
    cell = char.description("fmx12t__muxtg2_1")
    senses = sorted((arc["pin"], arc["sense"], arc["when"]) for arc in cell["arcs"])
    assert senses == [("A0", "positive_unate", None), ("A1", "positive_unate", None),
                      ("S", "negative_unate", "A0&!A1"), ("S", "positive_unate", "!A0&A1")]
    assert function.Function(cell["outputs"]["X"])({"A0": 1, "A1": 0, "S": 0})


def test_description_errors(tmp_path):
    folder = tmp_path / "cells" / "demo"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text('[demo_1]\ndrive = 0\ninputs = ["A"]\noutputs = { Y = "!A" }\n')
    with pytest.raises(char.CharError, match="drive"):
        char.description("demo_1", tmp_path / "cells")
    (folder / "cell.toml").write_text('[demo_1]\ndrive = 1\ninputs = ["A"]\noutputs = { Y = "!B" }\n')
    with pytest.raises(char.CharError, match="not an input"):
        char.description("demo_1", tmp_path / "cells")
    with pytest.raises(char.CharError, match="no description"):
        char.description("demo_2", tmp_path / "cells")
    (folder / "cell.toml").write_text("[demo_1\n")
    with pytest.raises(char.CharError, match="not a TOML"):
        char.description("demo_1", tmp_path / "cells")


def test_a_cell_without_inputs_must_be_a_tie(tmp_path):
    tie = char.make_description("demo_tie", {"drive": 1, "inputs": [], "outputs": {"HI": "1", "LO": "0"}}, "test")
    assert tie["arcs"] == [] and char.movers(tie) == []
    with pytest.raises(char.CharError, match="must be 0 or 1"):
        char.make_description("demo_tie", {"drive": 1, "inputs": [], "outputs": {"HI": "1", "LO": "A"}}, "test")
    with pytest.raises(char.CharError, match="list of inputs"):
        char.make_description("demo_tie", {"drive": 1, "inputs": "A", "outputs": {"HI": "1"}}, "test")


def test_a_tie_has_leakage_but_no_when(tmp_path):
    tie = char.make_description("demo_tie", {"drive": 1, "inputs": [], "outputs": {"HI": "1", "LO": "0"}}, "test")
    corner = {"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0}
    char.write_liberty(tmp_path / "tie.lib", corner, [{**tie, "area": 5.6, "tables": [], "capacitance": {},
                                                      "leakage": {"1": 0.5}}], "test")
    text = (tmp_path / "tie.lib").read_text()
    assert "cell_leakage_power : 0.5" in text and "leakage_power ()" not in text
    assert 'function : "1";' in text and 'function : "0";' in text


# Complementary pairs

MUXS = {"X": "(S&!S_N&A1) | (!S&S_N&A0)", "X_N": "!((S&!S_N&A1) | (!S&S_N&A0))"}


def describe_pair(name="test_muxs2", pair=True, slews=(0.05,), loads=(0.005,)):
    data = {"drive": 1, "inputs": ["A0", "A1", "S", "S_N"], "outputs": MUXS}
    if pair:
        data.update(legal="S ^ S_N", complement={"S_N": "S"})
    return {**char.make_description(name, data, "test"), "slews": slews, "loads": loads}


def test_paired_select_move_against_a_single_rail_move(tmp_path, model_file):
    # Moving S alone starts or ends with S = S_N, where the AOI22 outputs are no longer complements; the paired
    # move gives both outputs a clean edge from each select edge.
    paired = char.Piece(describe_pair(), TT, "S", CASES / "muxs2.spice", tmp_path / "paired").run(model_file)
    result = paired.results[(char._key(state(A0=0, A1=1)), (0, 0))]
    for edge in ("rise", "fall"):
        assert sorted(result[edge]) == ["X", "X_N"]
        assert all(0.02 < delay < 0.3 for delay, _, _ in result[edge].values())
    assert result["follow_cap_rise"] > 0 and result["follow_cap_fall"] > 0
    with pytest.raises(char.CharError, match="test_muxs2 tt_025C_1v80 S->.*not within 2%"):
        char.Piece(describe_pair(pair=False), TT, "S", CASES / "muxs2.spice", tmp_path / "single").run(model_file)


def test_delay_runs_from_the_later_rail(tmp_path, model_file):
    # With !A0&A1 the logic gives X_N = !S, so a late S_N shortens the delay by about its lag and an early S_N
    # leaves it about the same. S_N still sets the strength of the pull-up, so the bounds are a share of the lag,
    # tight enough to catch the rails swapped (an error of the whole lag) or a lag counted twice.
    lag = 20e-12 * 1e9
    delays = {}
    for name, skew in (("none", 0.0), ("late", lag), ("early", -lag)):
        piece = char.Piece(describe_pair(), TT, "S", CASES / "muxs2.spice", tmp_path / name,
                           {"rise": skew * 1e-9, "fall": skew * 1e-9})
        delays[name] = piece.run(model_file).results[(char._key(state(A0=0, A1=1)), (0, 0))]
    for edge in ("rise", "fall"):
        none, late, early = (delays[name][edge]["X_N"][0] for name in ("none", "late", "early"))
        assert abs((none - late) - lag) < 0.3 * lag
        assert abs(early - none) < 0.5 * lag


def test_follower_tables_and_capacitance_come_from_the_leader():
    cell = describe_pair()
    pieces = []
    for pin in char.movers(cell):
        piece = char.Piece(cell, TT, pin, "unused.spice", "unused")
        for arc in piece.arcs:
            for one in arc["states"]:
                run = {"rise": {out: (0.1, 0.05, 0.0) for out in MUXS}, "fall": {out: (0.2, 0.05, 0.0) for out in MUXS},
                       "cap_rise": 0.001, "cap_fall": 0.002, "follow_cap_rise": 0.003, "follow_cap_fall": 0.004}
                piece.results[(char._key(one), (0, 0))] = run
        pieces.append(piece)
    arcs, capacitance = char.tables(cell, pieces)
    assert capacitance["S_N"] == (0.003, 0.004) and capacitance["S"] == (0.001, 0.002)
    by_arc = {(arc["pin"], arc["output"], arc["sense"]): arc for arc in arcs}
    # X rises when S rises (!A0&A1), which is when S_N falls: the S_N arc's rise is the S run's rise
    assert by_arc[("S", "X", "positive_unate")]["rise"][0][0][0] == 0.1
    assert by_arc[("S_N", "X", "negative_unate")]["rise"][0][0][0] == 0.1
    assert by_arc[("S_N", "X", "positive_unate")]["rise"][0][0][0] == 0.2


def test_follower_is_not_moved_alone():
    with pytest.raises(char.CharError, match="S_N follows S"):
        char.Piece(describe_pair(), TT, "S_N", "unused.spice", "unused")


def test_follower_waveform_is_the_shifted_complement():
    edges = {"start": 1.0, "ramp": 0.5}
    assert char.pwl(edges, 1.8, "rise") == "0 0 1 0 1.5 1.8"
    assert char.pwl(edges, 1.8, "fall") == "0 1.8 1 1.8 1.5 0"
    assert char.pwl(edges, 1.8, "rise", 0.25, complement=True) == "0 1.8 1.25 1.8 1.75 0"
    assert char.pwl(edges, 1.8, "fall", -0.25, complement=True) == "0 0 0.75 0 1.25 1.8"


def test_widest_skew_both_orders():
    assert char.widest([1e-12, -3e-12]) == -3e-12
    assert char.widest([-3e-12, 1e-12]) == -3e-12
    assert char.widest([3e-12, -1e-12]) == 3e-12
    assert char.widest([-1e-12, 3e-12]) == 3e-12
    with pytest.raises(char.CharError):
        char.widest([])


def test_skew_of_the_xnx2_schematic(tmp_path, model_file):
    source = {**char.make_description("test_xnx2", {"drive": 1, "inputs": ["A", "B"],
                                                   "outputs": {"X": "A^B", "X_N": "!(A^B)"}}, "test")}
    found = char.skews(source, TT, CASES / "xnx2.spice", tmp_path, model_file, "X", "X_N")
    assert sorted(found) == ["fall", "rise"]
    assert all(0 < abs(value) < 100e-12 for value in found.values())
    with pytest.raises(char.CharError, match="no output Y"):
        char.skews(source, TT, CASES / "xnx2.spice", tmp_path, model_file, "Y", "X_N")


def test_leakage_only_in_legal_states(tmp_path, model_file):
    found = char.leakage(describe_pair(), TT, CASES / "muxs2.spice", tmp_path, model_file)
    assert len(found) == 8 and all("S&!S_N" in when or "!S&S_N" in when for when in found)


@pytest.mark.parametrize("extra, message", [
    ({"complement": {"S_N": "S"}}, "legal must hold only while"),
    ({"legal": "S | S_N", "complement": {"S_N": "S"}}, "legal must hold only while"),
    ({"legal": "S ^ S_N", "complement": {"S_N": "T"}}, "must both be inputs"),
    ({"legal": "S ^ S_N", "complement": {"S": "S"}}, "cannot be a pair"),
    ({"legal": "S ^ S_N", "complement": ["S_N", "S"]}, "not a table"),
    ({"legal": "", "complement": {"S_N": "S"}}, "not a condition"),
    ({"legal": "S ^ Q"}, "legal uses Q"),
    ({"skew": {"cell": "x", "true": "X", "complement": "X_N"}}, "skew needs one complement pair"),
    ({"legal": "S ^ S_N", "complement": {"S_N": "S"}, "skew": {"cell": "x", "true": "X"}}, "skew needs"),
])
def test_pair_description_errors(extra, message):
    data = {"drive": 1, "inputs": ["A0", "A1", "S", "S_N"], "outputs": MUXS, **extra}
    with pytest.raises(char.CharError, match=message):
        char.make_description("demo", data, "test")


def test_muxs2_description():
    cell = char.description("fmx12t__muxs2_1")
    assert char.movers(cell) == ["A0", "A1", "S"]
    assert cell["skew"] is None
    senses = sorted((arc["pin"], arc["sense"], arc["when"]) for arc in cell["arcs"] if arc["output"] == "X")
    assert senses == [("A0", "positive_unate", None), ("A1", "positive_unate", None),
                      ("S", "negative_unate", "A0&!A1"), ("S", "positive_unate", "!A0&A1"),
                      ("S_N", "negative_unate", "!A0&A1"), ("S_N", "positive_unate", "A0&!A1")]


# One-point runs

def one_point_arc(pin, output, sense, rise, fall, when=None):
    return {"pin": pin, "output": output, "sense": sense, "when": when,
            "rise": [[(rise, 0.05, 0.0)]], "fall": [[(fall, 0.04, 0.0)]]}


def test_slowest_arc_both_orders():
    fast = one_point_arc("A", "Y", "negative_unate", 0.10, 0.12)
    slow = one_point_arc("B", "Y", "positive_unate", 0.09, 0.20, when="!A")
    for arcs in ([fast, slow], [slow, fast]):
        assert char.slowest(arcs) == (0.20, 0.04, "B fall to Y fall when !A")
    assert char.slowest([fast])[2] == "A rise to Y fall"
    with pytest.raises(char.CharError):
        char.slowest([])


@pytest.mark.parametrize("point", [(0.0, 0.005), (0.05, 0.0), (-0.05, 0.005), (0.05,), ("0.05", 0.005), (True, 0.005),
                                   (float("inf"), 0.005), (0.05, float("nan"))])
def test_point_must_be_a_slew_and_a_load_above_zero(point, tmp_path):
    with pytest.raises(char.CharError, match="a point needs"):
        char.characterise(["fmx12t__muxtg2_1"], ["tt_025C_1v80"], 1, netlists=tmp_path, work=tmp_path, point=point)


def test_point_just_above_zero_is_taken(tmp_path):
    # it passes the check and then stops at the missing netlist
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.characterise(["fmx12t__muxtg2_1"], ["tt_025C_1v80"], 1, netlists=tmp_path, work=tmp_path, point=(1e-6, 1e-6))


def test_skew_against_ngspice_measure(tmp_path, model_file):
    # a second measurement of one delay and one skew: ngspice's own .meas on a deck written here, A rising with B low
    slew, load = 0.15, 0.008
    source = describe("test_xnx2", ["A", "B"], {"X": "A^B", "X_N": "!(A^B)"}, slews=(slew,), loads=(load,))
    piece = char.Piece(source, TT, "A", CASES / "xnx2.spice", tmp_path / "piece").run(model_file)
    run = piece.results[(char._key(state(B=0)), (0, 0))]["rise"]
    ours = run["X_N"][0] - run["X"][0]

    ramp = slew / 0.6
    deck = ["* skew of test_xnx2, second measurement", f".include {model_file}", ".temp 25", f".include {CASES / 'xnx2.spice'}",
            "Vdd vdd 0 1.8", f"Va a 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.8)", "Vb b 0 0",
            "Xdut a b 0 0 vdd vdd x x_n test_xnx2", f"Cx x 0 {load}p", f"Cy x_n 0 {load}p",
            ".tran 0.5p 4n", ".meas tran tx trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1",
            ".meas tran ty trig v(a) val=0.9 rise=1 targ v(x_n) val=0.9 fall=1", ".end", ""]
    (tmp_path / "meas.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(tx|ty)\s*=\s*(\S+)", text, re.M))
    theirs = (float(found["ty"]) - float(found["tx"])) * 1e9
    assert ours == pytest.approx(theirs, abs=0.001)
    assert run["X"][0] == pytest.approx(float(found["tx"]) * 1e9, abs=0.001)


def test_xnx2_skew_moves_the_select_arcs_beyond_the_arcs_tolerance(tmp_path, model_file):
    # Why the MUX* is characterised with its rails on one edge: with the skew that the xnx2 gives them, the
    # delay from the later rail moves by far more than the 5% that signoff's arcs check allows against its own
    # runs, which move a legal pair together (schematics of both cells, at the middle of the grid at tt).
    source = describe("test_xnx2", ["A", "B"], {"X": "A^B", "X_N": "!(A^B)"}, slews=(0.15,), loads=(0.008,))
    skew = char.skews(source, TT, CASES / "xnx2.spice", tmp_path / "skew", model_file, "X", "X_N")
    cell = describe_pair(slews=(0.15,), loads=(0.008,))
    runs = {}
    for name, given in (("together", None), ("skewed", skew)):
        piece = char.Piece(cell, TT, "S", CASES / "muxs2.spice", tmp_path / name, given).run(model_file)
        runs[name] = piece.results[(char._key(state(A0=0, A1=1)), (0, 0))]["rise"]["X"][0]
    assert abs(runs["skewed"] - runs["together"]) > 0.05 * runs["together"]


def test_each_edge_starts_from_its_dc_state(tmp_path, model_file):
    # In the MUX*, px floats while S is high, and a run that had just raised S left it at a level that made
    # the next falling S edge about 4% fast. The falling edge must match a deck that starts from DC.
    slew, load = 0.01, 0.03
    cell = describe_pair(slews=(slew,), loads=(load,))
    piece = char.Piece(cell, TT, "S", CASES / "muxs2.spice", tmp_path / "piece").run(model_file)
    ours = piece.results[(char._key(state(A0=1, A1=0)), (0, 0))]["fall"]["X"][0]

    ramp = slew / 0.6
    deck = ["* falling S of test_muxs2 from DC, second measurement", f".include {model_file}", ".temp 25",
            f".include {CASES / 'muxs2.spice'}", "Vdd vdd 0 1.8", "Va0 a0 0 1.8", "Va1 a1 0 0",
            f"Vs s 0 pwl(0 1.8 1n 1.8 {1 + ramp:.6g}n 0)", f"Vsn s_n 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.8)",
            "Xdut a0 a1 s s_n 0 0 vdd vdd x x_n test_muxs2", f"Cx x 0 {load}p", f"Cy x_n 0 {load}p",
            ".option chgtol=1e-16 trtol=0.3", ".tran 0.5p 5n", ".meas tran tx trig v(s) val=0.9 fall=1 targ v(x) val=0.9 rise=1",
            ".end", ""]
    (tmp_path / "meas.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = re.search(r"^tx\s*=\s*(\S+)", text, re.M)
    assert found, text[-500:]
    assert ours == pytest.approx(float(found.group(1)) * 1e9, abs=0.001)


@pytest.mark.parametrize("sense, moved", [("positive_unate", "rise"), ("negative_unate", "fall")])
def test_cause_follows_the_sense(sense, moved):
    assert char.cause({"pin": "A", "sense": sense}, "rise") == moved


def test_cause_refuses_a_non_unate_arc():
    with pytest.raises(char.CharError, match="non_unate"):
        char.cause({"pin": "A", "sense": "non_unate"}, "rise")


# Three-state outputs

def ebufn(**grid):
    cell = char.make_description("test_ebufn", {"drive": 1, "inputs": ["A", "TE_B"], "outputs": {"Z": "A"},
                                                "three_state": {"Z": "TE_B"}}, "test")
    return {**cell, **grid} if grid else {**cell, "slews": (0.05,), "loads": (0.005,)}


def test_enable_starts_at_the_other_rail_and_disable_is_a_cut_off(tmp_path, model_file):
    cell = ebufn()
    piece = char.Piece(cell, TT, "TE_B", CASES / "ebufn.spice", tmp_path).run(model_file)
    edges = char.timing(0.05, 0.005, 1)
    for number, (held, level) in enumerate(((state(A=0), 1.8), (state(A=1), 0.0))):
        assert piece.first[number][0] == held
        columns = char.read_data(tmp_path / "first" / f"run{number}_fall.txt")
        assert char.waves.value_at(columns["time"], columns["v(z)"], edges["start"]) == pytest.approx(level, abs=0.02)
        result = piece.results[(char._key(held), (0, 0))]
        delay, slew, _ = result["fall"]["Z"]
        assert 0.02 < delay < 0.3 and slew > 0
        # while TE_B rises, Z is held at mid-rail and its driver's current falls off
        cut, zero, _ = result["rise"]["Z"]
        assert 0.0 < cut < 0.2 and zero == 0.0


def test_three_state_tables_take_each_edge_from_its_own_states():
    cell = ebufn()
    low, high = state(A=0), state(A=1)
    for delays in ((0.3, 0.1), (0.1, 0.3)):
        piece = char.Piece(cell, TT, "TE_B", "unused.spice", "unused")
        for held, delay in zip((low, high), delays):
            run = {edge: {"Z": (delay, 0.01, 0.0)} for edge in ("rise", "fall")}
            piece.results[(char._key(held), (0, 0))] = {**run, "cap_rise": 0.002, "cap_fall": 0.002}
        others = char.Piece(cell, TT, "A", "unused.spice", "unused")
        others.results[(char._key(state(TE_B=0)), (0, 0))] = {edge: {"Z": (0.1, 0.01, 0.0)} for edge in ("rise", "fall")} | {
            "cap_rise": 0.001, "cap_fall": 0.001}
        arcs, _ = char.tables(cell, [piece, others])
        by_kind = {arc["kind"]: arc for arc in arcs}
        # enable: Z rises where A is high; disable: 0 to Z (rise) where A was low
        assert by_kind["three_state_enable"]["rise"][0][0][0] == delays[1]
        assert by_kind["three_state_enable"]["fall"][0][0][0] == delays[0]
        assert by_kind["three_state_disable"]["rise"][0][0][0] == delays[0]
        assert by_kind["three_state_disable"]["fall"][0][0][0] == delays[1]


def test_off_capacitance_against_a_known_capacitor(tmp_path, model_file):
    cell = ebufn()
    bare = char.off_capacitance(cell, TT, CASES / "ebufn.spice", tmp_path / "bare", model_file)["Z"]
    more = char.off_capacitance(cell, TT, CASES / "ebufn_20f.spice", tmp_path / "more", model_file)["Z"]
    for edge in (0, 1):
        assert more[edge] - bare[edge] == pytest.approx(0.020, rel=0.01)
        assert 0.0005 < bare[edge] < 0.01


def test_off_capacitance_against_a_small_signal_run(tmp_path, model_file):
    # a second method: the imaginary part of Z's admittance at mid-rail, with the driver off and A at each level
    cell = ebufn()
    charge = char.off_capacitance(cell, TT, CASES / "ebufn.spice", tmp_path / "charge", model_file)["Z"]
    lines = char.bench(cell, TT, CASES / "ebufn.spice", model_file, "small-signal capacitance of Z")
    lines += ["Vin_a a 0 0", "Vin_te_b te_b 0 1.8", "Vdrive_z z 0 dc 0.9 ac 1", ".control"]
    for level in (0, 1.8):
        lines += [f"alter vin_a dc={level}", "ac lin 1 1meg 1meg", "let farads = abs(imag(i(vdrive_z))) / (2 * pi * 1e6)",
                  "echo \"fulcrum ac $&farads\""]
    lines += [".endc", ".end", ""]
    text = char.simulate(tmp_path / "ac", "\n".join(lines), lambda number: "ac")
    values = [float(value) for value in re.findall(r"^fulcrum ac (\S+)$", text, re.M)]
    assert len(values) == 2
    small = sum(values) / 2 * 1e12
    assert sum(charge) / 2 == pytest.approx(small, rel=0.25)


def test_a_disable_that_never_lets_go_fails(tmp_path, model_file):
    # without an enable, Z's driver stays on while TE_B rises
    cell = ebufn()
    stuck = tmp_path / "stuck.spice"
    stuck.write_text((CASES / "ebufn.spice").read_text().replace("X6 p TE_B VPWR", "X6 p VGND VPWR").replace("X4 n te VGND", "X4 n VPWR VGND"))
    with pytest.raises(char.CharError, match="still gives 10% of its current"):
        char.Piece(cell, TT, "TE_B", stuck, tmp_path / "run").run(model_file)


def test_three_state_liberty(tmp_path):
    cell = ebufn()
    low, high = state(A=0), state(A=1)
    piece = char.Piece(cell, TT, "TE_B", "unused.spice", "unused")
    for held in (low, high):
        piece.results[(char._key(held), (0, 0))] = {edge: {"Z": (0.1, 0.02, 0.003)} for edge in ("rise", "fall")} | {
            "cap_rise": 0.002, "cap_fall": 0.002}
    others = char.Piece(cell, TT, "A", "unused.spice", "unused")
    others.results[(char._key(state(TE_B=0)), (0, 0))] = {edge: {"Z": (0.1, 0.02, 0.003)} for edge in ("rise", "fall")} | {
        "cap_rise": 0.001, "cap_fall": 0.001}
    arcs, capacitance = char.tables(cell, [piece, others])
    finished = {**cell, "area": 10.0, "tables": arcs, "capacitance": capacitance, "output_capacitance": {"Z": (0.0027, 0.0025)},
                "leakage": {"!A&!TE_B": 1.0, "!A&TE_B": 1.0, "A&!TE_B": 1.0, "A&TE_B": 1.0}}
    path = tmp_path / "three_state.lib"
    char.write_liberty(path, TT, [finished], "test")
    library = liberty.parse(path.read_text())
    pin = library.one("cell", "test_ebufn").one("pin", "Z")
    assert pin.simple["three_state"] == "TE_B" and float(pin.simple["capacitance"]) == pytest.approx(0.0026)
    kinds = [(timing.simple["related_pin"], timing.simple["timing_type"], timing.simple["timing_sense"]) for timing in pin.find("timing")]
    assert kinds == [("A", "combinational", "positive_unate"), ("TE_B", "three_state_enable", "negative_unate"),
                     ("TE_B", "three_state_disable", "positive_unate")]
    disable = pin.find("timing")[2]
    assert [group.args for group in disable.find("rise_transition")] == [["scalar"]]
    # the disable arc has no energy of its own
    assert [power.simple["related_pin"] for power in pin.find("internal_power")] == ["A", "TE_B"]
    result = subprocess.run(["sta", "-no_init", "-exit"], input=f"read_liberty {path}\n", capture_output=True, text=True)
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr


def test_three_state_description_errors(tmp_path):
    with pytest.raises(char.CharError, match="three_state"):
        char.make_description("test_ebufn", {"drive": 1, "inputs": ["A", "TE_B"], "outputs": {"Z": "A"},
                                             "three_state": "TE_B"}, tmp_path / "cell.toml")
    with pytest.raises(char.CharError, match="not an output"):
        char.make_description("test_ebufn", {"drive": 1, "inputs": ["A", "TE_B"], "outputs": {"Z": "A"},
                                             "three_state": {"Y": "TE_B"}}, tmp_path / "cell.toml")


@pytest.mark.parametrize("level, edge", [(0, "rise"), (1, "fall")])
def test_disable_time_against_ngspice_measure(tmp_path, model_file, level, edge):
    # a second method: an ideal source holds Z at mid-rail, and ngspice's own .meas finds where the current that
    # the driver gives falls to a tenth; with A low the table entry is 0 to Z (rise), with A high 1 to Z (fall)
    cell = ebufn()
    piece = char.Piece(cell, TT, "TE_B", CASES / "ebufn.spice", tmp_path / "piece").run(model_file)
    table = piece.results[(char._key(state(A=level)), (0, 0))]["rise"]["Z"][0]
    edges = char.timing(0.05, 0.005, 1)
    lines = char.bench(cell, TT, CASES / "ebufn.spice", model_file, "disable time by .meas")
    lines += [f"Vin_a a 0 {1.8 * level:g}", f"Vin_te_b te_b 0 pwl({char.pwl(edges, 1.8, 'rise')})", "Vhold z 0 0.9",
              ".control", f"tran 0.1p {edges['stop']:.10g}", "let drive = abs(i(vhold))",
              f"meas tran before find drive at={edges['start']:.10g}", "let tenth = before / 10",
              "meas tran middle when v(te_b)=0.9 rise=1", "meas tran cut when drive=$&tenth fall=1",
              "let found = cut - middle", "echo \"fulcrum cut $&found\"", ".endc", ".end", ""]
    text = char.simulate(tmp_path / "meas", "\n".join(lines), lambda number: "meas")
    measured = float(re.search(r"^fulcrum cut (\S+)$", text, re.M).group(1)) * 1e9
    assert table == pytest.approx(measured, rel=0.02)


def test_full_adder_tables_take_every_side_state_everywhere():
    # each SUM arc is split by B ^ CIN into two arcs of two states, and COUT's arc from A holds where B and CIN
    # differ; with four states or fewer, every state runs at every grid point and the slowest one is kept
    cell = char.description("fmx12t__fa_1")
    arcs = [arc for arc in cell["arcs"] if arc["pin"] == "A"]
    assert sorted((arc["output"], arc["sense"], len(arc["states"]), bool(arc["when"])) for arc in arcs) == [
        ("COUT", "positive_unate", 2, False), ("SUM", "negative_unate", 2, True), ("SUM", "positive_unate", 2, True)]
    piece = char.Piece(cell, TT, "A", "unused.spice", "unused")
    assert len(piece.first) == 4 * len(char.SLEWS) * len(char.LOADS) and not piece.sampled
