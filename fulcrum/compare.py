"""Each fmx12t cell beside its nearest sky130_fd_sc_hd cell, measured with the same deck on extracted netlists."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise as char
from . import function as logic
from . import datasheet, kitextract, liberty, models
from .rules import ROOT

BUILD = ROOT / "build"
HD, HS = "sky130_fd_sc_hd", "sky130_fd_sc_hs"

# input slew in ns (20% to 80% of a straight ramp) and the load on every output in pF
SLEW, LOAD = 0.05, 0.005

# current in A drawn out of a tie cell's HI and pushed into its LO
HOLD = 10e-6

# pins, functions and drives of the kit partners, the same in hd and hs; the drive sets the time step
KIT = {
    "mux2_1": {"inputs": ["A0", "A1", "S"], "outputs": {"X": "(A0&!S) | (A1&S)"}},
    "mux2i_1": {"inputs": ["A0", "A1", "S"], "outputs": {"Y": "!((A0&!S) | (A1&S))"}},
    "xor2_1": {"inputs": ["A", "B"], "outputs": {"X": "A^B"}},
    "xnor2_1": {"inputs": ["A", "B"], "outputs": {"Y": "!(A^B)"}},
    "fa_1": {"inputs": ["A", "B", "CIN"], "outputs": {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "A^B^CIN"}},
    "fa_2": {"drive": 2, "inputs": ["A", "B", "CIN"], "outputs": {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "A^B^CIN"}},
    "ha_1": {"inputs": ["A", "B"], "outputs": {"COUT": "A&B", "SUM": "A^B"}},
    "ha_2": {"drive": 2, "inputs": ["A", "B"], "outputs": {"COUT": "A&B", "SUM": "A^B"}},
    "ebufn_1": {"inputs": ["A", "TE_B"], "outputs": {"Z": "A"}, "three_state": {"Z": "TE_B"}},
    "ebufn_2": {"drive": 2, "inputs": ["A", "TE_B"], "outputs": {"Z": "A"}, "three_state": {"Z": "TE_B"}},
    "inv_1": {"inputs": ["A"], "outputs": {"Y": "!A"}},
    "inv_4": {"drive": 4, "inputs": ["A"], "outputs": {"Y": "!A"}},
    "buf_1": {"inputs": ["A"], "outputs": {"X": "A"}},
    "buf_4": {"drive": 4, "inputs": ["A"], "outputs": {"X": "A"}},
    "and2_1": {"inputs": ["A", "B"], "outputs": {"X": "A&B"}},
    "and2_2": {"drive": 2, "inputs": ["A", "B"], "outputs": {"X": "A&B"}},
    "conb_1": {"inputs": [], "outputs": {"HI": "1", "LO": "0"}},
}

# Partners wired from kit cells, in a netlist of our own under build/. Each member is a kit cell and the
# composite's net on each of its pins; a net that is no pin of the composite stays inside it.
# fa_1_series is the conventional 4:2 compressor of Energy Efficient Implementation of Modified 4:2 Compressor
# in High Speed Multipliers, Section III (Fig. 2). Its sum runs through both adders and takes about 2 ns at ss,
# so the window after each edge is 3 ns.
COMPOSITES = {
    "fa_1_series": {
        "inputs": ["CIN", "X1", "X2", "X3", "X4"],
        "outputs": {"SUM": "X1^X2^X3^X4^CIN", "CARRY": "((X1^X2^X3)&X4) | ((X1^X2^X3)&CIN) | (X4&CIN)",
                    "COUT": "(X1&X2) | (X1&X3) | (X2&X3)"},
        "settle_ns": 3.0,
        "members": [("fa_1", {"A": "X1", "B": "X2", "CIN": "X3", "SUM": "S1", "COUT": "COUT"}),
                    ("fa_1", {"A": "S1", "B": "X4", "CIN": "CIN", "SUM": "SUM", "COUT": "CARRY"})],
    },
}

# The partner judges the ratios. A kit cell under "beside" is measured for one output only, for information.
# A select pair driven by a cell's two outputs moves with that cell's skew: (cell, true output, complement).
# "outputs" and "partner_outputs" limit the delay of the cell and of its partner to those outputs. "bench" names
# the signoff bench that prints the pair's ratios, and the support cells have none.
PAIRS = {
    "fmx12t__muxtg2_1": {"bench": "kit_muxtg2", "partner": "mux2_1"},
    "fmx12t__muxi2t_1": {"bench": "kit_muxi2t", "partner": "mux2i_1"},
    "fmx12t__xnx2_1": {"bench": "kit_xnx2", "partner": "xor2_1", "beside": {"X_N": "xnor2_1"}},
    "fmx12t__muxs2_1": {"bench": "kit_muxs2", "partner": "mux2_1", "skew": ("fmx12t__xnx2_1", "X", "X_N")},
    "fmx12t__cmp42_1": {"bench": "kit_cmp42", "partner": "fa_1_series", "outputs": ("SUM", "CARRY"),
                        "partner_outputs": ("SUM",)},
    "fmx12t__inv_1": {"partner": "inv_1"},
    "fmx12t__inv_4": {"partner": "inv_4"},
    "fmx12t__buf_1": {"partner": "buf_1"},
    "fmx12t__buf_4": {"partner": "buf_4"},
    "fmx12t__and2_1": {"partner": "and2_1"},
    "fmx12t__and2_2": {"partner": "and2_2"},
    "fmx12t__tie_1": {"partner": "conb_1"},
    "fmx12t__ebufn_1": {"bench": "kit_ebufn", "partner": "ebufn_1"},
    "fmx12t__ebufn_2": {"partner": "ebufn_2"},
    "fmx12t__fa_1": {"bench": "kit_fa", "partner": "fa_1"},
    "fmx12t__fa_2": {"partner": "fa_2"},
    "fmx12t__ha_1": {"partner": "ha_1"},
    "fmx12t__ha_2": {"partner": "ha_2"},
}


class CompareError(Exception):
    pass


# Cells and their files

def kit_cell(library, short):
    """The description of a kit cell or of a composite, as the characteriser takes it."""
    if short in COMPOSITES:
        given = {key: value for key, value in COMPOSITES[short].items() if key != "members"}
    elif short in KIT:
        given = KIT[short]
    else:
        raise CompareError(f"{library}__{short}: no kit partner of that name "
                           f"(known: {', '.join(sorted([*KIT, *COMPOSITES]))})")
    return char.make_description(f"{library}__{short}", {"drive": 1, **given}, "fulcrum/compare.py")


def kit_netlist(library, short, netlists=BUILD / "extracted"):
    folder = Path(netlists) if library == HD else Path(netlists) / "hs"
    return folder / f"{library}__{short}.spice"


def composite_netlist(library, short, netlists, folder):
    """Writes folder/NAME.spice: the composite's subcircuit and a copy of each member's extracted one."""
    if short not in COMPOSITES:
        raise CompareError(f"{library}__{short}: no composite of that name (known: {', '.join(sorted(COMPOSITES))})")
    cell = kit_cell(library, short)
    members = COMPOSITES[short]["members"]
    copies, orders = {}, {}
    for member, _ in members:
        if member not in copies:
            described = kit_cell(library, member)
            copies[member] = check_ports(described, kit_netlist(library, member, netlists))
            orders[member] = char.ports(copies[member], described["name"])
    ports = [*cell["inputs"], *sorted(char.SUPPLIES), *cell["outputs"]]
    lines = [f"* {cell['name']}: {' and '.join(f'{library}__{member}' for member, _ in members)}, wired by fulcrum.compare",
             f".subckt {cell['name']} {' '.join(ports)}"]
    for number, (member, wiring) in enumerate(members):
        pins = [pin for pin in orders[member] if pin not in char.SUPPLIES]
        if set(wiring) != set(pins):
            raise CompareError(f"{cell['name']}: member {number} wires {sorted(wiring)}, not the pins {sorted(pins)} "
                               f"of {library}__{member}")
        nets = [wiring.get(pin, pin) for pin in orders[member]]
        lines.append(f"X{number} {' '.join(nets)} {library}__{member}")
    lines += [".ends", ""]
    for text in copies.values():
        lines += [text.rstrip("\n"), ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell['name']}.spice"
    path.write_text("\n".join(lines))
    return path


def partner_netlist(library, short, netlists, folder):
    if short in COMPOSITES:
        return composite_netlist(library, short, netlists, folder)
    return kit_netlist(library, short, netlists)


def kit_lef(library):
    if library == HD:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CompareError("PDK_ROOT is not set")
        return Path(root) / "sky130A" / "libs.ref" / HD / "lef" / f"{HD}.lef"
    try:
        return kitextract.platform() / "lef" / f"{HS}_merged.lef"
    except kitextract.ExtractError as error:
        raise CompareError(str(error)) from None


def lef_area(path, cell):
    """Width times height in um2 of a MACRO in a LEF file that may hold many."""
    try:
        found = datasheet.read_lef(path, cell)
    except datasheet.DatasheetError as error:
        raise CompareError(f"{cell}: {error}") from None
    return round(found["width"] * found["height"], 6)


def kit_area(library, short):
    if short in COMPOSITES:
        return round(sum(kit_area(library, member) for member, _ in COMPOSITES[short]["members"]), 6)
    return lef_area(kit_lef(library), f"{library}__{short}")


def check_ports(cell, netlist):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CompareError(f"{cell['name']}: no extracted netlist at {netlist}") from None
    try:
        have = set(char.ports(text, cell["name"]))
    except char.CharError as error:
        raise CompareError(f"{netlist}: {error}") from None
    want = set(cell["inputs"]) | set(cell["outputs"]) | set(char.SUPPLIES)
    if have != want:
        raise CompareError(f"{netlist}: the ports {sorted(have)} are not {cell['name']}'s pins {sorted(want)}")
    return text


# Measurement

def measure(cell, corner, netlist, folder, model_file, point=(SLEW, LOAD), skew=None, jobs=1, outputs=None):
    """Delay, slew and energy of every arc over every sensitising side state, leakage of every input state and
    the capacitance of every input, at one input slew (ns) and load (pF).

    outputs limits the delay and slew to the arcs of those outputs. With skew, a follower moves that many seconds
    after its leader."""
    check_ports(cell, netlist)
    one = dict(cell, slews=(float(point[0]),), loads=(float(point[1]),))
    pieces = [char.Piece(one, corner, pin, netlist, Path(folder) / pin, skew) for pin in char.movers(one)]
    try:
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            list(pool.map(lambda piece: piece.run(model_file), pieces))
        leak = char.leakage(one, corner, netlist, Path(folder) / "leakage", model_file)
    except char.CharError as error:
        raise CompareError(str(error)) from None
    return figures(one, pieces, leak, outputs)


def records(cell, pieces, outputs=None):
    """One record for each arc, output edge and side state, from the pieces' one-point runs.

    A disable arc gives none, because its time is the driver's cut-off and not an output edge."""
    by_pin = {piece.pin: piece for piece in pieces}
    found = []
    for arc in cell["arcs"]:
        if (outputs and arc["output"] not in outputs) or arc.get("kind") == "three_state_disable":
            continue
        leader = char.leader_of(cell, arc["pin"])
        piece = by_pin.get(leader)
        if piece is None:
            raise CompareError(f"{cell['name']}: no runs for {arc['pin']}")
        for output_edge in ("rise", "fall"):
            edge = char.cause(arc, output_edge)
            moved = edge if leader == arc["pin"] else char.FLIP[edge]
            for state in char.edge_states(arc, output_edge):
                result = piece.results.get((char._key(state), (0, 0)))
                if result is None or arc["output"] not in result[moved]:
                    raise CompareError(f"{piece.where(state, (0, 0), moved, arc['output'])}: no edge of "
                                       f"{arc['output']} was measured")
                delay, slew, _ = result[moved][arc["output"]]
                found.append({"delay": delay, "slew": slew, "energy": result[f"supply_{moved}"],
                              "arc": f"{arc['pin']} {edge} to {arc['output']} {output_edge}"
                                     + (" (enable)" if arc.get("kind") == "three_state_enable" else ""),
                              "state": logic.condition(state) if state else "", "output": arc["output"]})
    if not found:
        raise CompareError(f"{cell['name']}: no arc to measure")
    return found


