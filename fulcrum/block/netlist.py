"""Structural Verilog of the N x N multiplier from the tree generator, in fmx12t or in sky130_fd_sc_hd cells.

Four maps are written. fmx12t uses its compressor and a final adder of XOR-XNOR cells with an inverting
multiplexer carry chain. hd_fa is the conventional design of Energy Efficient Implementation of Modified 4:2
Compressor in High Speed Multipliers (each compressor two full adders, a full-adder ripple). hd_mux is our own
structure in kit cells, so that a gain of the fmx12t block comes from its cells and not from a better adder.
hd_fah is built from the kit's full adders made for speed: two fah_1 per compressor and a ripple of alternating
fahcon_1 and fahcin_1, whose inverted carry out and carry in need no inverter on the chain.
"""

import argparse
import re
import sys
from pathlib import Path

from .. import liberty
from . import tree as trees
from ..rules import ROOT

VARIANTS = ("fmx12t", "hd_fa", "hd_mux", "hd_fah")
SUMS = ("muxtg2", "muxs2")
LIBERTY = ROOT / "lib" / "fmx12t__tt_025C_1v80.lib"
OUT = ROOT / "build" / "block" / "netlist"

# the cells of each map, with the kit's pin names
PREFIX = {"fmx12t": "fmx12t__", "hd_fa": "sky130_fd_sc_hd__", "hd_mux": "sky130_fd_sc_hd__",
          "hd_fah": "sky130_fd_sc_hd__"}
TIE = {"fmx12t": "tie_1", "hd_fa": "conb_1", "hd_mux": "conb_1", "hd_fah": "conb_1"}

# the row cells of the plan that the fmx12t netlist must hold; taps and fills come from the flow, and second
# drives from the drive choice
ROW_CELLS = ["and2_1", "buf_4", "tie_1", "cmp42_1", "fa_1", "ha_1", "xnx2_1", "muxi2t_1", "muxtg2_1", "muxs2_1",
             "inv_1", "ebufn_1"]


class NetlistError(Exception):
    pass


class Netlist:
    def __init__(self, variant, size):
        if variant not in VARIANTS:
            raise NetlistError(f"no cell map {variant!r}; the maps are {', '.join(VARIANTS)}")
        self.variant, self.size = variant, size
        self.prefix = PREFIX[variant]
        self.instances = []
        self.wires = set()
        self.counts = {}

    def add(self, cell, pins, tag="u"):
        number = self.counts.get(tag, 0)
        self.counts[tag] = number + 1
        self.instances.append((self.prefix + cell, f"{tag}{number}", dict(pins)))
        self.wires.update(net for net in pins.values() if net is not None)

    def net(self, stem):
        number = self.counts.get("net", 0)
        self.counts["net"] = number + 1
        return f"{stem}_n{number}"

    def low(self):
        """Each tied pin has a tie cell of its own, as the flow's tie insertion would give it."""
        net = self.net("lo")
        self.add(TIE[self.variant], {"HI": None, "LO": net}, "tie")
        return net

    def cells(self):
        return [cell for cell, _, _ in self.instances]

    def text(self, module):
        size = self.size
        ports = {f"a[{bit}]" for bit in range(size)} | {f"b[{bit}]" for bit in range(size)}
        ports |= {f"p[{bit}]" for bit in range(2 * size)} | {"oe_n"}
        lines = [f"// Written by python3 -m fulcrum.block.netlist ({self.variant}); do not edit.",
                 f"module {module} (a, b, oe_n, p);",
                 f"  input [{size - 1}:0] a;", f"  input [{size - 1}:0] b;", "  input oe_n;",
                 f"  output [{2 * size - 1}:0] p;", ""]
        lines += [f"  wire {wire};" for wire in sorted(self.wires - ports)]
        lines.append("")
        for cell, name, pins in self.instances:
            wired = ", ".join(f".{pin}({net if net is not None else ''})" for pin, net in pins.items())
            lines.append(f"  {cell} {name} ({wired});")
        lines += ["endmodule", ""]
        return "\n".join(lines)


