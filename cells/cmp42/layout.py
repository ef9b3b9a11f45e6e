"""Layout of fmx12t__cmp42_1."""

from pathlib import Path

from fulcrum.layout import Cell
from fulcrum.strips import Contact as C, Gate, Strips

NAME = "fmx12t__cmp42_1"
HERE = Path(__file__).resolve().parent
SITES = 51

# widths, um, NMOS and PMOS: transmission gates and select inverters, inverters that drive a node through a
# transmission gate or a long select line, and the output inverters
W_GATE = (0.55, 0.84)
W_DRIVE = (0.84, 1.14)
W_OUT = (0.84, 1.14)


def G(n, p=None, widths=W_GATE, **options):
    return Gate(n, p, widths=widths, **options)


def draw():
    cell = Cell(NAME, sites=SITES, npc=True)
    rows = Strips(cell)

    # x2b
    rows.strip(C("x2b"), G("X2", widths=W_DRIVE, pin="INPUT"), C("rail"))
    # x1b and x2t, h = X1 ^ X2, oi = h ? x3b : x2b, x3b and COUT
    rows.strip(C("x1b"), G("X1", pin="INPUT"), C("rail"), G("x2b", widths=W_DRIVE), C("x2t"), G("x1b", "X1"), C("h"),
               G("X1", "x1b"), C("x2b"), G("hn", "h"), C("oi"), G("h", "hn"), C("x3b"), G("X3", pin="INPUT"), C("rail"),
               G("oi", widths=W_OUT), C("COUT", pin="OUTPUT"))
    # hn and kn, pi = h ? kn : k
    rows.strip(C("hn"), G("h", widths=W_DRIVE), C("rail"), G("k", widths=W_DRIVE), C("kn"), G("h", "hn", pads="second"),
               C("pi"), G("hn", "h"), C("k"))
    # pn and p
    rows.strip(C("pn"), G("pi", widths=W_DRIVE), C("rail"), G("pn", widths=W_DRIVE), C("p"))
    # x4t, k = X3 ^ X4, ci = p ? cinb : x4b, si = p ? cint : cinb, cint and SUM
    rows.strip(C("rail"), G("x4b", widths=W_DRIVE), C("x4t"), G("x3b", "X3"), C("k"), G("X3", "x3b"), C("x4b"),
               G("pn", "p"), C("ci"), G("p", "pn"), C("cinb"), G("pn", "p"), C("si"), G("p", "pn"), C("cint"),
               G("cinb", widths=W_DRIVE), C("rail"), G("si", widths=W_OUT), C("SUM", pin="OUTPUT"))
    # x4b and cinb
    rows.strip(C("x4b"), G("X4", widths=W_DRIVE, pin="INPUT"), C("rail"), G("CIN", widths=W_DRIVE, pin="INPUT"), C("cinb"))
    # CARRY
    rows.strip(C("CARRY", pin="OUTPUT"), G("ci", widths=W_OUT), C("rail"))

    rows.place()
    rows.draw()
    rows.route()
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/cmp42/layout.py")


if __name__ == "__main__":
    main()
