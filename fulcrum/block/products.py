"""Every operand pair through a multiplier netlist in Icarus, each product compared with a * b."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import netlist as netlists
from ..rules import ROOT

RUNS = ROOT / "build" / "block" / "sim"

# Each kit primitive takes 1 ns under UNIT_DELAY, and no path of the block is near 100 gates deep.
STEP_NS = 100

BENCH = """\
`timescale 1ns / 1ps
module bench;
  reg [{top}:0] a, b;
  reg oe_n;
  wire [{wide}:0] p;
  integer i, j, wrong;

  {module} dut (.a(a), .b(b), .oe_n(oe_n), .p(p));

  initial begin
    wrong = 0;
    oe_n = 0;
    for (i = 0; i < {count}; i = i + 1)
      for (j = 0; j < {count}; j = j + 1) begin
        a = i;
        b = j;
        #{step};
        if (p !== i * j) begin
          if (wrong < 5) $display("wrong a %0d b %0d p %b", i, j, p);
          wrong = wrong + 1;
        end
      end

    // the bus is released while oe_n is high
    oe_n = 1;
    #{step};
    $display("products %0d wrong %0d released %b", {count} * {count}, wrong, p);
    $finish;
  end
endmodule
"""

SUMMARY = re.compile(r"^products (\d+) wrong (\d+) released ([01xz]+)$")


class ProductError(Exception):
    pass


def ports(text, path):
    module = re.search(r"^\s*module\s+(\w+)", text, re.M)
    width = re.search(r"^\s*input\s*\[(\d+):0\]\s*a\s*;", text, re.M)
    if not module or not width:
        raise ProductError(f"{path}: no module with an input a[N:0]")
    return module.group(1), int(width.group(1)) + 1


def models(text, path, cells=ROOT / "cells", views=ROOT / "verilog"):
    """The model files of every cell that the netlist instantiates."""
    names = sorted({cell for cell, _ in netlists.CELL.findall(text)})
    if not names:
        raise ProductError(f"{path}: instantiates no fmx12t or sky130_fd_sc_hd cell")
    files, kit = [], False
    for name in names:
        if name.startswith("sky130_fd_sc_hd__"):
            kit = True
            continue
        found = [views / f"{name}.v"] if (views / f"{name}.v").is_file() else sorted(Path(cells).glob(f"*/{name}.v"))
        if len(found) != 1:
            raise ProductError(f"{path}: {name} has {len(found)} models, not one")
        files.append(found[0])
    if kit:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ProductError("PDK_ROOT is not set")
        folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        library = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
        missing = [str(one) for one in library if not one.is_file()]
        if missing:
            raise ProductError(f"no kit Verilog: {', '.join(missing)}")
        files += library
    return files


def summary(output, size):
    """The number of wrong products from the bench's printout, or an error if it is not whole."""
    found = [SUMMARY.match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ProductError(f"the simulation printed {len(found)} summary lines, not one")
    count, wrong, released = int(found[0].group(1)), int(found[0].group(2)), found[0].group(3)
    if count != 4 ** size:
        raise ProductError(f"the simulation ran {count} operand pairs, not {4 ** size}")
    if len(released) != 2 * size or set(released) != {"z"}:
        raise ProductError(f"the product bus reads {released} with oe_n high, not high impedance")
    return wrong


def check(netlist, folder=None):
    """Compile and run one netlist, and return the number of wrong products."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ProductError(f"{path}: no such netlist") from None
    module, size = ports(text, path)
    files = models(text, path)

    folder = Path(folder or RUNS / path.stem)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.v"
    bench.write_text(BENCH.format(top=size - 1, wide=2 * size - 1, module=module, count=2 ** size, step=STEP_NS))
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program),
                               str(bench), str(path), *map(str, files)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        tail = (compiled.stdout + compiled.stderr).strip().splitlines()[-5:]
        raise ProductError(f"{path}: iverilog failed:\n  " + "\n  ".join(tail))
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise ProductError(f"{path}: vvp exited {ran.returncode}")
    wrong = summary(ran.stdout, size)
    for line in ran.stdout.splitlines():
        if line.startswith("wrong "):
            print(f"  {path.name}: {line}")
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for netlist in args.netlists:
        try:
            wrong = check(netlist)
        except ProductError as error:
            print(f"products: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{netlist}: {'all products right' if not wrong else f'{wrong} products wrong'}")
        failed += bool(wrong)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