def worst(items, key):
    """The item with the greatest value under key; the first of equals."""
    if not items:
        raise CompareError(f"no {key} to pick from")
    return max(items, key=lambda item: item[key])


def figures(cell, pieces, leak, outputs=None):
    """Worst delay and slew over the arcs of outputs (all when None), and energy over every arc of the cell."""
    every = records(cell, pieces)
    found = records(cell, pieces, outputs) if outputs else every
    if not leak:
        raise CompareError(f"{cell['name']}: no leakage state")
    capacitance = {}
    for piece in pieces:
        runs = list(piece.results.values())
        for pin, key in ((piece.pin, "cap"), (piece.follower, "follow_cap")):
            if pin:
                capacitance[pin] = sum(run[f"{key}_rise"] + run[f"{key}_fall"] for run in runs) / (2 * len(runs))
    states = [{"leakage": value, "state": state} for state, value in leak.items()]
    return {"cell": cell["name"], "records": every, "delay": worst(found, "delay"), "slew": worst(found, "slew"),
            "energy": worst(every, "energy"), "energy_mean": sum(item["energy"] for item in every) / len(every),
            "leakage": worst(states, "leakage"), "leakage_mean": sum(leak.values()) / len(leak), "leakage_states": dict(leak),
            "capacitance": {pin: capacitance[pin] for pin in cell["inputs"]}}


