"""Layout of fmx12t__tie_1."""

from pathlib import Path

from fulcrum.layout import Cell

NAME = "fmx12t__tie_1"
HERE = Path(__file__).resolve().parent

# widths, um, NMOS and PMOS. The PMOS diode takes the pull-up's width, because a change of width at the shared
# rail contact would need a wider cell.
W_DIODE = (0.42, 1.14)
W_LO = 0.42
W_HI = 1.14


def draw():
    cell = Cell(NAME, sites=3, npc=True)
    t, r = cell.t, cell.r
    half_li, half_ct = r["li.1"] / 2, r["ct.1"] / 2
    row1, _, row3 = t.contact_rows

    # Columns: ph over HI, the ph gate, both rails, the nl gate, LO under nl
    left, gate_ph, rails, gate_nl, right = (cell.first + n * cell.near for n in range(5))
    cell.diffusion("n", [left, rails, right], [gate_ph, gate_nl], [W_DIODE[0], W_LO])
    cell.diffusion("p", [left, rails, right], [gate_ph, gate_nl], [W_HI, W_DIODE[1]])
    cell.contact("n", left, W_DIODE[0], "ph", reach=row1)
    cell.contact("p", left, W_HI, "HI")
    cell.column(rails, (min(W_DIODE[0], W_LO), min(W_HI, W_DIODE[1])), "rail")
    lo_low = cell.contact("n", right, W_LO, "LO")
    cell.contact("p", right, W_DIODE[1], "nl", reach=row3)

    low, _ = cell.gate_span("n", W_LO)
    _, high = cell.gate_span("p", W_HI)
    for x in (gate_ph, gate_nl):
        cell.gate(x, low, high)

    # Each diode's drain meets its gate pad in one li1 block
    end = half_ct + r["li.5"]
    cell.poly_contact(gate_ph, row1, "ph")
    cell.li(left - half_li, row1 - end, gate_ph + half_li, row1 + end, "ph")
    cell.poly_contact(gate_nl, row3, "nl")
    cell.li(gate_nl - half_li, row3 - end, right + half_li, row3 + end, "nl")

    # Pins on short tabs to the tracks. LO's pin is a track above its contacts, because a router's via on the
    # lowest track (L1M1_PR_M) would come within m1.2 of the VGND rail.
    hi_pin, lo_pin = (t.x_track(0), t.y_track(9)), (t.x_track(2), t.y_track(2))
    cell.li(hi_pin[0] - half_ct, hi_pin[1] - half_ct, left + half_li, hi_pin[1] + half_ct, "HI")
    cell.li(right - half_li, lo_low[1], lo_pin[0] + half_ct, lo_pin[1] + half_ct, "LO")
    cell.pin("HI", *hi_pin, "OUTPUT")
    cell.pin("LO", *lo_pin, "OUTPUT")
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/tie/layout.py")


if __name__ == "__main__":
    main()