# compressor of each map
def compressor(netlist, pins):
    pins = {pin: netlist.low() if net == trees.LOW else net for pin, net in pins.items()}
    variant = netlist.variant
    if variant == "fmx12t":
        netlist.add("cmp42_1", pins, "cmp")
    elif variant == "hd_fah":
        # The first sum and CIN arrive last, so they take fah_1's fastest pins to SUM and COUT (CI, then B), and
        # X4 takes A.
        first = netlist.net("fa_s")
        netlist.add("fah_1", {"A": pins["X1"], "B": pins["X2"], "CI": pins["X3"], "SUM": first,
                              "COUT": pins["COUT"]}, "cmp")
        netlist.add("fah_1", {"A": pins["X4"], "B": pins["CIN"], "CI": first, "SUM": pins["SUM"],
                              "COUT": pins["CARRY"]}, "cmp")
    elif variant == "hd_fa":
        first = netlist.net("fa_s")
        netlist.add("fa_1", {"A": pins["X1"], "B": pins["X2"], "CIN": pins["X3"], "SUM": first,
                             "COUT": pins["COUT"]}, "cmp")
        netlist.add("fa_1", {"A": first, "B": pins["X4"], "CIN": pins["CIN"], "SUM": pins["SUM"],
                             "COUT": pins["CARRY"]}, "cmp")
    else:
        # Section III of the paper: COUT = h ? X3 : X1, CARRY = p ? CIN : X4, SUM = p ^ CIN
        h, k, pn = netlist.net("h"), netlist.net("k"), netlist.net("pn")
        netlist.add("xor2_1", {"A": pins["X1"], "B": pins["X2"], "X": h}, "cmp")
        netlist.add("xor2_1", {"A": pins["X3"], "B": pins["X4"], "X": k}, "cmp")
        netlist.add("xnor2_1", {"A": h, "B": k, "Y": pn}, "cmp")
        netlist.add("xnor2_1", {"A": pn, "B": pins["CIN"], "Y": pins["SUM"]}, "cmp")
        netlist.add("mux2_1", {"A0": pins["CIN"], "A1": pins["X4"], "S": pn, "X": pins["CARRY"]}, "cmp")
        netlist.add("mux2_1", {"A0": pins["X1"], "A1": pins["X3"], "S": h, "X": pins["COUT"]}, "cmp")


def counter(netlist, kind, pins):
    pins = {pin: netlist.low() if net == trees.LOW else net for pin, net in pins.items()}
    if kind == "fa" and netlist.variant == "hd_fah":
        # the tree's CIN holds the end of a compressor chain where there is one, so it takes the fast CI
        pins["CI"] = pins.pop("CIN")
        netlist.add("fah_1", pins, kind)
        return
    netlist.add("fa_1" if kind == "fa" else "ha_1", pins, kind)


# final adder
def adder(netlist, tree, sums):
    """The product bits of the final adder, column by column. The carry alternates in polarity from bit to bit,
    so that no inverter sits on the chain; True means that the carry net holds the carry itself."""
    out = {}
    carry, true = None, True
    fa_bits = [bit.column for bit in tree.adder if bit.kind == "fa"]
    choice = dict(zip(fa_bits, sums)) if sums else {}
    for bit in tree.adder:
        column, bits = bit.column, bit.bits
        if bit.kind == "ha":
            total, carry = netlist.net("sum"), netlist.net("carry")
            netlist.add("ha_1", {"A": bits[0], "B": bits[1], "SUM": total, "COUT": carry}, "add")
            out[column], true = total, True
        elif bit.kind == "fa":
            out[column], carry, true = full_bit(netlist, bits, carry, true, choice.get(column))
        elif bit.kind == "top":
            out[column] = top_bit(netlist, bits, carry, true)
        elif bit.kind == "ha_carry":
            incoming = positive(netlist, carry, true)
            total, carry = netlist.net("sum"), netlist.net("carry")
            netlist.add("ha_1", {"A": bits[0], "B": incoming, "SUM": total, "COUT": carry}, "add")
            out[column], true = total, True
        else:
            out[column] = positive(netlist, carry, true)
            carry = None
    return out


