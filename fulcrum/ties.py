"""Checking that a cell's taps tie VPWR to its n-well and VGND to the substrate."""

import sys
from pathlib import Path

import klayout.db as db

from .rules import Rules

# The extracted netlist of a cell with no device leaves VPB and VNB as open ports, so we
# trace the tie through the drawn layers instead.
STACK = ("nwell", "tap", "licon", "li1", "mcon", "met1")
JOINS = (("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"))


class TieError(Exception):
    pass


class Nets:
    """Union-find over numbered pieces."""

    def __init__(self, count):
        self.parent = list(range(count))
        self.size = [1] * count

    def find(self, piece):
        while self.parent[piece] != piece:
            self.parent[piece] = self.parent[self.parent[piece]]
            piece = self.parent[piece]
        return piece

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if self.size[first] < self.size[second]:
            first, second = second, first
        self.parent[second] = first
        self.size[first] += self.size[second]


def _overlap(first, second):
    return first.bbox().overlaps(second.bbox()) and not (db.Region(first) & db.Region(second)).is_empty()


def _index(layout, rules, name):
    return layout.find_layer(*rules.layer(name))


def _labels(layout, top, rules, text):
    index = _index(layout, rules, "met1_label")
    if index is None:
        return []
    return [label.position() for label in db.Texts(top.begin_shapes_rec(index)).each() if label.string == text]


def faults(gds, cell, rules=None):
    """The ways the cell fails to tie its wells; empty when both are tied."""
    rules = rules or Rules()
    path = Path(gds)
    if not path.is_file():
        raise TieError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TieError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise TieError(f"{path}: no cell {cell}")
    top = layout.cell(cell)

    # merged pieces, numbered across layers
    pieces, count = {}, 0
    for name in STACK:
        index = _index(layout, rules, name)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        pieces[name] = [(count + n, polygon) for n, polygon in enumerate(region.each())]
        count += len(pieces[name])
    nets = Nets(count)

    # connections
    wells = db.Region([polygon for _, polygon in pieces["nwell"]])
    for tap_number, tap in pieces["tap"]:
        for well_number, well in pieces["nwell"]:
            if not db.Region(tap).inside(db.Region(well)).is_empty():
                nets.join(tap_number, well_number)
    for lower, upper in JOINS:
        for lower_number, lower_piece in pieces[lower]:
            for upper_number, upper_piece in pieces[upper]:
                if _overlap(lower_piece, upper_piece):
                    nets.join(lower_number, upper_number)

    # nets under the rail labels
    roots = {}
    for text in ("VPWR", "VGND"):
        points = _labels(layout, top, rules, text)
        if not points:
            raise TieError(f"{path}: {cell} has no {text} label on met1_label")
        roots[text] = {nets.find(number) for number, metal in pieces["met1"] if any(metal.inside(point) for point in points)}

    found = []
    if not any(nets.find(number) in roots["VPWR"] for number, _ in pieces["nwell"]):
        found.append("VPB is not tied: no n-tap inside an n-well reaches the VPWR label")
    if not any(nets.find(number) in roots["VGND"] and not db.Region(tap).outside(wells).is_empty() for number, tap in pieces["tap"]):
        found.append("VNB is not tied: no p-tap outside the n-well reaches the VGND label")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m fulcrum.ties GDS CELL", file=sys.stderr)
        return 2
    gds, cell = argv
    try:
        found = faults(gds, cell)
    except TieError as error:
        print(error, file=sys.stderr)
        return 2
    for fault in found:
        print(f"{cell}: {fault}")
    if not found:
        print(f"{cell}: VPB and VNB are tied")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
