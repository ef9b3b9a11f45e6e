"""Characteriser: side-state choice, measurement limits, failures and one energy check against C V^2."""

from pathlib import Path

import pytest

from fulcrum import characterise as char
from fulcrum import function, models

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


# Measurement limits, on written waveforms

def write_wave(path, cell, point, final, vdd=1.8, delay=0.1e-9):
    """An inverter's response to the characteriser's stimulus, ending at `final` volts after each edge."""
    edges = char.timing(cell["slews"][point[0]], cell["loads"][point[1]], 1)
    ramp = edges["ramp"]
    corners = [(0, 0, vdd), (edges["rise"], 0, vdd), (edges["rise"] + ramp, vdd, vdd),
               (edges["rise"] + ramp + delay, vdd, vdd - final), (edges["fall"], vdd, vdd - final),
               (edges["fall"] + ramp, 0, vdd - final), (edges["fall"] + ramp + delay, 0, final), (edges["stop"], 0, final)]
    steps = 4000
    lines = ["time v(a) v(y) i(vsupply_vpwr) i(vsupply_vpb) i(vmove)"]
    for k in range(steps + 1):
        t = edges["stop"] * k / steps
        for (t0, a0, y0), (t1, a1, y1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                share = (t - t0) / (t1 - t0) if t1 > t0 else 0
                lines.append(f"{t:.12e} {a0 + (a1 - a0) * share:.6e} {y0 + (y1 - y0) * share:.6e} 0 0 0")
                break
    path.write_text("\n".join(lines) + "\n")


def measure(tmp_path, final):
    cell = describe("test_inv", ["A"], {"Y": "!A"})
    piece = char.Piece(cell, TT, "A", "unused.spice", tmp_path)
    write_wave(tmp_path / "run0.txt", cell, (0, 0), final)
    return piece._measure(tmp_path / "run0.txt", {}, (0, 0), 1.8)


def test_settled_output_just_inside_the_limit(tmp_path):
    result = measure(tmp_path, 1.8 * (1 - char.SETTLE) + 0.001)
    delay, slew, _ = result["rise"]["Y"]
    assert delay > 0 and slew > 0


def test_unsettled_output_just_past_the_limit(tmp_path):
    with pytest.raises(char.CharError, match="not within 2% of"):
        measure(tmp_path, 1.8 * (1 - char.SETTLE) - 0.001)


@pytest.mark.parametrize("short, fails", [(0.5e-6, False), (2e-6, True)])
def test_transient_that_stops_short(tmp_path, short, fails):
    # the last sample is moved from the stop time to just inside or just past the allowed shortfall
    cell = describe("test_inv", ["A"], {"Y": "!A"})
    piece = char.Piece(cell, TT, "A", "unused.spice", tmp_path)
    path = tmp_path / "run0.txt"
    write_wave(path, cell, (0, 0), 1.8)
    lines = path.read_text().splitlines()
    stop = float(lines[-1].split()[0])
    lines[-1] = f"{stop * (1 - short):.12e} " + lines[-1].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    if fails:
        with pytest.raises(char.CharError, match="no convergence"):
            piece._measure(path, {}, (0, 0), 1.8)
    else:
        assert piece._measure(path, {}, (0, 0), 1.8)["fall"]["Y"][0] > 0


def test_missing_and_garbled_data(tmp_path):
    cell = describe("test_inv", ["A"], {"Y": "!A"})
    piece = char.Piece(cell, TT, "A", "unused.spice", tmp_path)
    with pytest.raises(char.CharError, match="no data file"):
        piece._measure(tmp_path / "run0.txt", {}, (0, 0), 1.8)
    (tmp_path / "run0.txt").write_text("time v(a) v(y)\n0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(char.CharError, match="2 values for 3 columns"):
        piece._measure(tmp_path / "run0.txt", {}, (0, 0), 1.8)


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