def hold(cell, corner, netlist, folder, model_file, current=HOLD):
    """Hold resistance in ohms of each output of a tie cell: its DC droop from the rail under the current, over
    the current."""
    check_ports(cell, netlist)
    levels = {output: text.strip() for output, text in cell["outputs"].items()}
    if cell["inputs"] or not all(level in ("0", "1") for level in levels.values()):
        raise CompareError(f"{cell['name']}: only a cell whose every output is a constant has a hold resistance")
    where = f"{cell['name']} {corner['name']} hold"
    try:
        lines = char.bench(cell, corner, netlist, model_file, where)
    except char.CharError as error:
        raise CompareError(f"{netlist}: {error}") from None
    for output, level in levels.items():
        node = output.lower()
        lines.append(f"Ihold_{node} {node} 0 {current:g}" if level == "1" else f"Ihold_{node} 0 {node} {current:g}")
    lines += [".control", "op"]
    for output, level in levels.items():
        node = output.lower()
        # the droop is taken inside ngspice, because echo gives only six digits of the node voltage
        droop = f"v(vpwr) - v({node})" if level == "1" else f"v({node}) - v(vgnd)"
        lines += [f"let droop_{node} = {droop}", f"echo \"fulcrum hold {output} $&droop_{node}\""]
    lines += [".endc", ".end", ""]
    try:
        text = char.simulate(folder, "\n".join(lines), lambda number: where)
    except char.CharError as error:
        raise CompareError(str(error)) from None
    return resistances(droops(text, levels, f"{where}; see {Path(folder) / 'run.log'}"), corner["vdd"], current, where)


