"""Liberty for fmx12t cells from ngspice runs on the netlists that `signoff extract` writes.

Each input of each cell is one piece of work at each corner. A piece runs one transient for every side state
and grid point, in which the input rises and then falls, and measures every output edge that follows. The table
entry of an arc at a grid point is the slowest of the side states that sensitise it there.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import function as logic
from . import liberty, models, waves
from .rules import ROOT

BUILD = ROOT / "build"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# table axes: slew from 20% to 80% in ns, and load in pF for drive 1
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.002, 0.008, 0.03, 0.1)
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8

# An output must lie within this share of the swing from its rail when the next edge starts.
SETTLE = 0.02

# Arcs with more side states than this are first run at the corners and the centre of the grid only.
ALL_POINTS_STATES = 4


class CharError(Exception):
    pass


# Cell descriptions

def description(cell, folder=ROOT / "cells"):
    """Pins, function and drive of a cell, from the cell.toml in its folder under cells/."""
    for path in sorted(Path(folder).glob("*/cell.toml")):
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise CharError(f"{path}: not a TOML file ({error})") from None
        if cell in data:
            return make_description(cell, data[cell], path)
    raise CharError(f"{cell}: no description in {folder}/*/cell.toml")


def described(folder=ROOT / "cells"):
    names = []
    for path in sorted(Path(folder).glob("*/cell.toml")):
        names += list(tomllib.loads(path.read_text()))
    return names


def make_description(cell, data, path):
    inputs, outputs, drive = data.get("inputs"), data.get("outputs"), data.get("drive")
    if not (isinstance(inputs, list) and inputs and all(isinstance(pin, str) for pin in inputs)):
        raise CharError(f"{path}: {cell} needs a list of inputs")
    if not (isinstance(outputs, dict) and outputs and all(isinstance(text, str) for text in outputs.values())):
        raise CharError(f"{path}: {cell} needs outputs with their functions")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CharError(f"{path}: {cell} needs a whole drive of 1 or more")
    settle = data.get("settle_ns", 1.0)
    if isinstance(settle, bool) or not isinstance(settle, (int, float)) or not settle > 0:
        raise CharError(f"{path}: {cell} has settle_ns = {settle!r}, not a time above zero")
    try:
        arcs = logic.arcs(inputs, outputs)
    except logic.FunctionError as error:
        raise CharError(f"{path}: {cell}: {error}") from None
    return {"name": cell, "inputs": inputs, "outputs": outputs, "drive": drive, "arcs": arcs, "settle_ns": float(settle),
            "slews": SLEWS, "loads": tuple(load * drive for load in LOADS)}


def ports(netlist, cell):
    """The port order of the cell's subcircuit; the netlist must hold it whole."""
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist, re.I | re.M)
    if not found:
        raise CharError(f"{cell}: the netlist has no .subckt {cell}")
    if not re.search(r"^\.ends\b", netlist[found.end():], re.I | re.M):
        raise CharError(f"{cell}: the netlist's .subckt {cell} has no .ends")
    return [word for word in found.group(1).split() if "=" not in word]


