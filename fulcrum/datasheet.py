"""Datasheets of the built cells, from the built Liberty, LEF and GDS."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from xml.sax.saxutils import escape

import klayout.db as db

from . import liberty
from .characterise import CharError, description
from .rules import ROOT, RuleError, Rules

GENERATOR = "make datasheets (python3 -m fulcrum.datasheet)"
HEAD = f"<!-- Written by {GENERATOR}; do not edit. -->"
CONFIG = ROOT / "signoff" / "fmx12t.toml"

# page figures at this input slew (ns) and load (pF), between the grid points
SLEW, LOAD = 0.05, 0.005
# the plot reads this row of each table
PLOT_SLEW = 0.04
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}

# cells without logic, by LEF class
PLAIN = {
    "CORE WELLTAP": "A well tap: it ties the n-well (VPB) to VPWR and the substrate (VNB) to VGND, and has no logic.",
    "CORE SPACER": "Fill cells carry the rails and the wells across a gap in a row, and have no logic.",
}

# layout picture: layers in drawing order, with fill colour and opacity
DRAWN = (
    ("nwell", ("nwell",), "#e8d44d", 0.3),
    ("diff/tap", ("diff", "tap"), "#2e9e48", 0.55),
    ("poly", ("poly",), "#d8402b", 0.55),
    ("licon", ("licon",), "#1e1e1e", 0.7),
    ("li1", ("li1",), "#3f78d8", 0.45),
    ("mcon", ("mcon",), "#16166a", 0.7),
    ("met1", ("met1",), "#9d55c8", 0.35),
)
LABELS = ("li1_label", "met1_label")
SCALE = 100  # px per um
MARGIN = 20
KEY = 90

# delay plot frame, in px
WIDTH, HEIGHT = 600, 320
LEFT, RIGHT, TOP, BOTTOM = 70, 400, 40, 260
COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#7d3c98")


class DatasheetError(Exception):
    pass


def number(value, places=2):
    """Fixed text for a coordinate or a figure, without a trailing zero or a negative zero."""
    text = f"{round(value, places) + 0.0:.{places}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def cell_text(text):
    """Table cell text: a pipe would end the cell."""
    return text.replace("|", "\\|")


# Tables

def segment(index, value, where):
    if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
        raise DatasheetError(f"{where}: an index needs two or more rising entries, not {index}")
    found = 0
    while found < len(index) - 2 and value >= index[found + 1]:
        found += 1
    return found, (value - index[found]) / (index[found + 1] - index[found])


def interpolate(table, slew, load, where="table"):
    """A table's value at a slew and a load, bilinear between the four nearest entries.

    Like a timing analyser, we extrapolate from the outer pair of entries beyond the grid.
    """
    index_1, index_2, rows = table
    if index_2 is None:
        raise DatasheetError(f"{where}: a table over slew alone, not over slew and load")
    i, a = segment(index_1, slew, where)
    j, b = segment(index_2, load, where)
    return ((1 - a) * (1 - b) * rows[i][j] + a * (1 - b) * rows[i + 1][j]
            + (1 - a) * b * rows[i][j + 1] + a * b * rows[i + 1][j + 1])


def worst(entries):
    """The (value, what) entry of the greatest value; the first of equal ones."""
    found = None
    for entry in entries:
        if found is None or entry[0] > found[0]:
            found = entry
    return found


def row_at(table, slew, where):
    index_1, _, rows = table
    for position, value in enumerate(index_1):
        if math.isclose(value, slew, rel_tol=1e-9):
            return rows[position]
    raise DatasheetError(f"{where}: no table row at {slew:g} ns input slew")


# Liberty

def read_liberty(path):
    path = Path(path)
    try:
        library = liberty.parse(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no Liberty (make lib)") from None
    except (UnicodeDecodeError, liberty.LibertyError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key, want in UNITS.items():
        if library.simple.get(key) != want:
            raise DatasheetError(f"{path}: {key} is {library.simple.get(key)!r}, not {want!r}")
    load_unit = (library.complex.get("capacitive_load_unit") or ["none"])[0]
    scale, _, unit = load_unit.partition(",")
    try:
        whole = float(scale) == 1
    except ValueError:
        whole = False
    if not whole or unit.strip().strip('"').lower() != "pf":
        raise DatasheetError(f"{path}: capacitive_load_unit is ({load_unit}), not (1, pf)")
    return library


def value(group, key, where):
    try:
        found = float(group.simple[key])
    except KeyError:
        raise DatasheetError(f"{where}: no {key}") from None
    except ValueError:
        raise DatasheetError(f"{where}: {key} is {group.simple[key]!r}, not a number") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {key} is not finite")
    return found


def input_edge(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    return None


def arc_name(related, sense, output, edge, when, kind="combinational"):
    if kind == "three_state_enable":
        return f"{related} {'rise' if sense == 'positive_unate' else 'fall'} to {output} {edge} (enable)"
    if kind == "three_state_disable":
        return f"{related} {'rise' if sense == 'positive_unate' else 'fall'}, {output} {'0' if edge == 'rise' else '1'} to off (disable)"
    moved = input_edge(sense, edge)
    text = f"{related} {moved} to {output} {edge}" if moved else f"{related} to {output} {edge}"
    return text + (f" when {when}" if when else "")


def corner_figures(library, name, where):
    """Pins, worst figures at the page's point, plot rows and leakage of one cell at one corner."""
    cells = library.find("cell", name)
    if len(cells) != 1:
        raise DatasheetError(f"{where}: {len(cells)} cells {name}, not one")
    cell = cells[0]
    where = f"{where}, cell {name}"
    try:
        return _figures(cell, where)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