def droops(text, outputs, where):
    """The droop in V of each output from the lines that the hold deck echoes."""
    found = {}
    for output in outputs:
        lines = re.findall(rf"^fulcrum hold {re.escape(output)} (\S+)$", text, re.M)
        if len(lines) != 1:
            raise CompareError(f"{where}: {len(lines)} droops of {output} in the ngspice log, not one")
        try:
            found[output] = float(lines[0])
        except ValueError:
            raise CompareError(f"{where}: the droop of {output} is {lines[0]!r}, not a number") from None
        if not math.isfinite(found[output]):
            raise CompareError(f"{where}: the droop of {output} is {lines[0]}")
    return found


def resistances(found, vdd, current, where):
    """Ohms from droops. An output that moves past its rail or by half the supply has no hold to speak of."""
    ohms = {}
    for output, droop in found.items():
        if not 0 < droop < vdd / 2:
            raise CompareError(f"{where}: {output} moves {droop:.4g} V from its rail under {current * 1e6:g} uA, "
                               f"outside 0 to {vdd / 2:g} V, so it does not hold")
        ohms[output] = droop / current
    return ohms


def tie_figures(cell, corner, netlist, folder, model_file):
    """Leakage of the one state and hold resistance of each output of a tie cell."""
    ohms = hold(cell, corner, netlist, Path(folder) / "hold", model_file)
    try:
        leak = char.leakage(cell, corner, netlist, Path(folder) / "leakage", model_file)
    except char.CharError as error:
        raise CompareError(str(error)) from None
    if len(leak) != 1:
        raise CompareError(f"{cell['name']}: {len(leak)} leakage states, not the one of a tie cell")
    return {"cell": cell["name"], "leakage": next(iter(leak.values())), "hold": ohms}


def ratios(mine, theirs):
    return {"delay_ratio": mine["delay"]["delay"] / theirs["delay"]["delay"],
            "energy_ratio": mine["energy"]["energy"] / theirs["energy"]["energy"]}


# Pairs

def once(runs, key, run):
    """The kit figures under key, measured by run() the first time only."""
    if key not in runs:
        runs[key] = run()
    return runs[key]


