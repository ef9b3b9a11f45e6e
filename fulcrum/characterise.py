"""Liberty for fmx12t cells from ngspice runs on the netlists that `signoff extract` writes.

Each input of each cell is one piece of work at each corner. A piece runs one transient for every side state
and grid point, in which the input rises and then falls, and measures every output edge that follows. The table
entry of an arc at a grid point is the slowest of the side states that sensitise it there.
"""

import argparse
import math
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

# A three-state output is held through a switch of this resistance, and its driver counts as off once its current
# into a mid-rail output falls to this share of the current before the disabling edge.
PULL_OHMS = 1.0
CUTOFF = 0.1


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
    if not (isinstance(inputs, list) and all(isinstance(pin, str) for pin in inputs)):
        raise CharError(f"{path}: {cell} needs a list of inputs")
    if not (isinstance(outputs, dict) and outputs and all(isinstance(text, str) for text in outputs.values())):
        raise CharError(f"{path}: {cell} needs outputs with their functions")
    # only a tie cell has no input, and then every output is a constant
    if not inputs and not all(text.strip() in ("0", "1") for text in outputs.values()):
        raise CharError(f"{path}: {cell} has no input, so each output must be 0 or 1")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CharError(f"{path}: {cell} needs a whole drive of 1 or more")
    settle = data.get("settle_ns", 1.0)
    if isinstance(settle, bool) or not isinstance(settle, (int, float)) or not settle > 0:
        raise CharError(f"{path}: {cell} has settle_ns = {settle!r}, not a time above zero")
    legal, complement, skew = data.get("legal"), data.get("complement", {}), data.get("skew")
    three_state = data.get("three_state", {})
    if not (isinstance(three_state, dict) and all(isinstance(text, str) for text in three_state.values())):
        raise CharError(f"{path}: {cell} has three_state = {three_state!r}, not a table of output = condition")
    if legal is not None and not (isinstance(legal, str) and legal.strip()):
        raise CharError(f"{path}: {cell} has legal = {legal!r}, not a condition")
    if not (isinstance(complement, dict) and all(isinstance(pin, str) for pin in (*complement, *complement.values()))):
        raise CharError(f"{path}: {cell} has complement = {complement!r}, not a table of follower = leader")
    try:
        arcs = logic.arcs(inputs, outputs, complement, legal, three_state)
        allowed = logic.Function(legal) if legal else None
    except logic.FunctionError as error:
        raise CharError(f"{path}: {cell}: {error}") from None
    for follower, leader in complement.items():
        if allowed is None or any(allowed(state) and state[follower] == state[leader] for state in logic.states(inputs)):
            raise CharError(f"{path}: {cell}: legal must hold only while {follower} and {leader} differ")
    if skew is not None:
        keys = {"cell", "true", "complement"}
        if len(complement) != 1 or not isinstance(skew, dict) or set(skew) != keys or not all(isinstance(value, str) for value in skew.values()):
            raise CharError(f"{path}: {cell}: skew needs one complement pair and the keys {', '.join(sorted(keys))}")
    return {"name": cell, "inputs": inputs, "outputs": outputs, "drive": drive, "arcs": arcs, "settle_ns": float(settle),
            "legal": legal, "complement": dict(complement), "skew": skew, "three_state": dict(three_state),
            "slews": SLEWS, "loads": tuple(load * drive for load in LOADS)}


def movers(cell):
    """The inputs that a piece moves: every input but the followers of complement pairs."""
    return [pin for pin in cell["inputs"] if pin not in cell.get("complement", {})]


def follower_of(cell, pin):
    return next((follower for follower, leader in cell.get("complement", {}).items() if leader == pin), None)


def leader_of(cell, pin):
    return cell.get("complement", {}).get(pin, pin)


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

