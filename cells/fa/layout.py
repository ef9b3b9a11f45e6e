"""Layouts of fmx12t__fa_1 and fmx12t__fa_2."""

from pathlib import Path

from fulcrum.layout import Cell
from fulcrum.strips import Contact as C, Gate, Strips

HERE = Path(__file__).resolve().parent

# widths, um, NMOS and PMOS: transmission gates, inverters that drive a select line or a node through a
# transmission gate, and the output inverters
W_GATE = (0.55, 0.84)
W_DRIVE = (0.84, 1.14)
W_OUT = (0.84, 1.14)

# Every net's met1 track. The plan was fixed here before the track search kept room for a router's tall landing
# (L1M1_PR_M) on a pin, and it meets that rule too, so it stays and the figures of the notes stay with it.
TRACKS = {"sn": 1, "ab": 2, "con": 2, "bb": 4, "hn": 4, "B": 4, "SUM": 5, "COUT": 5, "A": 6, "CIN": 6, "h": 8,
          "cb": 10}

# fingers of each output inverter and sites of each drive
SIZES = ((1, 27), (2, 28))


def G(n, p=None, widths=W_GATE, **options):
    return Gate(n, p, widths=widths, **options)


def draw(fingers, sites):
    cell = Cell(f"fmx12t__fa_{fingers}", sites=sites, npc=True)
    rows = Strips(cell)

    # bt, h = A ^ B, bb, ab, con = h ? cb : ab, sn = h ? ct : cb, ct and cb
    rows.strip(C("rail"), G("bb", widths=W_DRIVE), C("bt"), G("ab", "A"), C("h"), G("A", "ab"), C("bb"),
               G("B", widths=W_DRIVE, pin="INPUT"), C("rail"), G("A", widths=W_DRIVE, pin="INPUT"), C("ab"),
               G("hn", "h"), C("con"), G("h", "hn"), C("cb"), G("hn", "h"), C("sn"), G("h", "hn"), C("ct"),
               G("cb", widths=W_DRIVE), C("rail"), G("CIN", widths=W_DRIVE, pin="INPUT"), C("cb"))

    # hn and the output inverters
    if fingers == 1:
        rows.strip(C("hn"), G("h", widths=W_DRIVE), C("rail"), G("sn", widths=W_OUT), C("SUM", pin="OUTPUT"))
        rows.strip(C("COUT", pin="OUTPUT"), G("con", widths=W_OUT), C("rail"))
    else:
        rows.strip(C("hn"), G("h", widths=W_DRIVE), C("rail"), G("sn", widths=W_OUT), C("SUM", pin="OUTPUT"),
                   G("sn", widths=W_OUT), C("rail"), G("con", widths=W_OUT), C("COUT", pin="OUTPUT"),
                   G("con", widths=W_OUT), C("rail"))

    rows.place()
    rows.draw()
    rows.route(TRACKS)
    return cell


def main():
    for fingers, sites in SIZES:
        cell = draw(fingers, sites)
        cell.write(HERE / f"{cell.name}.cdl", "cells/fa/layout.py")


if __name__ == "__main__":
    main()