def pair(name, corner, model_file, work, netlist=None, netlists=BUILD / "extracted", jobs=1, information=True,
         point=(SLEW, LOAD), kit_runs=None):
    """The fmx12t cell, its hd partner and, with information, the hs cells and the cells beside single outputs.
    A cell of drive 2 or more and its hd partner are also timed at the load times the drive.

    kit_runs keeps the kit cells' figures by name and corner, so that a partner shared by two cells runs once."""
    kit_runs = {} if kit_runs is None else kit_runs
    if name not in PAIRS:
        raise CompareError(f"{name}: no kit partner is set for it")
    given = PAIRS[name]
    mine = char.description(name)
    netlist = Path(netlist or Path(netlists) / f"{name}.spice")
    work = Path(work) / name / corner["name"]
    if not mine["inputs"]:
        return tie_pair(name, given, mine, corner, model_file, work, netlist, netlists, information, kit_runs)
    skew = None
    if "skew" in given:
        source, true, complement = given["skew"]
        try:
            skew = char.skews(char.description(source), corner, Path(netlists) / f"{source}.spice", work / "skew",
                              model_file, true, complement, point)
        except char.CharError as error:
            raise CompareError(str(error)) from None

    def kit_run(library, short, counted, at, folder):
        kit = kit_cell(library, short)
        kit_work = work / folder(kit["name"])
        return once(kit_runs, (kit["name"], corner["name"], tuple(at), counted), lambda: measure(
            kit, corner, partner_netlist(library, short, netlists, kit_work / "netlist"), kit_work, model_file, at, None,
            jobs, counted))

    found = {"corner": corner["name"], "skew": skew, "cells": [],
             "composite": given["partner"] if given["partner"] in COMPOSITES else None}
    mine_figures = measure(mine, corner, netlist, work / "fmx12t", model_file, point, skew, jobs, given.get("outputs"))
    area = lef_area(BUILD / "lef" / f"{name}.lef", name)
    found["cells"].append({**mine_figures, "library": "fmx12t", "role": "cell", "area": area})
    libraries = (HD, HS) if information else (HD,)
    for library in libraries:
        partners = [(given["partner"], None)]
        if information:
            partners += [(short, output) for output, short in given.get("beside", {}).items()]
        for short, output in partners:
            counted = given.get("partner_outputs") if output is None else None
            figures_found = kit_run(library, short, counted, point, lambda kit: kit)
            role = "partner" if output is None and library == HD else "information"
            found["cells"].append({**figures_found, "library": library, "role": role, "beside": output,
                                   "area": kit_area(library, short)})
    partner = next(cell for cell in found["cells"] if cell["role"] == "partner")
    found["ratios"] = ratios(mine_figures, partner)

    # heavier load for strong cells
    if mine["drive"] > 1:
        heavy = (point[0], point[1] * mine["drive"])
        label = f"{heavy[1] * 1e3:g}fF"
        mine_heavy = measure(mine, corner, netlist, work / f"fmx12t_{label}", model_file, heavy, skew, jobs,
                             given.get("outputs"))
        partner_heavy = kit_run(HD, given["partner"], given.get("partner_outputs"), heavy,
                                lambda kit: f"{kit}_{label}")
        found["scaled"] = {"load": heavy[1], "cell": mine_heavy["delay"], "partner": partner_heavy["delay"],
                           "delay_ratio": mine_heavy["delay"]["delay"] / partner_heavy["delay"]["delay"]}
    return found


def tie_pair(name, given, mine, corner, model_file, work, netlist, netlists, information, kit_runs):
    """Leakage and hold resistance of a tie cell, its hd partner and, with information, the hs cell."""
    found = {"corner": corner["name"], "tie": True, "skew": None, "composite": None, "cells": []}
    mine_figures = tie_figures(mine, corner, netlist, work / "fmx12t", model_file)
    found["cells"].append({**mine_figures, "library": "fmx12t", "role": "cell",
                           "area": lef_area(BUILD / "lef" / f"{name}.lef", name)})
    short = given["partner"]
    for library in (HD, HS) if information else (HD,):
        kit = kit_cell(library, short)
        if kit["inputs"]:
            raise CompareError(f"{name} is a tie cell, and its partner {kit['name']} has inputs")
        kit_work = work / kit["name"]
        figures_found = once(kit_runs, (kit["name"], corner["name"], "tie"), lambda: tie_figures(
            kit, corner, partner_netlist(library, short, netlists, kit_work / "netlist"), kit_work, model_file))
        found["cells"].append({**figures_found, "library": library, "role": "partner" if library == HD else "information",
                               "area": kit_area(library, short)})
    found["ratios"] = {"area_ratio": found["cells"][0]["area"] / found["cells"][1]["area"]}
    return found


