"""Routed mult8 blocks: the flow on each hd map, and the worst path of each at every corner from OpenSTA.

The generator's four netlists are also timed without wires from the Liberty files alone, as a forecast for the
fmx12t block, which is not routed yet."""

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import liberty
from . import netlist as netlists
from .rules import ROOT

BLOCK = ROOT / "build" / "block"
FLOW = ROOT / "flow"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
HD = ("hd_fa", "hd_mux", "hd_fah")
MODULE = "mult8"
# Each flow gets the same thread count on every machine, so that a block routes alike everywhere; on two cores the
# flow that finishes last still uses both.
FLOW_CORES = 2

# the second report times the enable of the output drivers, from the port oe_n to a product bit
ENABLE = "fulcrum: from oe_n"
STA = """\
read_liberty {lib}
read_verilog {netlist}
link_design {module}
read_spef {spef}
read_sdc {sdc}
report_checks -path_delay max -digits 4 -fields {{slew cap input_pins}}
report_worst_slack -max -digits 4
report_parasitic_annotation -report_unannotated
puts "%s"
report_checks -path_delay max -from [get_ports oe_n] -digits 4 -fields {{slew cap input_pins}}
exit
""" % ENABLE
# the same reports of a netlist without wires
FORECAST = STA.replace("read_spef {spef}\n", "").replace("report_parasitic_annotation -report_unannotated\n", "")


class BlockError(Exception):
    pass


def kit_lib(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def own_lib(corner):
    return ROOT / "lib" / f"fmx12t__{corner}.lib"


def results(variant, folder=BLOCK):
    return Path(folder) / variant / "results" / "sky130hd" / f"{MODULE}_{variant}" / "base"


def flow(variant, cores):
    """Place and route one hd map with the flow, in a folder of its own."""
    source = BLOCK / "netlist" / f"{MODULE}_{variant}.v"
    if not source.is_file():
        raise BlockError(f"{source}: no netlist; python3 -m fulcrum.netlist writes it")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockError("FLOW_HOME is not set")
    # The flow's make would keep a stale block after a change to flow/, so each run starts empty.
    folder = BLOCK / variant
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={FLOW / 'hd.mk'}", f"VARIANT={variant}",
               f"NUM_CORES={cores}"]
    with open(folder / "flow.log", "w") as log:
        ran = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if ran.returncode:
        tail = (folder / "flow.log").read_text().strip().splitlines()[-10:]
        raise BlockError(f"the flow on {variant} exited {ran.returncode}:\n  " + "\n  ".join(tail))
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results(variant) / name).is_file():
            raise BlockError(f"the flow on {variant} left no {name}")
    drc = folder / "reports" / "sky130hd" / f"{MODULE}_{variant}" / "base" / "5_route_drc.rpt"
    if not drc.is_file() or drc.read_text().strip():
        raise BlockError(f"the router left violations or no report in {drc}")
    return kept(source.read_text(), (results(variant) / "6_final.v").read_text(), variant)


def kept(source, final, variant):
    """The cells that the flow added, after checking that it kept every cell of the generator as written."""
    written = {name: cell for cell, name in netlists.CELL.findall(source)}
    routed = {name: cell for cell, name in netlists.CELL.findall(final)}
    changed = sorted(name for name, cell in written.items() if routed.get(name) != cell)
    if changed:
        raise BlockError(f"the flow on {variant} removed or changed {len(changed)} cells, first {changed[0]}")
    added = {}
    for name, cell in routed.items():
        if name not in written:
            added[cell] = added.get(cell, 0) + 1
    return added


def sections(text):
    """The worst-path part of an OpenSTA report and its part from oe_n, split at the script's marker."""
    parts = text.split(ENABLE)
    if len(parts) != 2:
        raise BlockError(f"the OpenSTA report has {len(parts) - 1} enable markers, not one")
    return parts


