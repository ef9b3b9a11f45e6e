"""Layouts of the fill cells fmx12t__fill_1, _2, _4 and _8: rails and wells only."""

from pathlib import Path

from fulcrum.layout import Cell

HERE = Path(__file__).resolve().parent
SIZES = (1, 2, 4, 8)


def draw(sites):
    return Cell(f"fmx12t__fill_{sites}", sites=sites, implants=False, lvtn=False)


def main():
    for sites in SIZES:
        draw(sites).write(HERE / "fmx12t__fill.cdl", "cells/fill/layout.py", cls="CORE SPACER")


if __name__ == "__main__":
    main()
