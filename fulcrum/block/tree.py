"""Wallace tree of 4:2 compressors for an N x N unsigned multiplier, with its final ripple adder.

The organization follows Investigation of a Method to Identify Energy Efficient Organization of Compression
Unit in Parallel Tree Multipliers, Chapter 3: the stage heights of equations 3.5 and 3.6 and the adder width of
equation 3.3. Rows are taken in sets of four, and a compressor chain carries on past the end of its four-bit
columns, so that its last COUT never lands as an extra bit in the next stage.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..rules import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "thesis_tables.txt"
LOW = "LO"
INPUTS = 4


class TreeError(Exception):
    pass


def stage_heights(size, inputs=INPUTS):
    """W(0) = N and W(j+1) = 2 floor(W(j)/p) + W(j) mod p, down to a height of two."""
    heights = [size]
    while heights[-1] > 2:
        height = heights[-1]

        # The recursion stalls at three, which one stage of full adders takes to two.
        heights.append(2 if height == 3 else 2 * (height // inputs) + height % inputs)
    return heights


def adder_width(size, stages):
    """Equation 3.3 for N of 6 or more."""
    return 2 * size - stages - 1


@dataclass
class Counter:
    """One compressor, full adder or half adder of the tree, with the nets on its pins."""

    kind: str
    stage: int
    column: int
    pins: dict


@dataclass
class AdderBit:
    """One column of the final adder: ha (two bits), fa (two bits and a carry), top (one bit and a carry)."""

    kind: str
    column: int
    bits: list
    carry: str | None


@dataclass
class Tree:
    size: int
    heights: list
    columns: list = field(default_factory=list)
    counters: list = field(default_factory=list)
    adder: list = field(default_factory=list)
    direct: dict = field(default_factory=dict)

    def count(self, kind):
        return sum(counter.kind == kind for counter in self.counters)

    @property
    def stages(self):
        return len(self.heights) - 1


def check_size(size):
    if isinstance(size, bool) or not isinstance(size, int):
        raise TreeError(f"size {size!r} is not a whole number of bits")
    if size < 2:
        raise TreeError(f"size {size} is below 2 bits")
    return size


def partial_products(size):
    """One row for each bit of b, each a map from column to net."""
    return [{i + j: f"pp_a{i}_b{j}" for i in range(size)} for j in range(size)]


class Builder:
    def __init__(self, size):
        self.tree = Tree(size=check_size(size), heights=stage_heights(size))
        self.serial = 0

    def net(self, stage, column, what):
        self.serial += 1
        return f"s{stage}_c{column}_{what}{self.serial}"

    def place(self, kind, stage, column, pins):
        self.tree.counters.append(Counter(kind, stage, column, pins))

    def reduce_set(self, stage, rows, width):
        """One set of up to four rows, reduced to a row of sums and a row of carries."""
        sums, carries = {}, {}
        carry_in = None
        for column in range(width):
            here = [row[column] for row in rows if column in row]
            if carry_in is None and len(here) == 4:
                carry_in = LOW

            # chain
            if carry_in is not None and len(here) >= 3:
                sum_net, carry, cout = (self.net(stage, column, what) for what in ("sum", "carry", "cout"))
                operands = here + [LOW] * (4 - len(here))
                pins = {f"X{number + 1}": operand for number, operand in enumerate(operands)}
                pins.update(CIN=carry_in, SUM=sum_net, CARRY=carry, COUT=cout)
                self.place("cmp42", stage, column, pins)
                sums[column], carries[column + 1] = sum_net, carry
                carry_in = cout
                continue
            if carry_in is not None and carry_in != LOW:
                here = here + [carry_in]
            carry_in = None

            # counters where no chain runs
            if len(here) in (2, 3):
                kind = "fa" if len(here) == 3 else "ha"
                sum_net, cout = self.net(stage, column, "sum"), self.net(stage, column, "cout")
                pins = dict(zip(("A", "B", "CIN"), here))
                pins.update(SUM=sum_net, COUT=cout)
                self.place(kind, stage, column, pins)
                sums[column], carries[column + 1] = sum_net, cout
            elif here:
                sums[column] = here[0]
        if carry_in is not None and carry_in != LOW:
            sums[width] = carry_in
        return [row for row in (sums, carries) if row]

    def stage(self, number, rows, target):
        width = 2 * self.tree.size
        sets = 1 if target == 2 and len(rows) == 3 else len(rows) // INPUTS
        out = []
        for index in range(sets):
            out += self.reduce_set(number, rows[INPUTS * index:INPUTS * (index + 1)], width)
        out += rows[INPUTS * sets:]

        # the product has 2N bits, so nothing may reach past them
        heights = column_heights(out, width + 1)
        if heights[width]:
            raise TreeError(f"stage {number}: a bit lands in column {width}, past the product")
        if max(heights) > target:
            tall = [column for column, height in enumerate(heights) if height > target]
            raise TreeError(f"stage {number}: columns {tall} hold more than W({number}) = {target} bits")
        return out

    def final_adder(self, rows):
        tree = self.tree
        columns = [[row[column] for row in rows if column in row] for column in range(2 * tree.size)]
        start = next((column for column, bits in enumerate(columns) if len(bits) == 2), None)
        if start is None:
            raise TreeError("no column holds two bits after the last stage")
        for column in range(start):
            if len(columns[column]) != 1:
                raise TreeError(f"column {column} below the adder holds {len(columns[column])} bits")
            tree.direct[column] = columns[column][0]
        carry = None
        for column in range(start, len(columns)):
            bits = columns[column]
            if len(bits) > 2:
                raise TreeError(f"column {column} enters the adder with {len(bits)} bits")
            if carry is None:
                kind = "ha" if len(bits) == 2 else None
            elif column == len(columns) - 1:
                kind = "top"
            elif len(bits) == 2:
                kind = "fa"
            else:
                kind = "ha_carry" if bits else "carry"
            if kind is None:
                raise TreeError(f"column {column} inside the adder holds {len(bits)} bits and no carry")
            tree.adder.append(AdderBit(kind, column, list(bits), carry))

            # a lone carry is the product bit itself and carries nothing on
            carry = None if kind == "carry" else f"fa_c{column}"

    def build(self):
        tree = self.tree
        rows = partial_products(tree.size)
        tree.columns.append(column_heights(rows, 2 * tree.size))
        for number, target in enumerate(tree.heights[1:], start=1):
            rows = self.stage(number, rows, target)
            tree.columns.append(column_heights(rows, 2 * tree.size))
        self.final_adder(rows)
        if tree.size >= 6 and len(tree.adder) != adder_width(tree.size, tree.stages):
            raise TreeError(f"{tree.size}x{tree.size}: the adder has {len(tree.adder)} bits, "
                            f"equation 3.3 gives {adder_width(tree.size, tree.stages)}")
        return tree


def column_heights(rows, width):
    return [sum(column in row for row in rows) for column in range(width)]


def build(size):
    return Builder(size).build()


def adder_counts(tree):
    kinds = [bit.kind for bit in tree.adder]
    return {"bits": len(tree.adder), "ha": kinds.count("ha") + kinds.count("ha_carry"), "fa": kinds.count("fa")}


# thesis comparison
ROWS = [("stages", "No. of stages"), ("cmp42", "4:2 compressor"), ("fa", "(3,2) counters"), ("ha", "(2,2) counters"),
        ("adder_bits", "Adder Size (bits)"), ("adder_fa", "(3,2) counters, final adder"),
        ("adder_ha", "(2,2) counters, final adder")]


def figures(tree):
    adder = adder_counts(tree)
    return {"stages": tree.stages, "cmp42": tree.count("cmp42"), "fa": tree.count("fa"), "ha": tree.count("ha"),
            "adder_bits": adder["bits"], "adder_fa": adder["fa"], "adder_ha": adder["ha"]}


def read_fixture(path=FIXTURE):
    """{size: {row key: value}} from the committed copy of the thesis's 4:2 columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TreeError(f"{path}: no thesis fixture") from None
    table = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in dict(ROWS) or not fields[0].isdigit() or not fields[2].isdigit():
            raise TreeError(f"{path}:{number}: not 'SIZE KEY VALUE': {line!r}")
        table.setdefault(int(fields[0]), {})[fields[1]] = int(fields[2])
    for size, row in table.items():
        missing = [key for key, _ in ROWS if key not in row]
        if missing:
            raise TreeError(f"{path}: the {size}x{size} table has no {', '.join(missing)}")
    return table