def path_of(text):
    """One path of an OpenSTA report: its ends, its stages and its arrival time in ns."""
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    arrival = re.findall(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", text, re.M)
    if not (start and end) or len(arrival) != 2:
        raise BlockError("the OpenSTA report has no whole path")
    if arrival[0] != arrival[1].lstrip("-"):
        raise BlockError(f"the report gives two arrival times, {arrival[0]} and {arrival[1]} ns")
    stages = []
    for line in text.splitlines():
        match = re.match(r"^\s+(?:([\d.]+)\s+)?([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)\s*$", line)
        if match:
            cap, slew, delay, time, edge, pin, cell = match.groups()
            stages.append({"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay),
                           "time": float(time), "edge": "rise" if edge == "^" else "fall", "pin": pin,
                           "cell": cell})
    return {"start": start.group(1), "end": end.group(1), "arrival": float(arrival[0]), "stages": stages}


def parse(text, wires=True):
    """The worst path of an OpenSTA report with its worst slack, and with the SPEF's annotation count where the
    block has wires."""
    worst = text.split(ENABLE)[0]
    slack = re.findall(r"^worst slack max (-?[\d.]+)\s*$", worst, re.M)
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.\s*$((?:\n [^\n]+)*)", worst, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", worst, re.M)
    if len(slack) != 1 or (wires and not (unannotated and partial)):
        raise BlockError("the OpenSTA report has no whole worst path, worst slack and annotation count")
    path = path_of(worst)
    path["slack"] = float(slack[0])
    if wires:
        path["unannotated"] = [pin.strip() for pin in unannotated.group(2).splitlines() if pin.strip()]
        path["partial"] = int(partial.group(1))
    return path


def enable(text):
    """The slowest path from oe_n to a product bit, which must start at oe_n and end at a product port."""
    path = path_of(sections(text)[1])
    if path["start"] != "oe_n" or not path["end"].startswith("p["):
        raise BlockError(f"the enable report runs from {path['start']} to {path['end']}, not from oe_n to p")
    return path


def unconnected(text):
    """Instance pins that the generator's netlist leaves open, which the SPEF cannot annotate."""
    return {f"{name}/{pin}" for _, name, pins in netlists.instances(text) for pin, net in pins.items() if not net}


def period(sdc=FLOW / "mult8.sdc"):
    """The virtual clock's period in ns, against which OpenSTA's worst slack is taken."""
    found = re.findall(r"^\s*create_clock\b.*-period\s+([\d.]+)", Path(sdc).read_text(), re.M)
    if len(found) != 1:
        raise BlockError(f"{sdc}: {len(found)} clock periods, not one")
    return float(found[0])


def against_slack(path, clock_ns=None):
    """The worst arrival, after checking it against the report's own worst slack."""
    clock_ns = period() if clock_ns is None else clock_ns
    if not math.isclose(clock_ns - path["slack"], path["arrival"], abs_tol=2e-4):
        raise BlockError(f"arrival {path['arrival']} ns does not match the worst slack {path['slack']} ns")
    return path["arrival"]


def judge(path, source_text, clock_ns=None):
    """The worst arrival, after checking the report against its own slack and the SPEF's coverage."""
    against_slack(path, clock_ns)
    stray = sorted(set(path["unannotated"]) - unconnected(source_text))
    if stray or path["partial"]:
        raise BlockError(f"drivers without parasitics: {', '.join(stray) or path['partial']}")
    return path["arrival"]


def sta(script, text, report):
    """Run OpenSTA on a script, keeping its report beside it."""
    Path(script).write_text(text)
    ran = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    Path(report).write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BlockError(f"sta exited {ran.returncode} (see {report})")
    return ran.stdout