def timing(slew, load, drive, settle=1.0, lead=0.0):
    """Edge start, stop time and largest step for the transient of one edge, all in seconds.

    settle is the cell's own delay allowance in ns, beyond the input ramp and the load's share. lead is the
    largest time in seconds by which a follower's edge can come before or after the moving pin's.
    """
    ramp = slew / (HIGH - LOW) * 1e-9
    # The largest step is a fifth of a rough output slew (20 ps and 5 ns/pF), so that the output's 20% and 80%
    # crossings are sampled finely. With a step set by the input ramp alone, fast output edges behind slow
    # inputs read up to 20% slow.
    output = 20e-12 + 5e-9 * load / drive
    window = ramp + settle * 1e-9 + 6 * output + 2 * lead
    start = 0.1e-9 + lead
    found = {"ramp": ramp, "start": start, "stop": start + window, "step": max(0.5e-12, min(output / 5, 20e-12))}
    return {key: round(value, 15) for key, value in found.items()}


def pwl(edges, vdd, edge, shift=0.0, complement=False):
    """One ramp of the moving pin from its DC level, or with complement=True its follower's, shifted in time."""
    at, ramp = edges["start"] + shift, edges["ramp"]
    low, high = (0, vdd) if (edge == "rise") != complement else (vdd, 0)
    return " ".join(f"{value:.10g}" for value in (0, low, at, low, at + ramp, high))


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

    def __init__(self, cell, corner, pin, netlist, folder, skew=None):
        self.cell, self.corner, self.pin = cell, corner, pin
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.follower = follower_of(cell, pin)
        if pin in cell.get("complement", {}):
            raise CharError(f"{cell['name']}: {pin} follows {leader_of(cell, pin)} and is not moved on its own")
        # skew in seconds of the follower's edge after the pin's, for the pin's rise and fall
        self.skew = dict(skew or {"rise": 0.0, "fall": 0.0}) if self.follower else None
        self.lead = max(abs(value) for value in self.skew.values()) if self.skew else 0.0
        self.arcs = [arc for arc in cell["arcs"] if arc["pin"] == pin]
        self.side = [other for other in cell["inputs"] if other not in (pin, self.follower)]
        self.results = {}
        self.transients = 0
        self.picks = []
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
        if self.follower:
            text += f" with {self.follower} as its complement"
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
        self.picks = []
        for arc in self.arcs:
            if len(arc["states"]) <= ALL_POINTS_STATES:
                continue
            for point in samples(self.cell):
                for edge in ("rise", "fall"):
                    runs = [(self.results[(_key(state), point)][edge][arc["output"]], state) for state in arc["states"]
                            if (_key(state), point) in self.results]
                    if runs:
                        slowest = pick(runs)
                        self.picks.append((arc, point, edge, slowest))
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
                self.results[(_key(state), point)] = self._measure(folder, number, state, point, vdd)
            except waves.WaveError as error:
                raise CharError(f"{self.where(state, point)}: {error}") from None
        self.transients += 2 * len(runs)

    def _deck(self, runs, model_file):
        cell, vdd = self.cell, self.corner["vdd"]
        outputs = list(cell["outputs"])
        lines = bench(cell, self.corner, self.netlist, model_file, self.where())
        first = timing(SLEWS[0], LOADS[0], 1)
        lines.append(f"Vmove {self.pin.lower()} 0 pwl({pwl(first, vdd, 'rise')})")
        if self.follower:
            lines.append(f"Vfollow {self.follower.lower()} 0 pwl({pwl(first, vdd, 'rise', complement=True)})")
        lines += [f"Vside_{name.lower()} {name.lower()} 0 0" for name in self.side]
        lines += [f"Cload_{name.lower()} {name.lower()} 0 1f" for name in outputs]
        floating = list(cell.get("three_state", {}))
        if floating:
            lines.append(f".model fulcrum_pull sw vt=0.5 vh=0.1 ron={PULL_OHMS:g} roff=1e12")
        for name in (name.lower() for name in floating):
            lines += [f"Vpull_{name} pull_{name} 0 0", f"Vgrip_{name} grip_{name} 0 pwl(0 0 1 0)",
                      f"Spull_{name} {name} pull_{name} grip_{name} 0 fulcrum_pull"]
        # ngspice's default charge tolerance of 10 fC ignores the error on femtofarad nodes
        lines += [".option chgtol=1e-16 trtol=0.3", ".control", "set wr_singlescale", "set wr_vecnames"]
        vectors = " ".join([f"v({self.pin.lower()})"] + [f"v({name.lower()})" for name in outputs]
                           + ["i(vsupply_vpwr)", "i(vsupply_vpb)", "i(vmove)"] + (["i(vfollow)"] if self.follower else [])
                           + [f"i(vpull_{name.lower()})" for name in floating])
        for number, (state, (i, j)) in enumerate(runs):
            edges = timing(cell["slews"][i], cell["loads"][j], cell["drive"], cell["settle_ns"], self.lead)
            lines.append(f"echo \"fulcrum run {number}\"")
            lines += [f"alter vside_{name.lower()} dc={vdd if state[name] else 0:g}" for name in self.side]
            lines += [f"alter cload_{name.lower()} capacitance={cell['loads'][j] * 1e-12:.6g}" for name in outputs]
            # Each edge starts from the DC state before it, because a node that floats between edges (the inner
            # node of an AOI22 stack) keeps a level from the previous edge that speeds the next one up.
            for edge in ("rise", "fall"):
                lines.append(f"alter @vmove[pwl] = [ {pwl(edges, vdd, edge)} ]")
                if self.follower:
                    lines.append(f"alter @vfollow[pwl] = [ {pwl(edges, vdd, edge, self.skew[edge], complement=True)} ]")
                for name in floating:
                    level, grip = self._pull(name, state, edge, edges, vdd)
                    lines += [f"alter vpull_{name.lower()} dc={level:g}", f"alter @vgrip_{name.lower()}[pwl] = [ {grip} ]"]
                lines.append(f"tran {edges['step']:.10g} {edges['stop']:.10g} 0 {edges['step']:.10g}")
                lines.append(f"wrdata run{number}_{edge}.txt {vectors}")
        lines += ["echo \"fulcrum done\"", ".endc", ".end", ""]
        return "\n".join(lines)

    def _states(self, state, edge):
        """The input states before and after the moving pin's edge."""
        before = {**state, self.pin: edge == "fall"}
        after = {**state, self.pin: edge == "rise"}
        if self.follower:
            before[self.follower], after[self.follower] = not before[self.pin], not after[self.pin]
        return before, after

    def _pull(self, output, state, edge, edges, vdd):
        """The level and the switch drive of a three-state output's pull for one edge.

        An output that the edge enables is held at the rail it leaves until the edge starts. One that the edge
        disables is held at mid-rail through the whole run, so that the current of its driver shows when the
        driver lets go. The pull is open otherwise."""
        off = logic.Function(self.cell["three_state"][output])
        before, after = self._states(state, edge)
        if off(before) and not off(after):
            level = 0.0 if logic.Function(self.cell["outputs"][output])(after) else vdd
            release = edges["start"] - 1e-12
            return level, f"0 1 {release - 1e-12:.10g} 1 {release:.10g} 0"
        if off(after) and not off(before):
            return vdd / 2, "0 1 1 1"
        return 0.0, "0 0 1 0"

    def _measure(self, folder, number, state, point, vdd):
        """Delay, slew and internal energy of every output edge, the supply energy of each edge (pJ, less leakage,
        with the load's share) and the pins' charge, for the two transients of one side state and grid point.

        With a follower the delay runs from the later of the two rails, and each window opens at the earlier."""
        cell = self.cell
        edges = timing(cell["slews"][point[0]], cell["loads"][point[1]], cell["drive"], cell["settle_ns"], self.lead)
        skew = self.skew or {"rise": 0.0, "fall": 0.0}
        load = cell["loads"][point[1]] * 1e-12
        result = {}
        for edge in ("rise", "fall"):
            path = Path(folder) / f"run{number}_{edge}.txt"
            try:
                columns = read_data(path)
            except CharError as error:
                raise CharError(f"{self.where(state, point, edge)}: {error}") from None
            times = columns["time"]
            if times[-1] < edges["stop"] * (1 - 1e-6):
                raise CharError(f"{self.where(state, point, edge)}: the transient stopped at {times[-1]:.4g} s of "
                                f"{edges['stop']:.4g} s (no convergence)")
            stimulus = columns[f"v({self.pin.lower()})"]
            supply = [-(a + b) for a, b in zip(columns["i(vsupply_vpwr)"], columns["i(vsupply_vpb)"])]
            start, stop = edges["start"] + min(0.0, skew[edge]), min(edges["stop"], times[-1])
            before, after = self._states(state, edge)
            later = max(0.0, skew[edge])
            measured, rising = {}, []
            for output, text in cell["outputs"].items():
                wave = columns[f"v({output.lower()})"]
                function = logic.Function(text)
                off = logic.Function(cell["three_state"][output]) if output in cell.get("three_state", {}) else None
                off_before, off_after = (bool(off and off(levels)) for levels in (before, after))
                if off_after and not off_before:
                    found = waves.cutoff(times, stimulus, columns[f"i(vpull_{output.lower()})"], vdd, edge == "rise",
                                         start, stop, CUTOFF)
                    if found is None:
                        raise CharError(f"{self.where(state, point, edge, output)}: the driver of {output} still gives "
                                        f"{CUTOFF:.0%} of its current at the end of the window")
                    measured[output] = (found - later, 0.0)
                    continue
                if off_after:
                    continue
                start_level, end_level = function(before), function(after)
                checks = [(stop, end_level, "after")] if off_before else [(start, start_level, "before"), (stop, end_level, "after")]
                for at, level, what in checks:
                    value = waves.value_at(times, wave, at)
                    if abs(value - (vdd if level else 0.0)) > SETTLE * vdd:
                        raise CharError(f"{self.where(state, point, edge, output)}: {output} is at {value:.3f} V "
                                        f"{what} the edge, not within {SETTLE:.0%} of {'VDD' if level else 'ground'}")
                if start_level == end_level and not off_before:
                    continue
                found = waves.edge(times, stimulus, wave, vdd, edge == "rise", end_level, start, stop, LOW, HIGH, MIDDLE)
                if found is None:
                    raise CharError(f"{self.where(state, point, edge, output)}: no {'rising' if end_level else 'falling'} "
                                    f"edge of {output} to measure")
                measured[output] = (found[0] - later, found[1])
                if end_level:
                    rising.append(output)
            leakage = (waves.value_at(times, supply, start) + waves.value_at(times, supply, stop)) / 2
            energy = vdd * (waves.integral(times, supply, start, stop) - leakage * (stop - start))
            result[f"supply_{edge}"] = energy * 1e12
            energy -= len(rising) * load * vdd * vdd
            share = energy / len(measured) * 1e12 if measured else 0.0
            result[edge] = {output: (delay * 1e9, slew * 1e9, share) for output, (delay, slew) in measured.items()}
            moved = [-value for value in columns["i(vmove)"]]
            result[f"cap_{edge}"] = abs(waves.integral(times, moved, start, stop)) / vdd * 1e12
            if self.follower:
                # the follower falls while the pin rises
                followed = [-value for value in columns["i(vfollow)"]]
                result[f"follow_cap_{FLIP[edge]}"] = abs(waves.integral(times, followed, start, stop)) / vdd * 1e12
        return result


