"""Layouts of fmx12t__and2_1 and fmx12t__and2_2."""

from pathlib import Path

from fulcrum.layout import Cell
from fulcrum.strips import GATE_SPACING

HERE = Path(__file__).resolve().parent

# widths, um, NMOS and PMOS
W_NAND = (0.84, 1.14)
W_OUT = (0.42, 1.14)

# gate to gate across the shared rail, where the NMOS widths change and poly.7 needs more than two NEAR
ACROSS = 0.475

# fingers of the output stage and sites of each drive
SIZES = ((1, 5), (2, 6))


def draw(fingers, sites):
    cell = Cell(f"fmx12t__and2_{fingers}", sites=sites, npc=True)
    t, r = cell.t, cell.r
    half_li, half_ct, half_gate = r["li.1"] / 2, r["ct.1"] / 2, t.gate_length / 2
    row1, _, row3 = t.contact_rows

    # Columns, left to right: the output fingers, a shared rail, then B, the PMOS drain y over the NMOS series
    # node, A, and the NMOS drain y under a PMOS rail contact. A gate with a pad keeps GATE_SPACING from a contact
    # whose li1 crosses its pad row, and the others are at licon.11.
    near = cell.near
    if fingers == 1:
        x_column = cell.first
        output_gates = [x_column + GATE_SPACING]
        contacts = [x_column]
    else:
        outer = cell.first
        x_column = outer + 2 * near
        output_gates = [outer + near, x_column + GATE_SPACING]
        contacts = [outer, x_column]
    rail = output_gates[-1] + near
    gate_b = output_gates[-1] + ACROSS
    middle = gate_b + GATE_SPACING
    gate_a = middle + GATE_SPACING
    drain = gate_a + near
    contacts += [rail, middle, drain]
    gates = output_gates + [gate_b, gate_a]
    for k, kind in enumerate("np"):
        cell.diffusion(kind, contacts, gates, [W_OUT[k]] * fingers + [W_NAND[k]] * 2)

    cell.column(x_column, W_OUT, "X")
    if fingers > 1:
        cell.column(contacts[0], W_OUT, "rail")
    cell.column(rail, (W_OUT[0], W_NAND[1]), "rail")
    cell.contact("p", middle, W_NAND[1], "y", reach=row1)
    cell.contact("n", drain, W_NAND[0], "y", reach=row1)
    cell.contact("p", drain, W_NAND[1], "VPWR", reach=cell.height)

    low, _ = cell.gate_span("n", W_NAND[0])
    _, high = cell.gate_span("p", W_NAND[1])
    for x in gates:
        cell.gate(x, low, high)

    # y drives the output gates from a pad at the bottom pad row, and A and B enter at the top one
    cell.poly_contact(output_gates[-1], row1, "y")
    cell.hli(row1, output_gates[-1] - half_li, drain + half_li, "y")
    if fingers > 1:
        cell.box("poly", output_gates[0] - half_gate, row1 - half_gate, output_gates[-1] + half_gate, row1 + half_gate)
    pin_y = t.y_track(6)
    b_pin = t.x_track(1) if fingers == 1 else t.x_track(2)
    a_pin = t.x_track(4) if fingers == 1 else t.x_track(5)
    for net, gate, pin in (("B", gate_b, b_pin), ("A", gate_a, a_pin)):
        cell.poly_contact(gate, row3, net, li_reach=pin_y - half_ct)
        cell.li(min(gate - half_li, pin - half_ct), pin_y - half_ct, max(gate + half_li, pin + half_ct), pin_y + half_ct, net)

    # X
    x_pin, x_y = t.x_track(0) if fingers == 1 else t.x_track(1), t.y_track(5)
    if fingers == 1:
        cell.li(x_pin - half_ct, x_y - half_ct, x_column + half_li, x_y + half_ct, "X")

    cell.pin("A", a_pin, pin_y, "INPUT")
    cell.pin("B", b_pin, pin_y, "INPUT")
    cell.pin("X", x_pin, x_y, "OUTPUT")
    return cell


def main():
    for fingers, sites in SIZES:
        cell = draw(fingers, sites)
        cell.write(HERE / f"{cell.name}.cdl", "cells/and2/layout.py")


if __name__ == "__main__":
    main()
