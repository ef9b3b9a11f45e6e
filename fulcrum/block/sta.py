"""OpenSTA on the mult8 blocks: the worst path of each routed block at every corner with its SPEF, the same without
wires as a forecast, and the readers of the reports, DEF and limits that make block prints from."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from . import netlist as netlists
from ..rules import ROOT

BLOCK = ROOT / "build" / "block"
FLOW = ROOT / "flow"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
HD = ("hd_fa", "hd_mux", "hd_fah")
PROOF = ("fmx12t",) + HD
MODULE = "mult8"
PLATFORM_LIB = ROOT / "build" / "platform" / "fmx12t" / "lib"
LIMITS = ROOT / "signoff" / "fmx12t.limits.toml"
# the specification rows of the block's path ratio: the mission (binding) and the stretch target
MISSION, STRETCH = "mult8_path_vs_hd", "mult8_path_target"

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


def block_lib(variant, corner):
    """The Liberty that times a routed block: the platform's copy of the build's for fmx12t, the kit's for hd."""
    return PLATFORM_LIB / f"fmx12t__{corner}.lib" if variant == "fmx12t" else kit_lib(corner)


def sections(text):
    """The worst-path part of an OpenSTA report and its part from oe_n, split at the script's marker."""
    parts = text.split(ENABLE)
    if len(parts) != 2:
        raise BlockError(f"the OpenSTA report has {len(parts) - 1} enable markers, not one")
    return parts


CLOCK_LINE = re.compile(r"^\s+(?:-?[\d.]+\s+){1,3}(?:[v^]\s+)?(?:clock \S+ \((?:rise|fall) edge\)|clock network delay "
                        r"\((?:ideal|propagated)\)|input external delay)\s*$")


def path_of(text):
    """One path of an OpenSTA report: its ends, its stages and its arrival time in ns."""
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    arrival = re.findall(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", text, re.M)
    if not (start and end) or len(arrival) != 2:
        raise BlockError("the OpenSTA report has no whole path")
    if arrival[0] != arrival[1].lstrip("-"):
        raise BlockError(f"the report gives two arrival times, {arrival[0]} and {arrival[1]} ns")
    # every line between the table's rule and the arrival time is a stage or one of the clock's lines
    table = re.search(r"^-{20,}\s*$(.*?)^\s*-?[\d.]+\s+data arrival time\s*$", text, re.M | re.S)
    if not table:
        raise BlockError("the OpenSTA report has no path table")
    stages = []
    for line in table.group(1).splitlines():
        if not line.strip() or CLOCK_LINE.match(line):
            continue
        match = re.match(r"^\s+(?:([\d.]+)\s+)?([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)\s*$", line)
        if not match:
            raise BlockError(f"the OpenSTA path has an unparsed line: {line.strip()}")
        cap, slew, delay, time, edge, pin, cell = match.groups()
        stages.append({"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay),
                       "time": float(time), "edge": "rise" if edge == "^" else "fall", "pin": pin, "cell": cell})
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


def timing(variant, corner, folder, block=BLOCK):
    """The worst path and the path from oe_n of the routed block whose flow results are in folder."""
    folder = Path(folder)
    files = {"netlist": folder / "6_final.v", "spef": folder / "6_final.spef",
             "lib": block_lib(variant, corner), "sdc": FLOW / "mult8.sdc"}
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
             "lib": block_lib(variant, corner), "sdc": FLOW / "mult8.sdc"}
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


# the arcs whose sense joins an input edge to an output edge
SENSES = {True: ("positive_unate", "non_unate"), False: ("negative_unate", "non_unate")}


def recompute(path, library):
    """Each cell stage of the path from its input slew and load: the slowest arc of its input pin whose sense joins
    the input's edge to the output's."""
    cells = {cell.args[0]: cell for cell in library.find("cell")}
    stages, previous, total = [], None, 0.0
    for stage in path["stages"]:
        if stage["cap"] is None:
            # an input pin or an output port: the wire's delay, as OpenSTA gives it
            previous = stage
            total += stage["delay"]
            continue
        if "/" not in stage["pin"]:
            # an input port, the path's start
            total += stage["delay"]
            previous = None
            continue
        if previous is None or stage["cell"] not in cells:
            raise BlockError(f"{stage['pin']} ({stage['cell']}): no input pin before it or no cell in the Liberty")
        source, output = previous["pin"].split("/")[1], stage["pin"].split("/")[1]
        cell = cells[stage["cell"]]
        senses = SENSES[previous["edge"] == stage["edge"]]
        found = [timing for pin in cell.find("pin", output) for timing in pin.find("timing")
                 if source in timing.simple.get("related_pin", "").split()
                 and timing.simple.get("timing_sense", "non_unate") in senses]
        kind = f"cell_{stage['edge']}"
        found = [timing for timing in found if timing.find(kind)]
        if not found:
            raise BlockError(f"{stage['cell']} has no {previous['edge']} to {stage['edge']} arc {source} to {output}")
        delay = max(interpolate(*timing.table(kind), previous["slew"], stage["cap"]) for timing in found)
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