def timing(variant, corner, block=BLOCK):
    folder = results(variant, block)
    files = {"netlist": folder / "6_final.v", "spef": folder / "6_final.spef",
             "lib": kit_lib(corner), "sdc": FLOW / "mult8.sdc"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise BlockError(f"{variant} at {corner}: no {', '.join(missing)}")
    text = sta(Path(block) / variant / f"sta_{corner}.tcl", STA.format(module=MODULE, **files),
               Path(block) / variant / f"sta_{corner}.txt")
    path = parse(text)
    source = (Path(block) / "netlist" / f"{MODULE}_{variant}.v").read_text()
    path["arrival"] = judge(path, source)
    path["enable"] = enable(text)
    return path


def forecast(variant, corner, block=BLOCK):
    """The generator's netlist timed from the Liberty files without wires."""
    files = {"netlist": Path(block) / "netlist" / f"{MODULE}_{variant}.v",
             "lib": own_lib(corner) if variant == "fmx12t" else kit_lib(corner), "sdc": FLOW / "mult8.sdc"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise BlockError(f"{variant} at {corner} without wires: no {', '.join(missing)}")
    folder = Path(block) / "forecast"
    folder.mkdir(parents=True, exist_ok=True)
    text = sta(folder / f"sta_{variant}_{corner}.tcl", FORECAST.format(module=MODULE, **files),
               folder / f"sta_{variant}_{corner}.txt")
    path = parse(text, wires=False)
    against_slack(path)
    path["enable"] = enable(text)
    return path


# second method: the arcs of the worst path again, summed from the Liberty tables alone
def interpolate(index_1, index_2, rows, x, y):
    def bracket(index, value):
        low = max(0, min(len(index) - 2, sum(point <= value for point in index) - 1))
        return low, (value - index[low]) / (index[low + 1] - index[low])

    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] + (1 - u) * v * rows[i][j + 1]
            + u * v * rows[i + 1][j + 1])


def recompute(path, library):
    """Each cell stage of the path from its input slew and load, the slowest arc of its input pin."""
    cells = {cell.args[0]: cell for cell in library.find("cell")}
    stages, previous, total = [], None, 0.0
    for stage in path["stages"]:
        if stage["cap"] is None:
            previous = stage
            total += stage["delay"]
            continue
        if previous is None or stage["cell"] not in cells or "/" not in stage["pin"]:
            total += stage["delay"]
            previous = None
            continue
        source, output = previous["pin"].split("/")[1], stage["pin"].split("/")[1]
        cell = cells[stage["cell"]]
        found = [timing for pin in cell.find("pin", output) for timing in pin.find("timing")
                 if source in timing.simple.get("related_pin", "").split()]
        if not found:
            raise BlockError(f"{stage['cell']} has no arc {source} to {output}")
        kind = f"cell_{stage['edge']}"
        delay = max(interpolate(*timing.table(kind), previous["slew"], stage["cap"]) for timing in found
                    if timing.find(kind))
        stages.append((stage["pin"], stage["delay"], delay))
        total += delay
        previous = None
    return total, stages


def table_check(path, library, within=0.03):
    """The path's arrival summed from the tables, which must lie within 3% of OpenSTA's."""
    total, _ = recompute(path, library)
    if abs(total - path["arrival"]) > within * path["arrival"]:
        raise BlockError(f"the tables alone give {total:.4f} ns against {path['arrival']:.4f} ns from OpenSTA")
    return total


def fastest(figures):
    """The hd map with the shortest worst path at a corner, against which every ratio is taken. A tie goes to the
    first name in alphabetical order, so the pick never depends on the order of the maps."""
    return min(figures, key=lambda variant: (figures[variant], variant))