# Where our count differs from the thesis, the reason is printed with it.
REASONS = {}


def report(sizes=(8, 12), fixture=FIXTURE):
    thesis = read_fixture(fixture)
    lines, differ = [], 0
    for size in sizes:
        if size not in thesis:
            raise TreeError(f"{fixture}: no {size}x{size} table")
        tree = build(size)
        ours = figures(tree)
        lines.append(f"{size}x{size} tree, 4:2 compressors (thesis Table {2 if size == 8 else 4}, 4:2 column)")
        for stage, heights in enumerate(tree.columns):
            lines.append(f"  heights after stage {stage} (W = {tree.heights[stage]}), column 0 first: "
                         + " ".join(str(height) for height in heights))
        lines.append(f"  {'figure':34} {'ours':>6} {'thesis':>7}")
        for key, label in ROWS:
            mark = ""
            if ours[key] != thesis[size][key]:
                differ += 1
                mark = f"  differs: {REASONS.get((size, key), 'no reason known')}"
            lines.append(f"  {label:34} {ours[key]:>6} {thesis[size][key]:>7}{mark}")
    return lines, differ


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fixture", default=str(FIXTURE))
    parser.add_argument("sizes", nargs="*", type=int, default=[8, 12])
    args = parser.parse_args(argv)
    try:
        lines, differ = report(args.sizes, args.fixture)
    except TreeError as error:
        print(f"tree: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    unexplained = sum("no reason known" in line for line in lines)
    print(f"tree: {differ} figures differ from the thesis, {unexplained} without a reason")
    return 1 if unexplained else 0


if __name__ == "__main__":
    sys.exit(main())
