"""Layouts of fmx12t__ha_1 and fmx12t__ha_2."""

from pathlib import Path

from fulcrum.layout import Cell
from fulcrum.strips import Contact as C, Gate, Strips

HERE = Path(__file__).resolve().parent

# widths, um, NMOS and PMOS: transmission gates, then the inverters and every finger of the output inverters
W_GATE = (0.55, 0.84)
W_DRIVE = (0.84, 1.14)
W_OUT = (0.84, 1.14)

# fingers of each output inverter and sites of each drive
SIZES = ((1, 19), (2, 21))


def G(n, p=None, widths=W_GATE, **options):
    return Gate(n, p, widths=widths, **options)


def output(net, node, fingers):
    if fingers == 1:
        return (C("rail"), G(node, widths=W_OUT), C(net, pin="OUTPUT"))
    return (C("rail"), G(node, widths=W_OUT), C(net, pin="OUTPUT"), G(node, widths=W_OUT), C("rail"))


def draw(fingers, sites):
    cell = Cell(f"fmx12t__ha_{fingers}", sites=sites, npc=True)
    rows = Strips(cell)

    # COUT, bb, ab, cn = A ? bb : ab, sn = A ? bt : bb, bt and SUM
    # Both pairs carry their two pads on the second gate. The first gate of the cn pair sits too close to the ab
    # contact for a second mcon of ab, and ab must reach both pairs on the same side of the crossing.
    rows.strip(*output("COUT", "cn", fingers)[::-1],
               G("B", widths=W_DRIVE, pin="INPUT"), C("bb"), G("B", widths=W_DRIVE), C("rail"),
               G("A", widths=W_DRIVE, pin="INPUT"), C("ab"),
               G("ab", "A", pads="second"), C("cn"), G("A", "ab"), C("bb"),
               G("ab", "A", pads="second"), C("sn"), G("A", "ab"), C("bt"),
               G("bb", widths=W_DRIVE), *output("SUM", "sn", fingers))

    rows.place()
    rows.draw()
    rows.route()
    return cell


def main():
    for fingers, sites in SIZES:
        cell = draw(fingers, sites)
        cell.write(HERE / f"{cell.name}.cdl", "cells/ha/layout.py")


if __name__ == "__main__":
    main()