def die(def_text):
    """Width and height of the die in um, from a DEF's DIEAREA and its units."""
    units = re.findall(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", def_text, re.M)
    area = re.findall(r"^\s*DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;", def_text, re.M)
    if len(units) != 1 or len(area) != 1 or int(units[0]) <= 0:
        raise BlockError("the DEF has no single DIEAREA from the origin with its units")
    scale = int(units[0])
    return int(area[0][0]) / scale, int(area[0][1]) / scale


def stage_count(path):
    return sum(stage["cap"] is not None and "/" in stage["pin"] for stage in path["stages"])


def row(variant, corner, path):
    """One line of a timing table: the worst path and the path from oe_n."""
    return (f"| {variant} | {corner} | {path['arrival']:.3f} | {path['start']} | {path['end']} | {stage_count(path)} | "
            f"{path['enable']['arrival']:.3f} to {path['enable']['end']} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-flow", action="store_true", help="time the blocks that the last flow left")
    parser.add_argument("variants", nargs="*", default=list(HD))
    args = parser.parse_args(argv)
    try:
        stray = [variant for variant in args.variants if variant not in HD]
        if stray:
            raise BlockError(f"no hd block {stray[0]!r}; the hd blocks are {', '.join(HD)}")
        if not args.no_flow:
            cores = FLOW_CORES

            def timed(variant):
                begun = time.monotonic()
                added = flow(variant, cores)
                return added, time.monotonic() - begun

            with ThreadPoolExecutor(len(args.variants)) as pool:
                routed = dict(zip(args.variants, pool.map(timed, args.variants)))
            for variant, (cells, seconds) in routed.items():
                print(f"{variant}: routed in {seconds:.0f} s with {cores} threads and no router violation; the flow "
                      "added " + (", ".join(f"{count} {cell}" for cell, count in sorted(cells.items())) or "no cell"))
        found = {(variant, corner): timing(variant, corner) for variant in args.variants for corner in CORNERS}
        dies = {}
        for variant in args.variants:
            layout = results(variant) / "6_final.def"
            if not layout.is_file():
                raise BlockError(f"the flow on {variant} left no {layout.name}")
            dies[variant] = die(layout.read_text())
        ahead = {(variant, corner): forecast(variant, corner) for variant in ("fmx12t",) + tuple(args.variants)
                 for corner in CORNERS}

        # second method on two paths of the fastest block at tt: its worst path and its path from oe_n
        best = {corner: fastest({variant: found[(variant, corner)]["arrival"] for variant in args.variants})
                for corner in CORNERS}
        check = found[(best[CORNERS[0]], CORNERS[0])]
        kit = liberty.parse(kit_lib(CORNERS[0]).read_text())
        summed = (table_check(check, kit), table_check(check["enable"], kit))
    except (BlockError, liberty.LibertyError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    lines = [f"Worst path of each routed hd block, OpenSTA on its SPEF, 50 ps input transition, 5 fF on each output "
             f"({datetime.date.today().isoformat()})", "",
             "| Block | Corner | Worst path (ns) | From | To | Cells on the path | oe_n to product (ns) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [row(variant, corner, path) for (variant, corner), path in found.items()]
    lines += ["", "| Block | Cells of the generator | Die (um) |", "| --- | --- | --- |"]
    for variant, (width, height) in dies.items():
        written = netlists.CELL.findall((BLOCK / "netlist" / f"{MODULE}_{variant}.v").read_text())
        lines.append(f"| {variant} | {len(written)} | {width:.2f} x {height:.2f} |")
    lines.append("")
    for corner in CORNERS:
        lines.append(f"fastest hd block at {corner}: {best[corner]} (the reference of every ratio)")
    lines.append(f"second method, {best[CORNERS[0]]} at {CORNERS[0]}, summed from the kit's tables along each path: "
                 f"worst path {summed[0]:.3f} ns against {check['arrival']:.3f} ns from OpenSTA, oe_n to product "
                 f"{summed[1]:.3f} ns against {check['enable']['arrival']:.3f} ns")
    lines += ["", "Without wires: the generator's netlists timed from the Liberty files alone (ours from C-only "
              "extraction, so about 8% fast); a forecast, not a figure of the specification", "",
              "| Map | Corner | Worst path (ns) | From | To | Cells on the path | oe_n to product (ns) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [row(variant, corner, path) for (variant, corner), path in ahead.items()]
    text = "\n".join(lines) + "\n"
    (BLOCK / "timing.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
