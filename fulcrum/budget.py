"""Times a 25-point characterisation batch at the slow corner, for the CI budget.

The batch is one side state of one input over the whole grid, in one ngspice process, as the characteriser
runs it. Two cells are timed: the MUX2 (12 devices) and the 4:2 compressor (54 devices).
"""

import argparse
import resource
import sys
import tempfile
import time

from . import characterise as char
from . import models
from .rules import ROOT

CELLS = ("fmx12t__muxtg2_1", "fmx12t__cmp42_1")


def batch(cell, netlist, corner, folder, model_file):
    """Wall and CPU seconds of one process running 25 grid points of the first side state of the first input."""
    piece = char.Piece(cell, corner, cell["inputs"][0], netlist, folder)
    first_state = piece.first[0][0]
    runs = [(first_state, point) for point in char.grid(cell)]
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    piece._stage("batch", runs, model_file)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - started, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), len(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.budget")
    parser.add_argument("--corner", default="ss_100C_1v60")
    args = parser.parse_args(argv)
    corner = models.corners()[args.corner]
    work = ROOT / "build" / "char" / "budget"
    netlists = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in CELLS}
    for path in netlists.values():
        if not path.is_file():
            print(f"budget: no {path.relative_to(ROOT)} (make extract)", file=sys.stderr)
            return 1
    work.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="fmx12t-models-") as scratch:
        for name, netlist in netlists.items():
            model_file = models.light_include(corner["process"], models.devices(netlist.read_text()), scratch)
            wall, cpu, count = batch(char.description(name), netlist, corner, work / name, model_file)
            print(f"budget: {name} at {corner['name']}: {count} points in {wall:.1f} s wall, {cpu:.1f} s CPU, "
                  f"{cpu / count:.2f} s a point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