def scale_of(def_text):
    """A DEF's database units per um, or None when it has no single positive count."""
    units = re.findall(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", def_text, re.M)
    return int(units[0]) if len(units) == 1 and int(units[0]) > 0 else None


def die(def_text):
    """Width and height of the die in um, from a DEF's DIEAREA and its units."""
    scale = scale_of(def_text)
    area = re.findall(r"^\s*DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;", def_text, re.M)
    if not scale or len(area) != 1:
        raise BlockError("the DEF has no single DIEAREA from the origin with its units")
    return int(area[0][0]) / scale, int(area[0][1]) / scale


def stage_count(path):
    return sum(stage["cap"] is not None and "/" in stage["pin"] for stage in path["stages"])


def row(variant, corner, path):
    """One line of a timing table: the worst path and the path from oe_n."""
    return (f"| {variant} | {corner} | {path['arrival']:.3f} | {path['start']} | {path['end']} | {stage_count(path)} | "
            f"{path['enable']['arrival']:.3f} to {path['enable']['end']} |")


def rows(def_text):
    """(x, y, width of the row, orientation, site) of each ROW of a DEF, in um."""
    scale = scale_of(def_text)
    found = re.findall(r"^\s*ROW \S+ (\S+) (\d+) (\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0\s*;", def_text, re.M)
    if not scale or not found:
        raise BlockError("the DEF has no rows with their units")
    return [(int(x) / scale, int(y) / scale, int(count) * int(step) / scale, orient, site)
            for site, x, y, orient, count, step in found]


def row_pitch(found):
    """The pitch of the rows from rows(), in um: the step between the two lowest."""
    heights = sorted({y for _, y, _, _, _ in found})
    if len(heights) < 2:
        raise BlockError("the DEF has fewer than two rows, so no row pitch")
    return round(heights[1] - heights[0], 6)


def core(def_text):
    """Width and height of the core in um: the box of the DEF's rows, each one row pitch high."""
    found = rows(def_text)
    pitch = row_pitch(found)
    heights = sorted({y for _, y, _, _, _ in found})
    left = min(x for x, _, _, _, _ in found)
    right = max(x + width for x, _, width, _, _ in found)
    return round(right - left, 6), round(heights[-1] + pitch - heights[0], 6)


def taps(def_text, tap, tap_width):
    """The farthest that a point of any row lies, along the row, from the centre of the nearest tap that shares its
    well, in um. Two rows that meet at a rail share the well of that rail, so the taps of both serve both halves at
    that rail; the outer half of the first and last row has only its own row's taps."""
    scale = scale_of(def_text)
    if not scale:
        raise BlockError("the DEF has no units")
    placed = re.findall(rf"^\s*- \S+ {re.escape(tap)} (?:\+ SOURCE \w+ )?\+ (?:PLACED|FIXED) \( (\d+) (\d+) \) \w+ ;",
                        def_text, re.M)
    if not placed:
        raise BlockError(f"the DEF places no {tap}")
    found = rows(def_text)
    pitch = row_pitch(found)
    centres = {}
    for x, y in placed:
        centres.setdefault(round(int(y) / scale, 6), []).append(int(x) / scale + tap_width / 2)
    worst = 0.0
    for rail in sorted({round(y, 6) for _, y, _, _, _ in found} | {round(y + pitch, 6) for _, y, _, _, _ in found}):
        sharing = [(x, y, width) for x, y, width, _, _ in found if rail in (round(y, 6), round(y + pitch, 6))]
        served = sorted(c for _, y, _ in sharing for c in centres.get(round(y, 6), []))
        if not served:
            raise BlockError(f"the rows at the rail at y = {rail:g} um have no {tap}")
        left = min(x for x, _, _ in sharing)
        right = max(x + width for x, _, width in sharing)
        gaps = [served[0] - left, right - served[-1]] + [(b - a) / 2 for a, b in zip(served, served[1:])]
        worst = max(worst, *gaps)
    return worst


def tapped(def_text, tap, tap_width, reach):
    """The farthest point of a row from the nearest tap of its well, which must lie within the reach of LU.2 and
    LU.3."""
    farthest = taps(def_text, tap, tap_width)
    if farthest > reach + 1e-6:
        raise BlockError(f"a point of a row lies {farthest:.3f} um along it from the nearest tap of its well, past the "
                         f"{reach:.3f} um that LU.2 and LU.3 allow")
    return farthest


def path_cells(path):
    """The cells along a path, in order, without the library's prefix."""
    return [stage["cell"].split("__")[-1] for stage in path["stages"] if stage["cap"] is not None
            and "/" in stage["pin"]]


def targets(path=LIMITS):
    """The upper limits of the mission and stretch rows of the path ratio, from the specification's limits."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise BlockError(f"{path}: no limits") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not a TOML table ({error})") from None
    found = {spec.get("name"): spec.get("max") for spec in specs if isinstance(spec, dict)}
    limits = {}
    for name in (MISSION, STRETCH):
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BlockError(f"{path}: no upper limit of {name}")
        limits[name] = float(value)
    return limits


def ratios(found, limits):
    """Per corner: the fastest hd block, fmx12t's worst path over it, and the miss of each row of the ratio."""
    lines = {}
    for corner in CORNERS:
        hd = {variant: found[(variant, corner)]["arrival"] for variant in HD if (variant, corner) in found}
        if (("fmx12t", corner) not in found) or not hd:
            raise BlockError(f"no fmx12t block or no hd block timed at {corner}")
        best = fastest(hd)
        ratio = found[("fmx12t", corner)]["arrival"] / hd[best]
        misses = {name: ratio > limit for name, limit in limits.items()}
        lines[corner] = {"best": best, "ratio": ratio, "misses": misses}
    return lines