# Command bench for signoff run

def bench_cell(name):
    """The fmx12t cell of a bench. A pair without a bench (the support cells) is never reached this way."""
    benches = {given["bench"]: cell for cell, given in PAIRS.items() if given.get("bench")}
    if not name or name not in benches:
        raise CompareError(f"no bench {name or repr(name)} (known: {', '.join(benches)})")
    return benches[name]


def bench(name, jobs):
    """Prints delay_ratio and energy_ratio of the cell whose bench this is, at the corner that signoff sets."""
    cell = bench_cell(name)
    keys = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
            "SIGNOFF_DIR")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise CompareError(f"{name} runs under signoff run, and {', '.join(missing)} is not set")
    try:
        corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except ValueError:
        raise CompareError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    found = pair(cell, corner, os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"]) / "compare",
                 netlist=os.environ["SIGNOFF_NETLIST"], jobs=jobs, information=False)
    for entry in found["cells"]:
        delay = entry["delay"]
        print(f"{name}: {entry['cell']} worst delay {delay['delay'] * 1e3:.1f} ps ({delay['arc']}"
              f"{', ' + delay['state'] if delay['state'] else ''}), worst energy {entry['energy']['energy'] * 1e3:.2f} fJ")
    for key, value in found["ratios"].items():
        print(f"{key} = {value:.4f}")


# Report

def _state(item):
    return f", {item['state']}" if item["state"] else ""


def _composite_lines(found):
    if not any(entry.get("composite") == "fa_1_series" for entry in found):
        return []
    lines = ["The compressor's partner `sky130_fd_sc_hd__fa_1_series` is not a kit cell. It is the conventional 4:2 "
             "compressor of Energy Efficient Implementation of Modified 4:2 Compressor in High Speed Multipliers "
             "(Section III, Fig. 2), two extracted `fa_1` in series in a netlist that we wire under `build/compare`. "
             "The first adder takes X1, X2 and X3 and gives COUT, and the second adds its sum to X4 and CIN and gives "
             "SUM and CARRY. Its delay is its worst arc to SUM, and the compressor's is its worst arc to SUM or CARRY, "
             "so COUT counts on neither side. Energy still covers every input edge of the whole cell with "
             f"{LOAD * 1e3:g} fF on each of its three outputs, and the area is that of the two adders. The hs pair is wired the same way "
             "from the hs `fa_1`."]
    return lines + [""]


def _support_lines(found):
    lines = []
    if any(entry.get("scaled") for entry in found):
        lines += ["The support cells (inverters, buffers, AND2, three-state buffers and adders) are set beside the kit cells "
                  f"of the same function and drive. A load of {LOAD * 1e3:g} fF is light for a cell of drive 2 or 4, so the worst delay of each such "
                  f"cell and of its hd partner is also given at {LOAD * 1e3:g} fF times the drive ({LOAD * 2e3:g} fF for drive 2 "
                  f"and {LOAD * 4e3:g} fF for drive 4), in a table of its own. Every other figure and ratio stays at "
                  f"{LOAD * 1e3:g} fF.", ""]
    if any(entry.get("tie") for entry in found):
        lines += ["The tie cell has no input, so it has no delay or energy and gets a table of its own. Its leakage is "
                  f"that of its one state. The hold resistance of each output is its DC droop from the rail while "
                  f"{HOLD * 1e6:g} uA is drawn out of HI and pushed into LO, divided by {HOLD * 1e6:g} uA. The kit's "
                  "`conb_1` connects HI and LO to the rails through short poly resistors, while the fmx12t tie holds "
                  "each output with a transistor, so the kit's resistance reads far lower.", ""]
    if any(cell["cell"].startswith("fmx12t__ebufn") for entry in found for cell in entry["cells"]):
        lines += ["A three-state buffer's delay covers its data arc and its enable arcs, in which the enable pin falls "
                  "and the output leaves the rail opposite its data, where a pull held it until the edge. Its disable "
                  "time is no output edge, so it is left out of the delay on both sides.", ""]
    return lines


