"""Layout of fmx12t__tap_1: a p-tap to VGND and an n-tap to VPWR."""

from pathlib import Path

from fulcrum.layout import Cell

NAME = "fmx12t__tap_1"
HERE = Path(__file__).resolve().parent


def tap_column(cell, x, low, count, net, reach):
    """A tap strip with a column of contacts, ending licon.7 beyond them, and li1 to the rail."""
    r = cell.r
    size, space, end = r["licon.1"], r["licon.2"], r["licon.7"]
    top = low + 2 * end + count * size + (count - 1) * space
    cell.box("tap", x - size / 2, low, x + size / 2, top)
    for n in range(count):
        y = low + end + n * (size + space)
        cell.box("licon", x - size / 2, y, x + size / 2, y + size, net)
    first, last = low + end, top - end
    cell.vli(x, min(first - r["li.5"], reach), max(last + r["li.5"], reach), net)
    return low, top


def draw():
    # The implants swap over the taps and still run from side to side, so that they butt the neighbours' bands.
    cell = Cell(NAME, sites=1, implants=False, lvtn=True)
    t, r, w, h = cell.t, cell.r, cell.width, cell.height
    over = t.implant_overhang
    cell.box("nsdm", 0, -over, w, over)
    # The swap sits at the n-well's edge, not at the logic cells' implant edge, so that no band meets another at a corner.
    cell.box("psdm", 0, over, w, t.nwell_bottom)
    cell.box("nsdm", 0, t.nwell_bottom, w, h - over)
    cell.box("psdm", 0, h - over, w, h + over)

    x = t.x_track(0)
    tap_column(cell, x, over + r["psd.5a"], 2, "VGND", 0.0)
    tap_column(cell, x, t.psdm_bottom + r["nsd.5a"], 2, "VPWR", h)
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/tap/layout.py", cls="CORE WELLTAP")


if __name__ == "__main__":
    main()