def positive(netlist, carry, true):
    if true:
        return carry
    net = netlist.net("carry_t")
    netlist.add("inv_1", {"A": carry, "Y": net}, "inv")
    return net


def full_bit(netlist, bits, carry, true, sum_cell):
    a, b = bits
    variant = netlist.variant
    total, out = netlist.net("sum"), netlist.net("carry")
    if variant == "hd_fa":
        carry = positive(netlist, carry, true)
        netlist.add("fa_1", {"A": a, "B": b, "CIN": carry, "SUM": total, "COUT": out}, "add")
        return total, out, True
    if variant == "hd_fah":
        # fahcon_1 takes a true carry and gives it inverted, fahcin_1 the other way round
        if true:
            netlist.add("fahcon_1", {"A": a, "B": b, "CI": carry, "SUM": total, "COUT_N": out}, "add")
        else:
            netlist.add("fahcin_1", {"A": a, "B": b, "CIN": carry, "SUM": total, "COUT": out}, "add")
        return total, out, not true

    # generate side of the carry multiplexer, in the polarity of the incoming carry
    generate = a
    if not true:
        generate = netlist.net("a_n")
        netlist.add("inv_1", {"A": a, "Y": generate}, "inv")

    if variant == "hd_mux":
        pn = netlist.net("pn")
        netlist.add("xnor2_1", {"A": a, "B": b, "Y": pn}, "add")
        netlist.add("mux2i_1", {"A0": carry, "A1": generate, "S": pn, "Y": out}, "add")
        if true:
            netlist.add("xnor2_1", {"A": pn, "B": carry, "Y": total}, "add")
        else:
            netlist.add("xor2_1", {"A": pn, "B": carry, "X": total}, "add")
        return total, out, not true

    p, pn = netlist.net("p"), netlist.net("pn")
    netlist.add("xnx2_1", {"A": a, "B": b, "X": p, "X_N": pn}, "add")
    netlist.add("muxi2t_1", {"A0": generate, "A1": carry, "S": p, "Y": out}, "add")
    if sum_cell == "muxs2":
        # Where P is high the chain's output is the carry in, inverted, so the sum needs no inverter.
        pins = {"A0": carry, "A1": out, "S": p, "S_N": pn, "X": None, "X_N": None}
        pins["X" if true else "X_N"] = total
        netlist.add("muxs2_1", pins, "add")
    elif sum_cell == "muxtg2":
        first, second = (p, pn) if true else (pn, p)
        netlist.add("muxtg2_1", {"A0": first, "A1": second, "S": carry, "X": total}, "add")
    else:
        raise NetlistError(f"no sum cell {sum_cell!r}; the sum cells are {', '.join(SUMS)}")
    return total, out, not true


def top_bit(netlist, bits, carry, true):
    """The highest column drops its carry out, so it is an XOR of its bits and the carry."""
    variant = netlist.variant
    if not bits:
        return positive(netlist, carry, true)
    terms = list(bits)
    while len(terms) > 1:
        both = netlist.net("x")
        if variant == "fmx12t":
            netlist.add("xnx2_1", {"A": terms[0], "B": terms[1], "X": both, "X_N": None}, "add")
        else:
            netlist.add("xor2_1", {"A": terms[0], "B": terms[1], "X": both}, "add")
        terms = [both] + terms[2:]
    total = netlist.net("sum")
    if variant == "fmx12t":
        netlist.add("xnx2_1", {"A": terms[0], "B": carry, "X": total if true else None,
                               "X_N": None if true else total}, "add")
    elif true:
        netlist.add("xor2_1", {"A": terms[0], "B": carry, "X": total}, "add")
    else:
        netlist.add("xnor2_1", {"A": terms[0], "B": carry, "Y": total}, "add")
    return total