def report(found, run):
    """The comparison as Markdown: a table of figures and a table of ratios for each corner, and tables of their
    own for the delays at the drive's load and for the tie cells."""
    lines = ["<!-- Written by make compare (python3 -m fulcrum.compare); do not edit. -->", "", "# Kit comparison", "",
             "Each fmx12t cell is measured beside its nearest `sky130_fd_sc_hd` cell with the same deck at each corner. "
             f"Every input is driven by a straight ramp of {SLEW * 1e3:g} ps from 20% to 80% of the supply, and every "
             f"output carries {LOAD * 1e3:g} fF. The fmx12t and hd netlists are those of `signoff extract`, and the hs "
             "netlists come from the same Magic extraction run by `python3 -m fulcrum.kitextract`, because the kit "
             "here has no hs schematic for `signoff extract`.", "",
             "Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. The worst "
             "delay and slew are taken over every arc and every side state that sensitises it. Energy is the supply "
             "charge times VDD over one input edge's window, less leakage, and it includes the charge of the load. For "
             "a cell with two outputs it is the whole cell's energy for the edge. Leakage is taken at every input state "
             "(legal states only for the MUX*), and input capacitance is the charge drawn by the pin over its swing, "
             "the mean of its rising and falling edges.", "",
             "The ratios are fmx12t over hd, worst arc against worst arc, as the specification's rows read them. The "
             "hs cells use the low-threshold `nfet_01v8_lvt` as fmx12t does, and they are shown for information only. "
             "That device is also why the leakage of fmx12t and hs cells is far above that of hd cells. The XOR-XNOR and "
             "the MUX* drive two outputs, each with its own load, so their energy pays for both against one output of "
             "the kit cell.", "",
             *_composite_lines(found),
             *_support_lines(found),
             "Our runs of the hd `mux2_1` read somewhat slower than the kit's own tt tables at their nearest grid point "
             "(`tests/test_compare.py` holds every arc within 20%), so ratios taken from the kit's Liberty rather than "
             "from the same deck would be somewhat higher.", "", f"Figures from {run}.", ""]
    for corner in sorted({entry["corner"] for entry in found}, key=lambda name: [e["corner"] for e in found].index(name)):
        rows = [entry for entry in found if entry["corner"] == corner and not entry.get("tie")]
        ties = [entry for entry in found if entry["corner"] == corner and entry.get("tie")]
        lines += [f"## {corner}", ""]
        if rows:
            lines += ["| Cell | Area (um2) | Worst delay (ps) | Its arc and side state | Worst slew (ps) | Energy worst / mean (fJ) "
                      "| Leakage worst / mean (nW) | Input capacitance (fF) |",
                      "| --- | --- | --- | --- | --- | --- | --- | --- |"]
            for entry in rows:
                for cell in entry["cells"]:
                    delay, slew = cell["delay"], cell["slew"]
                    name = f"`{cell['cell']}`" + (f" (beside {cell['beside']})" if cell.get("beside") else "")
                    if cell["role"] == "information":
                        name += ", information"
                    caps = ", ".join(f"{pin} {value * 1e3:.2f}" for pin, value in cell["capacitance"].items())
                    lines.append(f"| {name} | {cell['area']:.3f} | {delay['delay'] * 1e3:.1f} | {delay['arc']}{_state(delay)} "
                                 f"| {slew['slew'] * 1e3:.1f} | {cell['energy']['energy'] * 1e3:.2f} / {cell['energy_mean'] * 1e3:.2f} "
                                 f"| {cell['leakage']['leakage']:.3g} / {cell['leakage_mean']:.3g} | {caps} |")
            for entry in rows:
                if entry["skew"]:
                    lines += ["", f"In the runs of `{entry['cells'][0]['cell']}`, " + " and ".join(
                        f"S_N moved {abs(lag) * 1e12:.1f} ps {'after' if lag >= 0 else 'before'} S as S {'rose' if edge == 'rise' else 'fell'}"
                        for edge, lag in entry["skew"].items()) + ", as the outputs of the XOR-XNOR do at this slew and load. "
                              "Each S delay runs from the later of the two rails."]
            lines += ["", "| fmx12t cell | hd partner | Delay ratio | Energy ratio | Area ratio | Delay ratio to hs | Energy ratio to hs |",
                      "| --- | --- | --- | --- | --- | --- | --- |"]
            for entry in rows:
                mine = entry["cells"][0]
                partner = next(cell for cell in entry["cells"] if cell["role"] == "partner")
                fast = next((cell for cell in entry["cells"] if cell["library"] == HS and not cell.get("beside")), None)
                other = ratios(mine, fast) if fast else None
                lines.append(f"| `{mine['cell']}` | `{partner['cell']}` | {entry['ratios']['delay_ratio']:.3f} "
                             f"| {entry['ratios']['energy_ratio']:.3f} | {mine['area'] / partner['area']:.3f} "
                             + (f"| {other['delay_ratio']:.3f} | {other['energy_ratio']:.3f} |" if other else "| | |"))
            lines.append("")
        scaled = [entry for entry in rows if entry.get("scaled")]
        if scaled:
            lines += ["| fmx12t cell | Load (fF) | Worst delay (ps) | Its arc and side state | hd partner "
                      "| Partner's worst delay (ps) | Delay ratio |", "| --- | --- | --- | --- | --- | --- | --- |"]
            for entry in scaled:
                heavy = entry["scaled"]
                partner = next(cell for cell in entry["cells"] if cell["role"] == "partner")
                lines.append(f"| `{entry['cells'][0]['cell']}` | {heavy['load'] * 1e3:g} | {heavy['cell']['delay'] * 1e3:.1f} "
                             f"| {heavy['cell']['arc']}{_state(heavy['cell'])} | `{partner['cell']}` "
                             f"| {heavy['partner']['delay'] * 1e3:.1f} | {heavy['delay_ratio']:.3f} |")
            lines.append("")
        if ties:
            lines += ["| Tie cell | Area (um2) | Leakage (nW) | HI hold (ohm) | LO hold (ohm) | Area ratio to hd |",
                      "| --- | --- | --- | --- | --- | --- |"]
            for entry in ties:
                for cell in entry["cells"]:
                    name = f"`{cell['cell']}`" + (", information" if cell["role"] == "information" else "")
                    ratio = f"{entry['ratios']['area_ratio']:.3f}" if cell["role"] == "cell" else ""
                    # ngspice echoes the zero supply current of a resistor tie as -0, and adding 0.0 prints it as 0
                    lines.append(f"| {name} | {cell['area']:.3f} | {cell['leakage'] + 0.0:.3g} | {cell['hold']['HI']:.4g} "
                                 f"| {cell['hold']['LO']:.4g} | {ratio} |")
            lines.append("")
    return "\n".join(lines)


