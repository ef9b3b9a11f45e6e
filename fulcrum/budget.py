"""Times a 25-point characterisation batch at the slow corner, for the CI budget.

The batch is one side state of one input over the whole grid, in one ngspice process, as the characteriser
runs it. Two netlists are timed: the MUX2 and two kit fa_1 cells in series, which is the size of the 4:2
compressor (56 devices).
"""

import argparse
import resource
import sys
import tempfile
import time

from . import characterise as char
from . import models
from .rules import ROOT

PAIR = """* two sky130_fd_sc_hd__fa_1 in series, the conventional 4:2 compressor
.include {fa}
.subckt fa_pair X1 X2 X3 X4 CIN VGND VNB VPB VPWR SUM CARRY COUT
X1 X1 X2 X3 VGND VNB VPB VPWR COUT s1 sky130_fd_sc_hd__fa_1
X2 s1 X4 CIN VGND VNB VPB VPWR CARRY SUM sky130_fd_sc_hd__fa_1
.ends
"""
PAIR_OUTPUTS = {"SUM": "X1^X2^X3^X4^CIN", "CARRY": "(X1^X2^X3)&X4 | (X1^X2^X3)&CIN | X4&CIN",
                "COUT": "X1&X2 | X1&X3 | X2&X3"}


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
    fa = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__fa_1.spice"
    mux = ROOT / "build" / "extracted" / "fmx12t__muxtg2_1.spice"
    for path in (fa, mux):
        if not path.is_file():
            print(f"budget: no {path.relative_to(ROOT)} (make extract, and signoff extract for the kit fa_1)", file=sys.stderr)
            return 1
    work.mkdir(parents=True, exist_ok=True)
    pair = work / "fa_pair.spice"
    pair.write_text(PAIR.format(fa=fa))
    pair_cell = char.make_description("fa_pair", {"drive": 1, "inputs": ["X1", "X2", "X3", "X4", "CIN"],
                                                  "outputs": PAIR_OUTPUTS, "settle_ns": 3}, "fulcrum/budget.py")
    mux_cell = char.description("fmx12t__muxtg2_1")
    with tempfile.TemporaryDirectory(prefix="fmx12t-models-") as scratch:
        for name, cell, netlist in (("fmx12t__muxtg2_1", mux_cell, mux), ("two fa_1", pair_cell, pair)):
            kinds = models.devices(netlist.read_text() + (fa.read_text() if netlist == pair else ""))
            model_file = models.light_include(corner["process"], kinds, scratch)
            wall, cpu, count = batch(cell, netlist, corner, work / name.replace(" ", "_"), model_file)
            print(f"budget: {name} at {corner['name']}: {count} points in {wall:.1f} s wall, {cpu:.1f} s CPU, "
                  f"{cpu / count:.2f} s a point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