def _figures(cell, where):
    pins = {}
    delays, slews, energies, cutoffs = [], [], [], []
    plot = {"rise": [], "fall": []}
    loads = None
    for pin in cell.find("pin"):
        pin_name = (pin.args or [""])[0]
        at = f"{where} pin {pin_name}"
        direction = pin.simple.get("direction")
        if direction == "input":
            pins[pin_name] = {"direction": direction, "capacitance": value(pin, "capacitance", at)}
            continue
        if direction != "output":
            raise DatasheetError(f"{at}: direction {direction!r}, not input or output")
        if "function" not in pin.simple:
            raise DatasheetError(f"{at}: an output with no function")
        pins[pin_name] = {"direction": direction, "function": pin.simple["function"]}
        if "three_state" in pin.simple:
            pins[pin_name].update(three_state=pin.simple["three_state"], capacitance=value(pin, "capacitance", at))

        senses = {}
        for timing in pin.find("timing"):
            related, when = timing.simple.get("related_pin"), timing.simple.get("when")
            sense, kind = timing.simple.get("timing_sense"), timing.simple.get("timing_type", "combinational")
            if not related or sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise DatasheetError(f"{at}: timing group at line {timing.line} has no related pin or sense")
            if kind == "three_state_disable":
                cutoffs += [(interpolate(timing.table(f"cell_{edge}"), SLEW, LOAD, at), arc_name(related, sense, pin_name, edge, when, kind))
                            for edge in ("rise", "fall")]
                continue
            senses[(related, when)] = (sense, kind)
            for edge in ("rise", "fall"):
                name = arc_name(related, sense, pin_name, edge, when, kind)
                delay = timing.table(f"cell_{edge}")
                delays.append((interpolate(delay, SLEW, LOAD, at), name))
                slews.append((interpolate(timing.table(f"{edge}_transition"), SLEW, LOAD, at), name))
                if loads is None:
                    loads = delay[1]
                elif delay[1] != loads:
                    raise DatasheetError(f"{at}: cell_{edge} at line {timing.line} has other loads than the first table")
                plot[edge].append(row_at(delay, PLOT_SLEW, at))
        powered = set()
        for power in pin.find("internal_power"):
            related, when = power.simple.get("related_pin"), power.simple.get("when")
            if (related, when) not in senses:
                raise DatasheetError(f"{at}: internal_power at line {power.line} has no timing group of its arc")
            powered.add((related, when))
            for edge in ("rise", "fall"):
                sense, kind = senses[(related, when)]
                energies.append((interpolate(power.table(f"{edge}_power"), SLEW, LOAD, at),
                                 arc_name(related, sense, pin_name, edge, when, kind)))
        if powered != set(senses):
            missing = sorted(f"{related}" + (f" when {when}" if when else "") for related, when in set(senses) - powered)
            raise DatasheetError(f"{at}: no internal_power for the arcs from {', '.join(missing)}")

    states = [(value(group, "value", f"{where} leakage_power"), group.simple.get("when", "")) for group in cell.find("leakage_power")]
    # a tie cell has one state, given only as cell_leakage_power
    if not states and not any(about["direction"] == "input" for about in pins.values()):
        states = [(value(cell, "cell_leakage_power", where), "")]
    if not states:
        raise DatasheetError(f"{where}: no leakage_power states")
    figures = {"pins": pins, "leakage": value(cell, "cell_leakage_power", where), "leaky": worst(states)}
    if cutoffs:
        figures["cutoff"] = worst(cutoffs)
    if delays:
        figures.update(delay=worst(delays), slew=worst(slews), energy=worst(energies), loads=loads,
                       plot={edge: [max(row[column] for row in rows) for column in range(len(loads))] for edge, rows in plot.items()})
    return figures