# sum cells by path timing
def arc_delays(path=LIBERTY):
    """Worst of rise and fall, in ns, of each cell arc at the middle of its table."""
    try:
        library = liberty.parse(Path(path).read_text())
    except FileNotFoundError:
        raise NetlistError(f"{path}: no Liberty to time the sum cells") from None
    delays = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                for source in timing.simple.get("related_pin", "").split():
                    worst = 0.0
                    for kind in ("cell_rise", "cell_fall"):
                        index_1, index_2, rows = timing.table(kind)
                        worst = max(worst, rows[len(index_1) // 2][len(index_2) // 2])
                    key = (cell.args[0], source, pin.args[0])
                    delays[key] = max(delays.get(key, 0.0), worst)
    return delays


def choose_sums(tree, delays):
    """For each full-adder bit, the sum cell whose output settles first.

    Every adder input is taken to arrive at once, so that the choice weighs the carry chain against the P rails.
    muxtg2 takes the carry on its select and P or P_N on its data, and muxs2 takes the P pair on its select and the
    carry on each side of the chain's multiplexer as data."""
    def arc(cell, source, output):
        key = (f"fmx12t__{cell}", source, output)
        if key not in delays:
            raise NetlistError(f"the Liberty has no arc {source} to {output} of fmx12t__{cell}")
        return delays[key]

    p = max(arc("xnx2_1", pin, out) for pin in ("A", "B") for out in ("X", "X_N"))
    chain = max(arc("muxi2t_1", pin, "Y") for pin in ("A0", "A1"))
    select = arc("muxi2t_1", "S", "Y")
    tg = (arc("muxtg2_1", "S", "X"), max(arc("muxtg2_1", pin, "X") for pin in ("A0", "A1")))
    s2 = (max(arc("muxs2_1", pin, out) for pin in ("A0", "A1") for out in ("X", "X_N")),
          max(arc("muxs2_1", pin, out) for pin in ("S", "S_N") for out in ("X", "X_N")))

    choice, carry = [], 0.0
    for bit in tree.adder:
        if bit.kind != "fa":
            continue
        out = max(carry + chain, p + select)
        by_tg = max(carry + tg[0], p + tg[1])
        by_s2 = max(out + s2[0], p + s2[1])
        choice.append("muxs2" if by_s2 < by_tg else "muxtg2")
        carry = out
    return choice


# netlist reading, for the checks on a written netlist
CELL = re.compile(r"^\s*((?:sky130_fd_sc_hd|fmx12t)__\w+)\s+(\S+)\s*\(", re.M)
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*)\)\s*$", re.S)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
KEYWORDS = ("module", "input", "output", "inout", "wire", "assign", "endmodule")