def skews(source, corner, netlist, folder, model_file, true, complement, point=None):
    """How far the complement output of a source cell lags its true output, in seconds, when the true output
    rises and when it falls: the widest of its input moves and side states at the middle of its grid, or at
    point = (slew in ns, load in pF).

    A pair of select rails driven by such a cell arrives with this skew, so a follower is moved that much
    after its leader."""
    for name in (true, complement):
        if name not in source["outputs"]:
            raise CharError(f"{source['name']} has no output {name} to drive a pair from")
    slew, load = point or (source["slews"][len(source["slews"]) // 2], source["loads"][len(source["loads"]) // 2])
    middle = dict(source, slews=(slew,), loads=(load,))
    found = {"rise": [], "fall": []}
    for pin in movers(middle):
        piece = Piece(middle, corner, pin, netlist, Path(folder) / pin).run(model_file)
        for (state, _), result in piece.results.items():
            for edge in ("rise", "fall"):
                delays = result[edge]
                if true in delays and complement in delays:
                    after = {**dict(state), pin: edge == "rise"}
                    direction = "rise" if logic.Function(source["outputs"][true])(after) else "fall"
                    found[direction].append((delays[complement][0] - delays[true][0]) * 1e-9)
    if not (found["rise"] and found["fall"]):
        raise CharError(f"{source['name']} {corner['name']}: no input move switches both {true} and {complement} each way")
    return {direction: widest(values) for direction, values in found.items()}


def widest(values):
    """The value of greatest magnitude; the first of equals."""
    if not values:
        raise CharError("no skew to pick from")
    return max(values, key=abs)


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
    allowed = logic.Function(cell["legal"]) if cell.get("legal") else None
    every = [state for state in logic.states(inputs) if allowed is None or allowed(state)]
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


def off_capacitance(cell, corner, netlist, folder, model_file, ramp=0.1e-9, settle=0.5e-9):
    """Rise and fall capacitance in pF of each three-state output while it floats: the charge that a source
    draws as it ramps the output from rail to rail, over the swing, averaged over every floating input state."""
    floating = cell.get("three_state", {})
    if not floating:
        return {}
    inputs, vdd = cell["inputs"], corner["vdd"]
    where = f"{cell['name']} {corner['name']} capacitance of {', '.join(floating)} off"
    lines = bench(cell, corner, netlist, model_file, where)
    lines += [f"Vin_{name.lower()} {name.lower()} 0 0" for name in inputs]
    up, down = 0.1e-9, 0.1e-9 + ramp + settle
    stop = down + ramp + settle
    drive = " ".join(f"{value:.10g}" for value in (0, 0, up, 0, up + ramp, vdd, down, vdd, down + ramp, 0))
    outputs = list(floating)
    lines += [f"Vdrive_{name.lower()} {name.lower()} 0 pwl({drive})" for name in outputs]
    lines += [".option chgtol=1e-16", ".control", "set wr_singlescale", "set wr_vecnames"]
    runs = []
    for output in outputs:
        off = logic.Function(floating[output])
        for state in (state for state in logic.states(inputs) if off(state)):
            number = len(runs)
            runs.append((output, state))
            lines.append(f"echo \"fulcrum run {number}\"")
            lines += [f"alter vin_{name.lower()} dc={vdd if state[name] else 0:g}" for name in inputs]
            lines += [f"tran {ramp / 50:.10g} {stop:.10g}", f"wrdata off{number}.txt i(vdrive_{output.lower()})"]
    lines += [".endc", ".end", ""]
    simulate(folder, "\n".join(lines), lambda number: f"{where}, {logic.condition(runs[number][1])}" if number is not None else where)
    found = {}
    for number, (output, state) in enumerate(runs):
        try:
            columns = read_data(Path(folder) / f"off{number}.txt")
            times, current = columns["time"], columns[f"i(vdrive_{output.lower()})"]
            rise = abs(waves.integral(times, current, up, down)) / vdd
            fall = abs(waves.integral(times, current, down, stop)) / vdd
        except (CharError, KeyError, waves.WaveError) as error:
            raise CharError(f"{where}, {logic.condition(state)}: {error}") from None
        found.setdefault(output, []).append((rise * 1e12, fall * 1e12))
    return {output: tuple(sum(run[k] for run in values) / len(values) for k in (0, 1)) for output, values in found.items()}


# Tables

FLIP = {"rise": "fall", "fall": "rise"}


def cause(arc, output_edge):
    """The edge of the arc's related pin that moves its output that way.

    An enable or disable arc has one moving edge for both output edges, which depend on the side state."""
    if arc["sense"] not in ("positive_unate", "negative_unate"):
        raise CharError(f"an arc from {arc['pin']} is {arc['sense']}, so no one input edge moves it")
    if arc.get("kind", "combinational") != "combinational":
        return "rise" if arc["sense"] == "positive_unate" else "fall"
    return output_edge if arc["sense"] == "positive_unate" else FLIP[output_edge]


def edge_states(arc, output_edge):
    """The side states that make the arc's output edge."""
    return arc["edge_states"][output_edge] if "edge_states" in arc else arc["states"]


def tables(cell, pieces):
    """Timing and energy tables of every arc: the slowest side state at each grid point."""
    by_pin = {piece.pin: piece for piece in pieces}
    found = []
    for arc in cell["arcs"]:
        # a follower's arcs come from its leader's runs, whose edges are the follower's own reversed
        leader = leader_of(cell, arc["pin"])
        piece = by_pin.get(leader)
        if piece is None:
            raise CharError(f"{cell['name']}: no results for input {arc['pin']}")
        entry = dict(arc)
        for output_edge in ("rise", "fall"):
            moved = cause(arc, output_edge)
            if leader != arc["pin"]:
                moved = FLIP[moved]
            rows = []
            for i in range(len(cell["slews"])):
                row = []
                for j in range(len(cell["loads"])):
                    runs = [(piece.results[(_key(state), (i, j))][moved][arc["output"]], state)
                            for state in edge_states(arc, output_edge) if (_key(state), (i, j)) in piece.results]
                    if not runs:
                        raise CharError(f"{piece.where(None, (i, j), moved, arc['output'])}: no side state was run")
                    slowest = pick(runs)
                    row.append(piece.results[(_key(slowest), (i, j))][moved][arc["output"]])
                rows.append(row)
            entry[output_edge] = rows
        found.append(entry)
    capacitance = {}
    for piece in pieces:
        middle = (len(cell["slews"]) // 2, 0)
        runs = [value for (state, point), value in piece.results.items() if point == middle]
        for pin, key in ((piece.pin, "cap"), (piece.follower, "follow_cap")):
            if pin:
                capacitance[pin] = tuple(sum(run[f"{key}_{edge}"] for run in runs) / len(runs) for edge in ("rise", "fall"))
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
    if cell["inputs"]:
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
        lines += [f"    pin (\"{output}\") {{", "      direction : output;", f"      function : \"{text}\";"]
        if output in cell.get("three_state", {}):
            rise, fall = cell["output_capacitance"][output]
            lines += [f"      three_state : \"{cell['three_state'][output]}\";",
                      f"      capacitance : {liberty.number((rise + fall) / 2)};",
                      f"      rise_capacitance : {liberty.number(rise)};", f"      fall_capacitance : {liberty.number(fall)};"]
        lines += [f"      max_capacitance : {loads[-1]:g};",
                  "      related_power_pin : \"VPWR\";", "      related_ground_pin : \"VGND\";"]
        for arc in (arc for arc in cell["tables"] if arc["output"] == output):
            head = [f"        related_pin : \"{arc['pin']}\";"]
            if arc["when"]:
                head.append(f"        when : \"{arc['when']}\";")
            kind = arc.get("kind", "combinational")
            lines += ["      timing () {", *head, f"        timing_sense : {arc['sense']};",
                      f"        timing_type : {kind};"]
            for edge in ("rise", "fall"):
                grid = arc[edge]
                lines += liberty.table(f"cell_{edge}", "delay_5x5", slews, loads, [[entry[0] for entry in row] for row in grid], 8)
                if kind == "three_state_disable":
                    # a floating output has no slew, so the transition is a scalar zero as in the kit's libraries
                    lines += [f"        {edge}_transition (\"scalar\") {{", "          values (\"0\");", "        }"]
                else:
                    lines += liberty.table(f"{edge}_transition", "delay_5x5", slews, loads, [[entry[1] for entry in row] for row in grid], 8)
            lines.append("      }")
            if kind == "three_state_disable":
                continue
            lines += ["      internal_power () {", *head]
            for edge in ("rise", "fall"):
                lines += liberty.table(f"{edge}_power", "energy_5x5", slews, loads, [[entry[2] for entry in row] for row in arc[edge]], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# Driver

def characterise(names, corner_names, jobs, netlists=BUILD / "extracted", out=BUILD / "lib", work=BUILD / "char",
                 generator="python3 -m fulcrum.characterise", log=print, point=None):
    """Writes the Liberty of every corner and returns the paths. With point = (slew in ns, load in pF), each
    cell is run at that one point instead, and the arcs of each cell and corner are returned."""
    if point is not None and not (len(point) == 2 and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                          and math.isfinite(value) and value > 0 for value in point)):
        raise CharError(f"a point needs a slew and a load above zero, not {point!r}")
    all_corners = models.corners()
    unknown = [name for name in corner_names if name not in all_corners]
    if unknown:
        raise CharError(f"no corner {', '.join(unknown)} in the specification")
    cells = [description(name) for name in names]
    sources = {cell["skew"]["cell"]: description(cell["skew"]["cell"]) for cell in cells if cell["skew"]}
    texts = {}
    for cell in [*cells, *sources.values()]:
        path = Path(netlists) / f"{cell['name']}.spice"
        try:
            texts[cell["name"]] = path.read_text()
        except FileNotFoundError:
            raise CharError(f"{cell['name']}: no extracted netlist at {path} (make extract)") from None
        have = set(ports(texts[cell["name"]], cell["name"]))
        want = set(cell["inputs"]) | set(cell["outputs"]) | set(SUPPLIES)
        if have != want:
            raise CharError(f"{cell['name']}: the netlist's ports {sorted(have)} are not the description's {sorted(want)}")
    for cell in cells:
        cell["area"] = area(cell["name"])
        if point:
            cell["slews"], cell["loads"] = (float(point[0]),), (float(point[1]),)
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
                skew = None
                if cell["skew"]:
                    given = cell["skew"]
                    skew = skews(sources[given["cell"]], corner, Path(netlists) / f"{given['cell']}.spice", base / "skew",
                                 model_files[name], given["true"], given["complement"])
                    follower, leader = next(iter(cell["complement"].items()))
                    log(f"char: {cell['name']} {name}: {follower} lags {leader} by {skew['rise'] * 1e12:.1f} ps as {leader} "
                        f"rises and {skew['fall'] * 1e12:.1f} ps as it falls (from {given['cell']})")
                pieces += [Piece(cell, corner, pin, netlist, base / pin, skew) for pin in movers(cell)]
                if not point:
                    leaks.append((cell, corner, netlist, base / "leakage"))
        pieces.sort(key=lambda piece: -piece.cost)
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(piece.run, model_files[piece.corner["name"]]): piece for piece in pieces}
            leak_futures = {pool.submit(leakage, cell, corner, netlist, folder, model_files[corner["name"]]): (cell, corner)
                            for cell, corner, netlist, folder in leaks}
            off_futures = {pool.submit(off_capacitance, cell, corner, netlist, folder.parent / "off", model_files[corner["name"]]):
                           (cell, corner) for cell, corner, netlist, folder in leaks if cell.get("three_state")}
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
            off_values = {(cell["name"], corner["name"]): future.result() for future, (cell, corner) in off_futures.items()}
    if point:
        return {(cell["name"], name): tables(cell, [piece for piece in pieces if piece.cell is cell and piece.corner["name"] == name])[0]
                for name in corner_names for cell in cells}
    written = []
    for name in corner_names:
        corner = all_corners[name]
        finished = []
        for cell in cells:
            mine = [piece for piece in pieces if piece.cell is cell and piece.corner is corner]
            arcs, capacitance = tables(cell, mine)
            finished.append({**cell, "tables": arcs, "capacitance": capacitance,
                             "leakage": leak_values[(cell["name"], name)],
                             "output_capacitance": off_values.get((cell["name"], name), {})})
        path = Path(out) / f"fmx12t__{name}.lib"
        write_liberty(path, corner, finished, generator)
        written.append(path)
        for cell in cells:
            picks = [entry for piece in pieces if piece.cell is cell and piece.corner is corner for entry in piece.picks]
            if picks:
                report = Path(work) / cell["name"] / name / "side_states.txt"
                report.write_text("\n".join(side_state_report(cell, name, picks)) + "\n")
                log(f"char: wrote {report.relative_to(ROOT) if report.is_relative_to(ROOT) else report}")
    return written


def side_state_report(cell, corner, picks):
    """The slowest side state of each wide arc at each sampled point, the points as (slew ns, load pF)."""
    lines = [f"# Written by python3 -m fulcrum.characterise: {cell['name']} at {corner}, the slowest side state of each "
             f"arc with more than {ALL_POINTS_STATES} states at the corners and the centre of the grid"]
    for arc, (i, j), edge, state in picks:
        moved = f"{arc['pin']}->{arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")
        lines.append(f"{moved} | {arc['output']} {edge} | slew {cell['slews'][i]:g} load {cell['loads'][j]:g} | "
                     f"{logic.condition(state)}")
    return lines


def slowest(arcs):
    """The slowest output edge of a cell's arcs at a one-point grid: delay and slew in ns, and what moved.

    Disable arcs are left out, because their delay is a cut-off time and not an output edge."""
    found = []
    for arc in arcs:
        if arc.get("kind") == "three_state_disable":
            continue
        for output_edge in ("rise", "fall"):
            delay, slew, _ = arc[output_edge][0][0]
            found.append((delay, slew, f"{arc['pin']} {cause(arc, output_edge)} to {arc['output']} {output_edge}"
                          + (f" when {arc['when']}" if arc["when"] else "")))
    if not found:
        raise CharError("no arc to pick from")
    return max(found, key=lambda entry: entry[0])


def point_report(found, point, areas):
    lines = [f"worst arc of each cell at {point[0]:g} ns input slew (20% to 80%) and {point[1]:g} pF load",
             f"{'cell':<20} {'corner':<14} {'area um2':>9} {'delay ns':>9} {'slew ns':>8}  arc"]
    for (name, corner), arcs in found.items():
        delay, slew, arc = slowest(arcs)
        lines.append(f"{name:<20} {corner:<14} {areas[name]:>9.3f} {delay:>9.4f} {slew:>8.4f}  {arc}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell with a cell.toml)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("--point", nargs=2, type=float, metavar=("SLEW_NS", "LOAD_PF"),
                        help="run each cell at this one point and print its slowest arc, writing no Liberty")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        names = args.cells or described()
        corner_names = args.corner or list(models.corners())
        if args.point:
            found = characterise(names, corner_names, max(1, args.jobs), work=BUILD / "point", point=tuple(args.point),
                                 log=lambda text: None)
            print("\n".join(point_report(found, args.point, {name: area(name) for name in names})))
            return 0
        for path in characterise(names, corner_names, max(1, args.jobs)):
            print(f"char: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (CharError, models.ModelError, liberty.LibertyError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