def describe_run():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "a tree outside git"
    return f"`make compare` at {commit} on {datetime.date.today().isoformat()}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.compare")
    parser.add_argument("cells", nargs="*", help="fmx12t cells (default: every cell with a kit partner)")
    parser.add_argument("--bench", help="run as the command bench of this name under signoff run")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("--write", type=Path, help="also write the Markdown report here")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        if args.bench is not None:
            bench(args.bench, max(1, min(args.jobs, 2)))
            return 0
        names = args.cells or list(PAIRS)
        corners = models.corners()
        unknown = [name for name in args.corner or [] if name not in corners]
        if unknown:
            raise CompareError(f"no corner {', '.join(unknown)} in the specification")
        texts = []
        for name in names:
            netlist = Path(BUILD / "extracted" / f"{name}.spice")
            texts.append(netlist.read_text() if netlist.is_file() else "")
        texts += [path.read_text() for path in (BUILD / "extracted").rglob("sky130_fd_sc_h?__*.spice")]
        kinds = sorted({device for text in texts for device in models.devices(text)})
        found, kit_runs = [], {}
        with tempfile.TemporaryDirectory(prefix="fmx12t-models-") as scratch:
            for corner_name in args.corner or list(corners):
                corner = corners[corner_name]
                model_file = models.light_include(corner["process"], kinds, scratch)
                for name in names:
                    found.append(pair(name, corner, model_file, BUILD / "compare", jobs=max(1, args.jobs),
                                      kit_runs=kit_runs))
                    print(f"compare: {name} {corner_name}: " + ", ".join(
                        f"{key.replace('_', ' ')} {value:.3f}" for key, value in found[-1]["ratios"].items()), file=sys.stderr)
        text = report(found, describe_run())
        (BUILD / "comparison.md").write_text(text + "\n")
        if args.write:
            args.write.write_text(text + "\n")
        print(text)
    except (CompareError, char.CharError, models.ModelError, liberty.LibertyError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