def instances(text):
    """(cell, name, {pin: net}) of each instance of a structural netlist, one line or many to an instance, as the
    generator and the flow write them. An open pin reads as an empty net; the flow leaves such pins out."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = []
    for statement in body.split(";"):
        match = INSTANCE.match(statement)
        if not match or match.group(1) in KEYWORDS or match.group(1).startswith("endmodule"):
            continue
        pins = {pin: net.strip().lstrip("\\").strip() for pin, net in PIN.findall(match.group(3))}
        found.append((match.group(1), match.group(2).lstrip("\\"), pins))
    return found


def select_pairs(text):
    """Each muxs2 whose S and S_N are not the X and X_N of one xnx2, with the reason."""
    drivers = {}
    for cell, name, pins in instances(text):
        if cell.endswith("__xnx2_1"):
            for pin in ("X", "X_N"):
                if pins.get(pin):
                    drivers[pins[pin]] = (name, pin)
    wrong = []
    for cell, name, pins in instances(text):
        if not cell.endswith("__muxs2_1"):
            continue
        select, complement = drivers.get(pins.get("S")), drivers.get(pins.get("S_N"))
        if select is None or complement is None:
            wrong.append(f"{name}: S or S_N is not driven by an xnx2")
        elif select[0] != complement[0]:
            wrong.append(f"{name}: S comes from {select[0]} and S_N from {complement[0]}")
        elif (select[1], complement[1]) != ("X", "X_N"):
            wrong.append(f"{name}: S takes {select[0]}.{select[1]} and S_N takes {complement[0]}.{complement[1]}")
    return wrong


def carry_polarity(text):
    """Each fahcon_1 whose CI is not a true carry and each fahcin_1 whose CIN is not an inverted one, with the
    reason. A true carry is the COUT of ha_1, fa_1, fah_1 or fahcin_1, and an inverted one the COUT_N of fahcon_1."""
    drivers = {}
    for cell, name, pins in instances(text):
        for pin in ("COUT", "COUT_N"):
            if pins.get(pin):
                drivers[pins[pin]] = (name, pin)
    wrong = []
    for cell, name, pins in instances(text):
        kind = cell.split("__", 1)[-1]
        if kind not in ("fahcon_1", "fahcin_1"):
            continue
        pin, wanted = ("CI", "COUT") if kind == "fahcon_1" else ("CIN", "COUT_N")
        if pin not in pins:
            wrong.append(f"{name}: {kind} has no {pin} pin in the netlist")
            continue
        driver = drivers.get(pins[pin])
        if driver is None:
            wrong.append(f"{name}: {pin} ({pins[pin] or 'open'}) is not driven by a carry output")
        elif driver[1] != wanted:
            sense = "a true" if kind == "fahcon_1" else "an inverted"
            wrong.append(f"{name}: {kind} needs {sense} carry on {pin} and takes {driver[0]}.{driver[1]}")
    return wrong


def build(variant, size=8, sums=None):
    """The netlist of one map. fmx12t's sums are chosen by path timing unless `sums` names one cell for all."""
    tree = trees.build(size)
    netlist = Netlist(variant, size)

    # operand buffers and partial products
    for name in ("a", "b"):
        for bit in range(size):
            netlist.add("buf_4", {"A": f"{name}[{bit}]", "X": f"{name}_buf{bit}"}, "buf")
    # the enable of the output drivers is buffered like an operand bit
    netlist.add("buf_4", {"A": "oe_n", "X": "oe_n_buf"}, "buf")
    for j in range(size):
        for i in range(size):
            netlist.add("and2_1", {"A": f"a_buf{i}", "B": f"b_buf{j}", "X": f"pp_a{i}_b{j}"}, "pp")

    for item in tree.counters:
        if item.kind == "cmp42":
            compressor(netlist, item.pins)
        else:
            counter(netlist, item.kind, item.pins)

    chosen = None
    if variant == "fmx12t":
        fa_bits = sum(bit.kind == "fa" for bit in tree.adder)
        if sums is None:
            chosen = choose_sums(tree, arc_delays())
        elif sums in SUMS:
            chosen = [sums] * fa_bits
        else:
            raise NetlistError(f"no sum cell {sums!r}; the sum cells are {', '.join(SUMS)}")
    product = dict(tree.direct)
    product.update(adder(netlist, tree, chosen))

    # output drivers on the shared result bus
    for column in range(2 * size):
        if column not in product:
            raise NetlistError(f"product bit {column} has no driver")
        netlist.add("ebufn_1", {"A": product[column], "TE_B": "oe_n_buf", "Z": f"p[{column}]"}, "out")
    return netlist, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--size", type=int, default=8)
    parser.add_argument("--sums", choices=SUMS, help="one sum cell for every fmx12t bit instead of the timed choice")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for variant in args.variants:
            netlist, chosen = build(variant, args.size, args.sums if variant == "fmx12t" else None)
            suffix = f"_{args.sums}" if args.sums and variant == "fmx12t" else ""
            path = out / f"mult{args.size}_{variant}{suffix}.v"
            path.write_text(netlist.text(f"mult{args.size}"))
            cells = {}
            for cell in netlist.cells():
                cells[cell] = cells.get(cell, 0) + 1
            print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {len(netlist.instances)} cells")
            print("  " + ", ".join(f"{cell.split('__')[-1]} {count}" for cell, count in sorted(cells.items())))
            if chosen is not None:
                print(f"  sum cells from bit {min(b.column for b in trees.build(args.size).adder if b.kind == 'fa')}"
                      f" up: {' '.join(chosen)}")
    except (NetlistError, trees.TreeError, liberty.LibertyError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