# LEF

def read_lef(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no LEF (make core)") from None
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {name}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    kind = re.search(r"^\s*CLASS\s+([A-Z ]+?)\s*;", body, re.M)
    if not size or not kind:
        raise DatasheetError(f"{path}: MACRO {name} has no {'SIZE' if not size else 'CLASS'}")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", pin.group(2))
        use = re.search(r"USE\s+(\w+)\s*;", pin.group(2))
        pins[pin.group(1)] = (direction.group(1).lower() if direction else "", use.group(1).lower() if use else "")
    width, height = float(size.group(1)), float(size.group(2))
    if not (width > 0 and height > 0):
        raise DatasheetError(f"{path}: MACRO {name} has an empty SIZE")
    return {"width": width, "height": height, "class": kind.group(1), "pins": pins}


def sites(width, site_width, where):
    count = width / site_width
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise DatasheetError(f"{where}: a width of {width:g} um is not a whole number of {site_width:g} um sites")
    return round(count)


# Pictures

def layout_svg(path, name, rules):
    """A picture of a cell's layout, with each drawn layer merged, and its pin labels."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no GDS (make core)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: not a readable GDS ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise DatasheetError(f"{path}: top cells {tops}, not [{name!r}]")
    top = layout.top_cell()
    step = layout.dbu * SCALE

    def region(layer):
        index = layout.find_layer(*rules.layer(layer))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    outline = region("boundary").bbox()
    if outline.empty():
        raise DatasheetError(f"{path}: no boundary shape")
    merged = []
    for label, layers, colour, opacity in DRAWN:
        shapes = db.Region()
        for layer in layers:
            shapes += region(layer)
        merged.append((label, colour, opacity, shapes.merged()))
    drawn = db.Box(outline)
    for *_, shapes in merged:
        drawn += shapes.bbox()
    if all(shapes.is_empty() for *_, shapes in merged):
        raise DatasheetError(f"{path}: nothing drawn on {', '.join(label for label, *_ in DRAWN)}")

    def x(value):
        return number((value - drawn.left) * step + MARGIN)

    def y(value):
        return number((drawn.top - value) * step + MARGIN)

    # the layer key stands to the right and the scale bar below, so that a one-site cell has room for both
    right = drawn.width() * step + 2 * MARGIN
    below = drawn.height() * step + 2 * MARGIN
    width = right + KEY
    height = max(below + 30, MARGIN + 20 * len(DRAWN))
    lines = [HEAD,
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{number(width)}" height="{number(height)}" '
             f'viewBox="0 0 {number(width)} {number(height)}">',
             f'<rect width="{number(width)}" height="{number(height)}" fill="#fff"/>']

    # Polygons are sorted by their points, because the order of a merged region is not fixed.
    for label, colour, opacity, shapes in merged:
        rings = sorted([[(point.x, point.y) for point in polygon.each_point_hull()]]
                       + [[(point.x, point.y) for point in polygon.each_point_hole(hole)] for hole in range(polygon.holes())]
                       for polygon in shapes.each())
        if not rings:
            continue
        outlines = [ring_path([(x(left), y(bottom)) for left, bottom in ring]) for polygon in rings for ring in polygon]
        lines.append(f'<path d="{"".join(outlines)}" fill="{colour}" fill-opacity="{opacity:g}" fill-rule="evenodd"/>')
    lines.append(f'<rect x="{x(outline.left)}" y="{y(outline.top)}" width="{number(outline.width() * step)}" '
                 f'height="{number(outline.height() * step)}" fill="none" stroke="#000" stroke-width="1" stroke-dasharray="4 3"/>')

    # key and scale bar
    for row, (label, _, colour, opacity) in enumerate(DRAWN):
        lines.append(f'<rect x="{number(right)}" y="{MARGIN + 20 * row}" width="12" height="12" '
                     f'fill="{colour}" fill-opacity="{opacity:g}"/>')
    lines.append(f'<path d="M{MARGIN} {number(below + 10)}h{SCALE}" stroke="#000" stroke-width="2"/>')

    # text
    lines.append('<g font-family="sans-serif" font-size="13">')
    for row, (label, *_) in enumerate(DRAWN):
        lines.append(f'<text x="{number(right + 18)}" y="{MARGIN + 20 * row + 11}">{label}</text>')
    lines.append(f'<text x="{MARGIN}" y="{number(below + 27)}">1 um</text>')
    lines.append("</g>")
    lines.append('<g font-family="sans-serif" font-size="13" font-weight="bold" text-anchor="middle" '
                 'stroke="#fff" stroke-width="3" paint-order="stroke">')
    for text, left, bottom in labels(layout, top, rules):
        lines.append(f'<text x="{x(left)}" y="{number((drawn.top - bottom) * step + MARGIN + 4.5)}">{escape(text)}</text>')
    lines += ["</g>", "</svg>", ""]
    return "\n".join(lines)


def ring_path(points):
    parts = [f"M{points[0][0]} {points[0][1]}"]
    for (last_x, last_y), (here_x, here_y) in zip(points, points[1:]):
        if here_y == last_y:
            parts.append(f"H{here_x}")
        elif here_x == last_x:
            parts.append(f"V{here_y}")
        else:
            parts.append(f"L{here_x} {here_y}")
    return "".join(parts) + "Z"


def labels(layout, top, rules):
    found = set()
    for layer in LABELS:
        index = layout.find_layer(*rules.layer(layer))
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.add((text.string, text.x, text.y))
            shapes.next()
    return sorted(found)


def axis(largest):
    """Step and top of a linear axis from zero that holds the largest value, in steps of 1, 2, 2.5 or 5."""
    if not (math.isfinite(largest) and largest > 0):
        raise DatasheetError(f"no axis for a largest value of {largest}")
    raw = largest / 5
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw * (1 - 1e-9))
    return step, step * math.ceil(largest / step * (1 - 1e-9))


def delay_svg(title, loads, series):
    """Delay in ps against load on a log axis. series: (label, delays in ns, colour, dashed) for each line."""
    if len(loads) < 2 or any(high <= low for low, high in zip(loads, loads[1:])) or loads[0] <= 0:
        raise DatasheetError(f"{title}: loads {loads} do not rise from above zero")
    if not series or any(len(values) != len(loads) for _, values, _, _ in series):
        raise DatasheetError(f"{title}: every line needs one delay for each load")
    step, top = axis(max(value * 1000 for _, values, _, _ in series for value in values))
    low, high = math.log10(loads[0]), math.log10(loads[-1])

    def x(load):
        return LEFT + (math.log10(load) - low) / (high - low) * (RIGHT - LEFT)

    def y(delay):
        return BOTTOM - delay / top * (BOTTOM - TOP)

    lines = [HEAD,
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="#fff"/>']
    texts = [f'<text x="{LEFT}" y="{TOP - 16}">{escape(title)}</text>']

    # grid, ticks and axes
    for count in range(round(top / step) + 1):
        level = count * step
        lines.append(f'<path d="M{LEFT - 5} {number(y(level))}H{RIGHT}" stroke="#ccc" stroke-width="1"/>')
        texts.append(f'<text text-anchor="end" x="{LEFT - 8}" y="{number(y(level) + 4)}">{number(level, 6)}</text>')
    for load in loads:
        lines.append(f'<path d="M{number(x(load))} {TOP}V{BOTTOM + 5}" stroke="#ccc" stroke-width="1"/>')
        texts.append(f'<text text-anchor="middle" x="{number(x(load))}" y="{BOTTOM + 18}">{number(load * 1000, 6)}</text>')
    lines.append(f'<path d="M{LEFT} {TOP}V{BOTTOM}H{RIGHT}" fill="none" stroke="#000" stroke-width="1"/>')
    texts.append(f'<text text-anchor="middle" x="{(LEFT + RIGHT) // 2}" y="{BOTTOM + 40}">load (fF, log scale)</text>')
    texts.append(f'<text text-anchor="middle" transform="translate({LEFT - 48} {(TOP + BOTTOM) // 2}) rotate(-90)">delay (ps)</text>')

    # lines and legend
    for position, (label, values, colour, dashed) in enumerate(series):
        points = " ".join(f"{number(x(load))},{number(y(value * 1000))}" for load, value in zip(loads, values))
        dash = ' stroke-dasharray="6 4"' if dashed else ""
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="2"{dash}/>')
        key = TOP + 10 + 22 * position
        lines.append(f'<path d="M{RIGHT + 20} {key}h30" stroke="{colour}" stroke-width="2"{dash}/>')
        texts.append(f'<text x="{RIGHT + 58}" y="{key + 4}">{escape(label)}</text>')
    lines += ['<g font-family="sans-serif" font-size="12">', *texts, "</g>", "</svg>", ""]
    return "\n".join(lines)


# Pages

def significant(value, digits=4):
    places = digits - 1 - (math.floor(math.log10(abs(value))) if value else 0)
    return f"{value:.{max(0, places)}f}"


def relative(path, root):
    path = Path(path)
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else path.as_posix()


def readme_of(cell, folder):
    """The README under cells/ whose title names the cell, such as "# fmx12t__inv_1 and fmx12t__inv_4"."""
    found = []
    for path in sorted(Path(folder).glob("*/README.md")):
        title = path.read_text().splitlines()[:1]
        if title and title[0].startswith("# ") and cell in re.findall(r"\w+", title[0]):
            found.append(path)
    if len(found) > 1:
        raise DatasheetError(f"{cell}: {len(found)} READMEs under {folder} carry its name")
    return found[0] if found else None


def size_table(members, site_width):
    lines = [f"| Cell | Width (um) | Height (um) | Area (um2) | Sites of {site_width:g} um |", "| --- | --- | --- | --- | --- |"]
    for cell, abstract in members:
        lines.append(f"| `{cell}` | {abstract['width']:.3f} | {abstract['height']:.3f} | "
                     f"{abstract['width'] * abstract['height']:.3f} | {abstract['sites']} |")
    return lines


def supplies(abstract):
    power = sorted(pin for pin, (_, use) in abstract["pins"].items() if use in ("power", "ground"))
    if not power:
        return []
    listed = ", ".join(power[:-1]) + f" and {power[-1]}" if len(power) > 1 else power[0]
    return ["", f"The supply pins are {listed}, as in the LEF."]


def logic_page(cell, abstract, described, corners, readme, sources, site_width):
    """The page of a cell with logic. corners: (name, figures) in order."""
    names = [name for name, _ in corners]
    lines = [HEAD, f"# {cell}", "", "```", *(f"{output} = {text}" for output, text in described["outputs"].items()), "```", ""]
    if readme:
        lines.append(f"The circuit and the reason for each device size are in the [cell's notes]({readme}).")

    # pins
    lines += ["", "## Pins", "",
              "| Pin | Direction | Function | " + " | ".join(f"Capacitance at {name} (fF)" for name in names) + " |",
              "| --- | --- | --- | " + " | ".join("---" for _ in names) + " |"]
    first = corners[0][1]["pins"]
    for pin, about in first.items():
        function = f"`{cell_text(about['function'])}`" if about["direction"] == "output" else ""
        if "three_state" in about:
            function += f", high impedance while `{cell_text(about['three_state'])}`"
        capacitance = [f"{figures['pins'][pin]['capacitance'] * 1000:.2f}" if "capacitance" in figures["pins"][pin] else ""
                       for _, figures in corners]
        lines.append(f"| {pin} | {about['direction']} | {function} | " + " | ".join(capacitance) + " |")
    lines += supplies(abstract)

    lines += ["", "## Size", "", *size_table([(cell, abstract)], site_width)]

    # timing and energy
    lines += ["", "## Timing and energy", "",
              f"Every figure below is taken at {SLEW * 1000:g} ps input slew and {LOAD * 1000:g} fF load. That point lies "
              "between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load "
              "between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. "
              "The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 "
              "that charges the load.", ""]
    if "delay" not in corners[0][1]:
        lines.append("The cell has no timing arcs.")
    else:
        rows = (("delay", "Worst delay (ps)", lambda value: f"{value * 1000:.1f}"),
                ("slew", "Worst output slew, 20% to 80% (ps)", lambda value: f"{value * 1000:.1f}"),
                ("energy", "Worst internal energy (pJ)", significant))
        if "cutoff" in corners[0][1]:
            rows += (("cutoff", "Worst disable time (ps)", lambda value: f"{value * 1000:.1f}"),)
            lines += ["A disable time runs from the enable pin's 50% crossing until the output's driver, held at "
                      "mid-rail, gives a tenth of its former current. It is not an output edge, so it stays out of "
                      "the worst delay and the plot.", ""]
        lines += ["| Figure | " + " | ".join(names) + " |", "| --- | " + " | ".join("---" for _ in names) + " |"]
        for key, title, form in rows:
            lines.append(f"| {title} | " + " | ".join(form(figures[key][0]) for _, figures in corners) + " |")
            lines.append("| its arc | " + " | ".join(cell_text(figures[key][1]) for _, figures in corners) + " |")
        lines += ["", f"![Worst delay against load]({cell}_delay.svg)", "",
                  f"The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the "
                  f"tables, at their input slew of {PLOT_SLEW:g} ns."]

    # leakage
    lines += ["", "## Leakage", "",
              "| Figure | " + " | ".join(names) + " |", "| --- | " + " | ".join("---" for _ in names) + " |",
              "| Mean of the states, `cell_leakage_power` (nW) | "
              + " | ".join(significant(figures["leakage"]) for _, figures in corners) + " |",
              "| Worst state (nW) | " + " | ".join(significant(figures["leaky"][0]) for _, figures in corners) + " |",
              "| its inputs | " + " | ".join(f"`{cell_text(figures['leaky'][1])}`" if figures["leaky"][1] else "none"
                                             for _, figures in corners) + " |"]

    lines += layout_section([cell])
    lines += sources_section(sources)
    return "\n".join(lines)


def layout_section(cells):
    lines = ["", "## Layout", ""]
    for cell in cells:
        lines += [f"![Layout of {cell}]({cell}_layout.svg)", ""]
    lines.append("The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, "
                 "with the pin labels and the cell boundary dashed. The bar is 1 um long.")
    return lines


def plain_page(title, members, kind, sources, site_width):
    """The page of a well tap or of a set of fill cells, which have no logic and no Liberty entry."""
    cells = [cell for cell, _ in members]
    heading = cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + f" and {cells[-1]}"
    lines = [HEAD, f"# {heading}", "", PLAIN[kind], "", "## Pins", "", "| Pin | Direction | Use |", "| --- | --- | --- |"]
    pins = members[0][1]["pins"]
    for cell, abstract in members:
        if abstract["pins"] != pins:
            raise DatasheetError(f"{cell}: its LEF pins differ from those of {cells[0]}, so they cannot share a page")
    lines += [f"| {pin} | {direction} | {use} |" for pin, (direction, use) in pins.items()]
    lines += ["", "## Size", "", *size_table(members, site_width)]
    lines += ["", "Without logic there is no Liberty entry, and so no timing, energy or leakage figures."]
    lines += layout_section(cells)
    lines += sources_section(sources)
    return "\n".join(lines)


def sources_section(sources):
    """sources: (file, command that wrote it, what the page takes from it)."""
    lines = ["", "## Sources", "", "This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.", "",
             "| File | Written by | Gives |", "| --- | --- | --- |"]
    lines += [f"| `{path}` | `{command}` | {what} |" for path, command, what in sources]
    return lines + [""]


def build(cells, corners, gds, lef, root=ROOT, folder=None, rules=None):
    """The text of every page and picture, by file name. Nothing is written, so that a failure leaves no page."""
    rules = rules or Rules()
    folder = Path(folder or root / "cells")
    site_width = rules.template("site_width")
    libraries = [(name, Path(path), read_liberty(path)) for name, path in corners]
    files, plain = {}, {}
    for cell in cells:
        lef_path, gds_path = root / lef.format(cell=cell), root / gds.format(cell=cell)
        abstract = read_lef(lef_path, cell)
        abstract["sites"] = sites(abstract["width"], site_width, lef_path)
        files[f"{cell}_layout.svg"] = layout_svg(gds_path, cell, rules)
        views = [(relative(lef_path, root), "make core", f"the size and supply pins of {cell}"),
                 (relative(gds_path, root), "make core", f"the layout picture of {cell}")]

        if not any(library.find("cell", cell) for _, _, library in libraries):
            if abstract["class"] not in PLAIN:
                named = " and ".join(relative(path, root) for _, path, _ in libraries)
                raise DatasheetError(f"{cell}: not in {named}, and its LEF class {abstract['class']} is not that of a well tap or a fill cell")
            group = re.sub(r"_\d+$", "", cell) if abstract["class"] == "CORE SPACER" else cell
            plain.setdefault((group, abstract["class"]), []).append((cell, abstract, views))
            continue

        try:
            described = description(cell, folder)
        except CharError as error:
            raise DatasheetError(str(error)) from None
        found = [(name, corner_figures(library, cell, relative(path, root))) for name, path, library in libraries]
        for name, figures in found:
            agree(cell, name, figures["pins"], described)
        readme = readme_of(cell, folder)
        sources = [(relative(path, root), "make lib", f"pins, timing, energy and leakage at {name}") for name, path, _ in libraries]
        files[f"{cell}.md"] = logic_page(cell, abstract, described, found, readme and relative_link(readme, root),
                                         sources + views, site_width)
        if "delay" in found[0][1]:
            series = []
            for (name, figures), colour in zip(found, COLOURS):
                if figures["loads"] != found[0][1]["loads"]:
                    raise DatasheetError(f"{cell}: the loads at {name} differ from those at {found[0][0]}")
                series += [(f"{name} rise", figures["plot"]["rise"], colour, False),
                           (f"{name} fall", figures["plot"]["fall"], colour, True)]
            files[f"{cell}_delay.svg"] = delay_svg(f"{cell}: worst cell_rise and cell_fall at {PLOT_SLEW:g} ns input slew",
                                                   found[0][1]["loads"], series)

    for (group, kind), members in plain.items():
        sources = [row for *_, views in members for row in views]
        files[f"{group}.md"] = plain_page(group, [(cell, abstract) for cell, abstract, _ in members], kind, sources, site_width)
    return files


def relative_link(readme, root):
    """The README as seen from a page in doc/cells/."""
    return (Path("../..") / Path(readme).relative_to(root)).as_posix()


def agree(cell, corner, pins, described):
    inputs = [pin for pin, about in pins.items() if about["direction"] == "input"]
    outputs = {pin: about["function"] for pin, about in pins.items() if about["direction"] == "output"}
    squeeze = lambda text: re.sub(r"\s+", "", text)
    if sorted(inputs) != sorted(described["inputs"]):
        raise DatasheetError(f"{cell} at {corner}: Liberty inputs {sorted(inputs)}, cell.toml {sorted(described['inputs'])}")
    if {pin: squeeze(text) for pin, text in outputs.items()} != {pin: squeeze(text) for pin, text in described["outputs"].items()}:
        raise DatasheetError(f"{cell} at {corner}: the Liberty outputs {outputs} are not those of cell.toml {described['outputs']}")


# Driver

def settings(config=CONFIG, root=ROOT):
    """Cells, corners and view paths of the sign-off configuration."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no configuration") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a TOML file ({error})") from None
    library = data.get("library", {})
    cells = library.get("cells")
    if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)):
        raise DatasheetError(f"{path}: [library] cells is not a list of cells")
    corners = []
    for corner in data.get("corner", []):
        name, libs = corner.get("name"), corner.get("lib")
        if not (isinstance(name, str) and isinstance(libs, list) and len(libs) == 1 and isinstance(libs[0], str)):
            raise DatasheetError(f"{path}: a [[corner]] needs a name and exactly one Liberty file")
        corners.append((name, Path(root) / libs[0]))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    gds, lef = library.get("layout"), [one for one in library.get("lef", []) if "{cell}" in one]
    if not (isinstance(gds, str) and "{cell}" in gds and len(lef) == 1):
        raise DatasheetError(f"{path}: [library] needs a layout and one LEF path with {{cell}}")
    return {"cells": cells, "corners": corners, "gds": gds, "lef": lef[0], "root": Path(root)}


def write(files, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for old in sorted([*out.glob("*.md"), *out.glob("*.svg")]):
        old.unlink()
    for name, text in sorted(files.items()):
        (out / name).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.datasheet", description="Write a datasheet for every built cell.")
    parser.add_argument("--config", default="signoff/fmx12t.toml", help="sign-off configuration, relative to the project root")
    parser.add_argument("--out", default="build/datasheets", help="output folder under build/")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    try:
        if not out.is_relative_to(ROOT / "build"):
            raise DatasheetError(f"{out}: the datasheets must be written under {ROOT / 'build'}")
        files = build(**settings(ROOT / args.config))
        write(files, out)
    except (DatasheetError, RuleError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {len(files)} files to {relative(out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