def area(cell):
    path = BUILD / "lef" / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"{cell}: no LEF at {path}") from None
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise CharError(f"{path}: no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# Stimulus

def timing(slew, load, drive, settle=1.0):
    """Edge start times, stop time and largest step for one transient, all in seconds.

    settle is the cell's own delay allowance in ns, beyond the input ramp and the load's share.
    """
    ramp = slew / (HIGH - LOW) * 1e-9
    # The largest step is a fifth of a rough output slew (20 ps and 5 ns/pF), so that the output's 20% and 80%
    # crossings are sampled finely. With a step set by the input ramp alone, fast output edges behind slow
    # inputs read up to 20% slow.
    output = 20e-12 + 5e-9 * load / drive
    window = ramp + settle * 1e-9 + 6 * output
    rise = 0.1e-9
    fall = rise + window
    found = {"ramp": ramp, "rise": rise, "fall": fall, "stop": fall + window,
             "step": max(0.5e-12, min(output / 5, 20e-12))}
    return {key: round(value, 15) for key, value in found.items()}


def pwl(edges, vdd):
    r, f, ramp = edges["rise"], edges["fall"], edges["ramp"]
    points = (0, 0, r, 0, r + ramp, vdd, f, vdd, f + ramp, 0)
    return " ".join(f"{value:.10g}" for value in points)


def bench(cell, corner, netlist, model_file, title):
    """The first lines of a deck: models, corner, the cell's netlist, its supplies and the instance."""
    nodes = " ".join(port.lower() for port in ports(Path(netlist).read_text(), cell["name"]))
    lines = [f"* {title}", f".include {model_file}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
             f".include {Path(netlist).resolve()}"]
    lines += [f"Vsupply_{name.lower()} {name.lower()} 0 {{{level}}}" for name, level in SUPPLIES.items()]
    return lines + [f"Xdut {nodes} {cell['name']}"]


def simulate(folder, deck, where):
    """Runs a deck in a fresh folder with one ngspice thread, and returns its log; an ngspice error stops the run.

    where(number) names the transient or state that the log's last "fulcrum run" line points at.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    log = folder / "run.log"
    with log.open("w") as out:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*(?:Error|ERROR)\b", text, re.M):
        numbers = re.findall(r"^fulcrum run (\d+)$", text, re.M)
        lines = [line for line in text.splitlines() if re.search(r"error|abort|too small", line, re.I)]
        raise CharError(f"{where(int(numbers[-1]) if numbers else None)}: ngspice failed "
                        f"({'; '.join(lines[:3]) or f'exit {status}'}); see {log}")
    return text


class Piece:
    """One input of one cell at one corner: its transients, in one ngspice process for each stage."""

    def __init__(self, cell, corner, pin, netlist, folder):
        self.cell, self.corner, self.pin = cell, corner, pin
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.arcs = [arc for arc in cell["arcs"] if arc["pin"] == pin]
        self.side = [other for other in cell["inputs"] if other != pin]
        self.results = {}
        self.transients = 0
        wide = [arc for arc in self.arcs if len(arc["states"]) > ALL_POINTS_STATES]
        narrow = [arc for arc in self.arcs if len(arc["states"]) <= ALL_POINTS_STATES]
        self.everywhere = _unique(state for arc in narrow for state in arc["states"])
        self.sampled = [state for state in _unique(s for arc in wide for s in arc["states"]) if state not in self.everywhere]
        self.first = [(state, point) for state in self.everywhere for point in grid(cell)]
        self.first += [(state, point) for state in self.sampled for point in samples(cell)]
        self.cost = len(self.first) * max(1, len(cell["inputs"]))

    def where(self, state=None, point=None, edge=None, output=None):
        s, c = (self.cell["slews"][point[0]], self.cell["loads"][point[1]]) if point else (None, None)
        arc = f"{self.pin}->{output or ','.join(self.cell['outputs'])}"
        text = f"{self.cell['name']} {self.corner['name']} {arc}"
        if edge:
            text += f" ({self.pin} {edge})"
        if point:
            text += f" at slew {s:g} ns, load {c:g} pF"
        if state is not None:
            text += f", side state {logic.condition(state)}"
        return text

    def run(self, model_file):
        self._stage("first", self.first, model_file)
        chosen = self._chosen()
        second = [(state, point) for state in chosen for point in grid(self.cell) if (_key(state), point) not in self.results]
        if second:
            self._stage("second", second, model_file)
        return self

    def _chosen(self):
        """Side states of the wide arcs that were slowest at any sampled point, for either output edge."""
        chosen = []
        for arc in self.arcs:
            if len(arc["states"]) <= ALL_POINTS_STATES:
                continue
            for point in samples(self.cell):
                for edge in ("rise", "fall"):
                    runs = [(self.results[(_key(state), point)][edge][arc["output"]], state) for state in arc["states"]
                            if (_key(state), point) in self.results]
                    if runs:
                        slowest = pick(runs)
                        if slowest not in chosen:
                            chosen.append(slowest)
        return chosen

    def _stage(self, stage, runs, model_file):
        folder = self.folder / stage
        simulate(folder, self._deck(runs, model_file),
                 lambda number: self.where(*runs[number]) if number is not None else self.where())
        vdd = self.corner["vdd"]
        for number, (state, point) in enumerate(runs):
            try:
                self.results[(_key(state), point)] = self._measure(folder / f"run{number}.txt", state, point, vdd)
            except waves.WaveError as error:
                raise CharError(f"{self.where(state, point)}: {error}") from None
        self.transients += len(runs)

    def _deck(self, runs, model_file):
        cell, vdd = self.cell, self.corner["vdd"]
        outputs = list(cell["outputs"])
        lines = bench(cell, self.corner, self.netlist, model_file, self.where())
        first = timing(SLEWS[0], LOADS[0], 1)
        lines.append(f"Vmove {self.pin.lower()} 0 pwl({pwl(first, vdd)})")
        lines += [f"Vside_{name.lower()} {name.lower()} 0 0" for name in self.side]
        lines += [f"Cload_{name.lower()} {name.lower()} 0 1f" for name in outputs]
        # ngspice's default charge tolerance of 10 fC ignores the error on femtofarad nodes
        lines += [".option chgtol=1e-16 trtol=0.3", ".control", "set wr_singlescale", "set wr_vecnames"]
        vectors = " ".join([f"v({self.pin.lower()})"] + [f"v({name.lower()})" for name in outputs]
                           + ["i(vsupply_vpwr)", "i(vsupply_vpb)", "i(vmove)"])
        for number, (state, (i, j)) in enumerate(runs):
            edges = timing(cell["slews"][i], cell["loads"][j], cell["drive"], cell["settle_ns"])
            lines.append(f"echo \"fulcrum run {number}\"")
            lines += [f"alter vside_{name.lower()} dc={vdd if state[name] else 0:g}" for name in self.side]
            lines += [f"alter cload_{name.lower()} capacitance={cell['loads'][j] * 1e-12:.6g}" for name in outputs]
            lines.append(f"alter @vmove[pwl] = [ {pwl(edges, vdd)} ]")
            lines.append(f"tran {edges['step']:.10g} {edges['stop']:.10g} 0 {edges['step']:.10g}")
            lines.append(f"wrdata run{number}.txt {vectors}")
        lines += ["echo \"fulcrum done\"", ".endc", ".end", ""]
        return "\n".join(lines)

    def _measure(self, path, state, point, vdd):
        """Delay, slew and internal energy of every output edge, and the pin's charge, for one transient."""
        cell = self.cell
        edges = timing(cell["slews"][point[0]], cell["loads"][point[1]], cell["drive"], cell["settle_ns"])
        load = cell["loads"][point[1]] * 1e-12
        try:
            columns = read_data(path)
        except CharError as error:
            raise CharError(f"{self.where(state, point)}: {error}") from None
        times = columns["time"]
        if times[-1] < edges["stop"] * (1 - 1e-6):
            raise CharError(f"{self.where(state, point)}: the transient stopped at {times[-1]:.4g} s of "
                            f"{edges['stop']:.4g} s (no convergence)")
        stimulus = columns[f"v({self.pin.lower()})"]
        supply = [-(a + b) for a, b in zip(columns["i(vsupply_vpwr)"], columns["i(vsupply_vpb)"])]
        moved = [-value for value in columns["i(vmove)"]]
        result = {}
        end = min(edges["stop"], times[-1])
        for edge, start, stop in (("rise", edges["rise"], edges["fall"]), ("fall", edges["fall"], end)):
            before = {**state, self.pin: edge == "fall"}
            after = {**state, self.pin: edge == "rise"}
            measured, rising = {}, []
            for output, text in cell["outputs"].items():
                wave = columns[f"v({output.lower()})"]
                function = logic.Function(text)
                start_level, end_level = function(before), function(after)
                for at, level, what in ((start, start_level, "before"), (stop, end_level, "after")):
                    value = waves.value_at(times, wave, at)
                    if abs(value - (vdd if level else 0.0)) > SETTLE * vdd:
                        raise CharError(f"{self.where(state, point, edge, output)}: {output} is at {value:.3f} V "
                                        f"{what} the edge, not within {SETTLE:.0%} of {'VDD' if level else 'ground'}")
                if start_level == end_level:
                    continue
                found = waves.edge(times, stimulus, wave, vdd, edge == "rise", end_level, start, stop, LOW, HIGH, MIDDLE)
                if found is None:
                    raise CharError(f"{self.where(state, point, edge, output)}: no {'rising' if end_level else 'falling'} "
                                    f"edge of {output} to measure")
                measured[output] = found
                if end_level:
                    rising.append(output)
            leakage = (waves.value_at(times, supply, start) + waves.value_at(times, supply, stop)) / 2
            energy = vdd * (waves.integral(times, supply, start, stop) - leakage * (stop - start))
            energy -= len(rising) * load * vdd * vdd
            share = energy / len(measured) * 1e12 if measured else 0.0
            result[edge] = {output: (delay * 1e9, slew * 1e9, share) for output, (delay, slew) in measured.items()}
            charge = waves.integral(times, moved, start, stop)
            result[f"cap_{edge}"] = abs(charge) / vdd * 1e12
        return result


def grid(cell):
    return [(i, j) for i in range(len(cell["slews"])) for j in range(len(cell["loads"]))]


def samples(cell):
    """The corners and the centre of a cell's grid."""
    last_slew, last_load = len(cell["slews"]) - 1, len(cell["loads"]) - 1
    return _unique([(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew // 2, last_load // 2)])


def _key(state):
    return tuple(sorted(state.items()))


def _unique(states):
    found = []
    for state in states:
        if state not in found:
            found.append(state)
    return found


def pick(runs, slowest=True):
    """The state whose measured delay is the greatest (or least); runs are ((delay, slew, energy), state)."""
    if not runs:
        raise CharError("no side state to pick from")
    choose = max if slowest else min
    return choose(runs, key=lambda run: run[0][0])[1]


def read_data(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"no data file {Path(path).name}") from None
    if len(lines) < 3:
        raise CharError(f"{Path(path).name} holds {len(lines)} lines")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise CharError(f"{Path(path).name} line {number}: {len(words)} values for {len(names)} columns")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise CharError(f"{Path(path).name} line {number}: not a number") from None
    return dict(zip(names, columns))


# Leakage

def leakage(cell, corner, netlist, folder, model_file):
    """Leakage power in nW for every input state, from one ngspice process."""
    inputs = cell["inputs"]
    where = f"{cell['name']} {corner['name']} leakage"
    lines = bench(cell, corner, netlist, model_file, where)
    lines += [f"Vin_{name.lower()} {name.lower()} 0 0" for name in inputs]
    lines.append(".control")
    every = list(logic.states(inputs))
    for number, state in enumerate(every):
        lines.append(f"echo \"fulcrum run {number}\"")
        lines += [f"alter vin_{name.lower()} dc={corner['vdd'] if state[name] else 0:g}" for name in inputs]
        lines += ["op", "let supply = -(i(vsupply_vpwr) + i(vsupply_vpb))", f"echo \"fulcrum leak {number} $&supply\""]
    lines += [".endc", ".end", ""]
    text = simulate(folder, "\n".join(lines),
                    lambda number: f"{where} of {logic.condition(every[number])}" if number is not None else where)
    values = dict(re.findall(r"^fulcrum leak (\d+) (\S+)$", text, re.M))
    found = {}
    for number, state in enumerate(every):
        try:
            found[logic.condition(state)] = float(values[str(number)]) * corner["vdd"] * 1e9
        except (KeyError, ValueError):
            raise CharError(f"{where}: no current for {logic.condition(state)}; see {Path(folder) / 'run.log'}") from None
    return found


# Tables

def tables(cell, pieces):
    """Timing and energy tables of every arc: the slowest side state at each grid point."""
    by_pin = {piece.pin: piece for piece in pieces}
    found = []
    for arc in cell["arcs"]:
        piece = by_pin.get(arc["pin"])
        if piece is None:
            raise CharError(f"{cell['name']}: no results for input {arc['pin']}")
        entry = dict(arc)
        for output_edge in ("rise", "fall"):
            cause = output_edge if arc["sense"] == "positive_unate" else ("fall" if output_edge == "rise" else "rise")
            rows = []
            for i in range(len(cell["slews"])):
                row = []
                for j in range(len(cell["loads"])):
                    runs = [(piece.results[(_key(state), (i, j))][cause][arc["output"]], state) for state in arc["states"]
                            if (_key(state), (i, j)) in piece.results]
                    if not runs:
                        raise CharError(f"{piece.where(None, (i, j), cause, arc['output'])}: no side state was run")
                    slowest = pick(runs)
                    row.append(piece.results[(_key(slowest), (i, j))][cause][arc["output"]])
                rows.append(row)
            entry[output_edge] = rows
        found.append(entry)
    capacitance = {}
    for piece in pieces:
        middle = (len(cell["slews"]) // 2, 0)
        runs = [value for (state, point), value in piece.results.items() if point == middle]
        capacitance[piece.pin] = tuple(sum(run[f"cap_{edge}"] for run in runs) / len(runs) for edge in ("rise", "fall"))
    return found, capacitance


# Liberty

def write_liberty(path, corner, cells, generator):
    vdd = corner["vdd"]
    lines = [f"/* Written by {generator}; do not edit. */",
             f"library (\"fmx12t__{corner['name']}\") {{",
             "  technology (\"cmos\");", "  delay_model : \"table_lookup\";", "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";", "  leakage_power_unit : \"1nW\";",
             "  pulling_resistance_unit : \"1kohm\";", "  capacitive_load_unit (1, \"pf\");",
             "  nom_process : 1;", f"  nom_voltage : {vdd:g};", f"  nom_temperature : {corner['temp']:g};",
             f"  operating_conditions (\"{corner['name']}\") {{",
             "    process : 1;", f"    voltage : {vdd:g};", f"    temperature : {corner['temp']:g};", "  }",
             f"  default_operating_conditions : \"{corner['name']}\";"]
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        lines += [f"  {kind}_rise : {MIDDLE * 100:g};", f"  {kind}_fall : {MIDDLE * 100:g};"]
    for edge in ("rise", "fall"):
        lines += [f"  slew_lower_threshold_pct_{edge} : {LOW * 100:g};", f"  slew_upper_threshold_pct_{edge} : {HIGH * 100:g};"]
    lines += ["  slew_derate_from_library : 1;", f"  default_max_transition : {SLEWS[-1]:g};",
              "  default_cell_leakage_power : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;"]
    lines += [f"  voltage_map (\"{name}\", {vdd if level == 'vdd' else 0:g});" for name, level in SUPPLIES.items()]
    lines += ["  lu_table_template (\"delay_5x5\") {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({liberty.row(range(1, 6))});", f"    index_2 ({liberty.row(range(1, 6))});", "  }",
              "  power_lut_template (\"energy_5x5\") {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({liberty.row(range(1, 6))});", f"    index_2 ({liberty.row(range(1, 6))});", "  }"]
    for cell in cells:
        lines += _cell_lines(cell)
    lines += ["}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def _cell_lines(cell):
    leak = cell["leakage"]
    lines = [f"  cell (\"{cell['name']}\") {{", f"    area : {cell['area']:g};",
             f"    cell_leakage_power : {liberty.number(sum(leak.values()) / len(leak))};"]
    for when, value in leak.items():
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {liberty.number(value)};", "    }"]
    for name, (kind, bias) in {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
                               "VPB": ("nwell", None), "VNB": ("pwell", None)}.items():
        lines += [f"    pg_pin (\"{name}\") {{", f"      pg_type : {kind};", f"      voltage_name : \"{name}\";"]
        lines += [f"      related_bias_pin : \"{bias}\";"] if bias else ["      physical_connection : device_layer;"]
        lines.append("    }")
    for pin in cell["inputs"]:
        rise, fall = cell["capacitance"][pin]
        lines += [f"    pin (\"{pin}\") {{", "      direction : input;",
                  f"      capacitance : {liberty.number((rise + fall) / 2)};",
                  f"      rise_capacitance : {liberty.number(rise)};", f"      fall_capacitance : {liberty.number(fall)};",
                  f"      max_transition : {SLEWS[-1]:g};",
                  "      related_power_pin : \"VPWR\";", "      related_ground_pin : \"VGND\";", "    }"]
    slews, loads = cell["slews"], cell["loads"]
    for output, text in cell["outputs"].items():
        lines += [f"    pin (\"{output}\") {{", "      direction : output;", f"      function : \"{text}\";",
                  f"      max_capacitance : {loads[-1]:g};",
                  "      related_power_pin : \"VPWR\";", "      related_ground_pin : \"VGND\";"]
        for arc in (arc for arc in cell["tables"] if arc["output"] == output):
            head = [f"        related_pin : \"{arc['pin']}\";"]
            if arc["when"]:
                head.append(f"        when : \"{arc['when']}\";")
            lines += ["      timing () {", *head, f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                grid = arc[edge]
                lines += liberty.table(f"cell_{edge}", "delay_5x5", slews, loads, [[entry[0] for entry in row] for row in grid], 8)
                lines += liberty.table(f"{edge}_transition", "delay_5x5", slews, loads, [[entry[1] for entry in row] for row in grid], 8)
            lines += ["      }", "      internal_power () {", *head]
            for edge in ("rise", "fall"):
                lines += liberty.table(f"{edge}_power", "energy_5x5", slews, loads, [[entry[2] for entry in row] for row in arc[edge]], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# Driver

def characterise(names, corner_names, jobs, netlists=BUILD / "extracted", out=BUILD / "lib", work=BUILD / "char",
                 generator="python3 -m fulcrum.characterise", log=print):
    all_corners = models.corners()
    unknown = [name for name in corner_names if name not in all_corners]
    if unknown:
        raise CharError(f"no corner {', '.join(unknown)} in the specification")
    cells = [description(name) for name in names]
    texts = {}
    for cell in cells:
        path = Path(netlists) / f"{cell['name']}.spice"
        try:
            texts[cell["name"]] = path.read_text()
        except FileNotFoundError:
            raise CharError(f"{cell['name']}: no extracted netlist at {path} (make extract)") from None
        have = set(ports(texts[cell["name"]], cell["name"]))
        want = set(cell["inputs"]) | set(cell["outputs"]) | set(SUPPLIES)
        if have != want:
            raise CharError(f"{cell['name']}: the netlist's ports {sorted(have)} are not the description's {sorted(want)}")
        cell["area"] = area(cell["name"])
    kinds = sorted({device for text in texts.values() for device in models.devices(text)})
    if not kinds:
        raise CharError("the netlists instantiate no kit device")
    with tempfile.TemporaryDirectory(prefix="fmx12t-models-") as scratch:
        model_files = {name: models.light_include(all_corners[name]["process"], kinds, scratch) for name in corner_names}
        pieces, leaks = [], []
        for name in corner_names:
            corner = all_corners[name]
            for cell in cells:
                netlist = Path(netlists) / f"{cell['name']}.spice"
                base = Path(work) / cell["name"] / name
                pieces += [Piece(cell, corner, pin, netlist, base / pin) for pin in cell["inputs"]]
                leaks.append((cell, corner, netlist, base / "leakage"))
        pieces.sort(key=lambda piece: -piece.cost)
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(piece.run, model_files[piece.corner["name"]]): piece for piece in pieces}
            leak_futures = {pool.submit(leakage, cell, corner, netlist, folder, model_files[corner["name"]]): (cell, corner)
                            for cell, corner, netlist, folder in leaks}
            done = 0
            for future in as_completed(futures):
                try:
                    piece = future.result()
                except CharError:
                    pool.shutdown(cancel_futures=True)
                    raise
                done += 1
                log(f"char: {piece.where()}: {piece.transients} transients ({done} of {len(pieces)}, "
                    f"{time.monotonic() - started:.1f} s)")
            leak_values = {(cell["name"], corner["name"]): future.result() for future, (cell, corner) in leak_futures.items()}
    written = []
    for name in corner_names:
        corner = all_corners[name]
        finished = []
        for cell in cells:
            mine = [piece for piece in pieces if piece.cell is cell and piece.corner is corner]
            arcs, capacitance = tables(cell, mine)
            finished.append({**cell, "tables": arcs, "capacitance": capacitance,
                             "leakage": leak_values[(cell["name"], name)]})
        path = Path(out) / f"fmx12t__{name}.lib"
        write_liberty(path, corner, finished, generator)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell with a cell.toml)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        names = args.cells or described()
        corner_names = args.corner or list(models.corners())
        for path in characterise(names, corner_names, max(1, args.jobs)):
            print(f"char: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (CharError, models.ModelError, liberty.LibertyError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
