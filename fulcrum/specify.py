"""Cell models with specify blocks, from the delays of one Liberty corner."""

import argparse
import math
import re
import sys
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_UP, Decimal
from pathlib import Path

from . import function as logic
from . import liberty
from .rules import ROOT

# Every delay is read halfway along each table index, which is entry 2 of 5.
POINT = 0.5
PICOSECOND = Decimal("0.001")
AXES = ["input_net_transition", "total_output_net_capacitance"]


class SpecifyError(Exception):
    pass


def delay(library, timing, kind, where):
    """The table entry at the grid point in ns, and the slew and load of the point."""
    index_1, index_2, rows = timing.table(kind)
    template = library.one("lu_table_template", (timing.one(kind).args or [None])[0])
    values = [value for row in rows for value in row]
    axes = [template.simple.get(f"variable_{number}") for number in (1, 2)]
    if not (index_1 and index_2) or axes != AXES or not all(math.isfinite(value) for value in values):
        raise SpecifyError(f"{where}: {kind} is not a table of delays over slew and load")
    slew, load = int(len(index_1) * POINT), int(len(index_2) * POINT)

    # Clamp on the 1 ps grid, because rounding the greatest or least entry can step outside the table.
    low = Decimal(repr(min(values))).quantize(PICOSECOND, ROUND_CEILING)
    high = Decimal(repr(max(values))).quantize(PICOSECOND, ROUND_FLOOR)
    if low > high:
        raise SpecifyError(f"{where}: {kind} spans less than 1 ps, so no delay in ps lies within it")
    value = min(max(Decimal(repr(rows[slew][load])).quantize(PICOSECOND, ROUND_HALF_UP), low), high)
    return f"{value:.3f}", f"slew {index_1[slew]:g} ns, load {index_2[load]:g} pF"


def condition(text, inputs, where):
    """A Verilog expression for a Liberty `when` condition over the input pins."""
    try:
        function = logic.Function(text)
    except logic.FunctionError:
        function = None
    if function is None or not set(function.inputs) <= inputs:
        raise SpecifyError(f'{where}: when "{text}" is not a condition over the input pins')
    return function.verilog()


def paths(library, cell, name):
    pins = {pin.args[0]: pin for pin in cell.find("pin") if pin.args}
    inputs = {pin for pin, group in pins.items() if group.simple.get("direction") in ("input", "inout")}
    lines, said = [], None
    for output, pin in pins.items():
        for timing in pin.find("timing"):
            where = f"{name} pin {output}, timing group at line {timing.line}"
            sense, when = timing.simple.get("timing_sense"), timing.simple.get("when")
            related = timing.simple.get("related_pin", "").split()
            arc = timing.simple.get("timing_type", "combinational")
            # A disable arc's delay is the driver's cut-off, which a specify path cannot hold apart from the
            # enable's, so the path takes the enable arc's delays.
            if arc == "three_state_disable":
                continue
            if arc not in ("combinational", "three_state_enable") or sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise SpecifyError(f"{where}: timing_type {arc} with timing_sense {sense} cannot be a path")
            if not related or any(source not in inputs for source in related):
                raise SpecifyError(f"{where}: related_pin {' '.join(related)!r} is not an input pin")
            (rise, rise_at), (fall, fall_at) = (delay(library, timing, kind, where) for kind in ("cell_rise", "cell_fall"))

            point = f"delays at {rise_at}" if rise_at == fall_at else f"rise at {rise_at}, fall at {fall_at}"
            lines += [f"    // {point}"] if point != said else []
            said = point
            guard = f"if ({condition(when, inputs, where)}) " if when else ""
            arrow = "*>" if sense == "non_unate" and not when else "=>"
            lines += [f"    {guard}({source} {arrow} {output}) = ({rise}, {fall});" for source in related]
    return lines


def annotate(model, lines, source, path):
    ends = list(re.finditer(r"^[ \t]*endmodule\b", model, re.M))
    if len(ends) != 1:
        raise SpecifyError(f"{path}: {len(ends)} endmodule lines, not one")
    block = ["", "  specify", *lines, "  endspecify"] if lines else []
    head = model[:ends[0].start()].rstrip("\n")
    return "\n".join([f"// Written by python3 -m fulcrum.specify from {source}; do not edit.", head, *block, model[ends[0].start():]])


def write(lib, out, cells=ROOT / "cells"):
    lib = Path(lib).resolve()
    source = lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib
    try:
        library = liberty.parse(lib.read_text())
        texts = {}
        for cell in library.find("cell"):
            name = (cell.args or [""])[0]
            models = sorted(Path(cells).glob(f"*/{name}.v")) if re.fullmatch(r"\w+", name) else []
            if len(models) != 1:
                raise SpecifyError(f"cell {name!r} at line {cell.line} has {len(models)} models under {cells}, not one")
            texts[name] = annotate(models[0].read_text(), paths(library, cell, name), source, models[0])
        if not texts:
            raise SpecifyError(f"{lib}: no cells")

        Path(out).mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (Path(out) / f"{name}.v").write_text(text)
    except OSError as error:
        raise SpecifyError(f"{error.filename}: {error.strerror}") from None
    except (UnicodeDecodeError, liberty.LibertyError) as error:
        raise SpecifyError(f"{lib}: {error}") from None
    return [Path(out) / f"{name}.v" for name in texts]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.specify", description="Add specify blocks to the cell models.")
    parser.add_argument("lib", help="Liberty file, relative to the project root")
    parser.add_argument("--out", default="build/verilog", help="output folder under build/")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    try:
        if not out.is_relative_to(ROOT / "build"):
            raise SpecifyError(f"{out}: the models must be written under {ROOT / 'build'}")
        write(ROOT / args.lib, out)
    except SpecifyError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
