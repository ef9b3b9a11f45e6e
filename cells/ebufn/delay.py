"""Delays of an extracted three-state buffer at tt: python3 cells/ebufn/delay.py NETLIST [NETLIST ...]"""

import os
import re
import subprocess
import sys
from pathlib import Path

from fulcrum.models import kit_models
from fulcrum.rules import ROOT

VDD = 1.8
LOAD = 5e-15
# a 50 ps edge between 20% and 80%, as a straight ramp from rail to rail
RAMP = 0.05 / 0.6
ARCS = ("a_rise", "a_fall", "enable_rise", "enable_fall")


def pwl(points):
    return " ".join(f"{time:.6g}n {value:g}" for time, value in points)


def deck(netlist, cell, ports):
    nodes = {"A": "a", "TE_B": "teb", "Z": "z", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    high, half = VDD, VDD / 2
    te_b = pwl([(0, high), (1.0, high), (1.0 + RAMP, 0), (7.0, 0), (7.0 + RAMP, high), (9.0, high), (9.0 + RAMP, 0)])
    a = pwl([(0, high), (3.0, high), (3.0 + RAMP, 0), (5.0, 0), (5.0 + RAMP, high), (8.0, high), (8.0 + RAMP, 0)])

    # Two switches hold Z at the rail opposite to where it is going, and let go 20 ps before each TE_B edge.
    hold_low = pwl([(0, 1), (0.98, 1), (0.981, 0)])
    hold_high = pwl([(0, 0), (8.5, 0), (8.501, 1), (8.98, 1), (8.981, 0)])
    return f"""* {cell}: A to Z with TE_B low, and TE_B falling to Z from the opposite rail
.lib {kit_models() / "sky130.lib.spice"} tt
.include {netlist}
.option temp=25
vdd vdd 0 {VDD}
vte_b teb 0 pwl({te_b})
va a 0 pwl({a})
x1 {" ".join(nodes[port] for port in ports)} {cell}
cz z 0 {LOAD}
.model hold sw vt=0.5 vh=0 ron=10 roff=1e13
vhold_low hold_low 0 pwl({hold_low})
vhold_high hold_high 0 pwl({hold_high})
s_low z 0 hold_low 0 hold
vtop top 0 {VDD}
s_high z top hold_high 0 hold
.tran 1p 10.5n
.meas tran enable_rise trig v(teb) val={half} fall=1 targ v(z) val={half} rise=1
.meas tran a_fall trig v(a) val={half} fall=1 targ v(z) val={half} fall=1
.meas tran a_rise trig v(a) val={half} rise=1 targ v(z) val={half} rise=2
.meas tran enable_fall trig v(teb) val={half} fall=2 targ v(z) val={half} fall=2
.meas tran start_low find v(z) at=0.99n
.meas tran start_high find v(z) at=8.99n
.end
"""


def measure(netlist):
    netlist = Path(netlist).resolve()
    found = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", netlist.read_text(), re.I | re.M)
    if not found:
        raise SystemExit(f"{netlist}: no .subckt line")
    cell, ports = found.group(1), found.group(2).split()
    folder = ROOT / "build" / "ebufn" / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "delay.sp").write_text(deck(netlist, cell, ports))
    log = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"}).stdout
    (folder / "delay.log").write_text(log)
    values = {}
    for name in (*ARCS, "start_low", "start_high"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SystemExit(f"{cell}: no {name} in {folder / 'delay.log'}")
        values[name] = float(match.group(1))

    # Z must start each TE_B edge at its rail, or the enable delay is too short
    if values["start_low"] > 0.01 * VDD or values["start_high"] < 0.99 * VDD:
        raise SystemExit(f"{cell}: Z was not held at the rail before TE_B fell")
    return cell, values


def main():
    print("| Cell | " + " | ".join(ARCS) + " | worst |")
    for netlist in sys.argv[1:]:
        cell, values = measure(netlist)
        delays = [values[arc] * 1e12 for arc in ARCS]
        print(f"| {cell} | " + " | ".join(f"{delay:.1f}" for delay in delays) + f" | {max(delays):.1f} |")


if __name__ == "__main__":
    main()
