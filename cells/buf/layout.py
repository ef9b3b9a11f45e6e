"""Layouts of fmx12t__buf_1 and fmx12t__buf_4."""

from pathlib import Path

from fulcrum.layout import Cell
from fulcrum.strips import GATE_SPACING

HERE = Path(__file__).resolve().parent

# widths of every device, um, NMOS and PMOS
WIDTHS = (0.42, 1.14)


# fingers of the output stage and sites of each drive
SIZES = ((1, 4), (4, 7))


def draw(fingers, sites):
    cell = Cell(f"fmx12t__buf_{fingers}", sites=sites, npc=True)
    t, r = cell.t, cell.r
    half_li, half_ct, half_gate = r["li.1"] / 2, r["ct.1"] / 2, t.gate_length / 2
    row1, _, row3 = t.contact_rows

    # Columns: an, the input gate, a shared rail, then the output fingers with X and rail contacts in turn. A gate
    # with a pad keeps GATE_SPACING from a contact whose li1 crosses the middle, and the others are at licon.11.
    first = cell.first
    input_gate = first + GATE_SPACING
    rail = input_gate + cell.near
    contacts, gates = [first, rail], [input_gate]
    x = rail
    for n in range(fingers):
        gates.append(x + cell.near)
        x = gates[-1] + (GATE_SPACING if n == 0 else cell.near)
        contacts.append(x)
    for kind, width in zip("np", WIDTHS):
        cell.diffusion(kind, contacts, gates, [width] * len(gates))
    cell.column(first, WIDTHS, "an")
    outputs = []
    for n, x in enumerate(contacts[1:]):
        if cell.column(x, WIDTHS, "X" if n % 2 else "rail"):
            outputs.append(x)

    low, _ = cell.gate_span("n", WIDTHS[0])
    _, high = cell.gate_span("p", WIDTHS[1])
    for x in gates:
        cell.gate(x, low, high)

    # A enters at the top pad row and an at the bottom one, so that an's li1 can pass under the A pad
    pin_y = t.y_track(6)
    cell.poly_contact(input_gate, row3, "A", li_reach=pin_y - half_ct)
    a_pin = t.x_track(1)
    cell.li(input_gate - half_li, pin_y - half_ct, a_pin + half_ct, pin_y + half_ct, "A")
    output_gates = gates[1:]
    cell.poly_contact(output_gates[0], row1, "an")
    cell.hli(row1, first - half_li, output_gates[0], "an")
    if fingers > 1:
        cell.box("poly", output_gates[0] - half_gate, row1 - half_gate, output_gates[-1] + half_gate, row1 + half_gate)

    # X: one finger takes a tab out to its track, more are joined on the pin's track
    x_pin = t.x_track(3)
    if len(outputs) > 1:
        cell.hli(pin_y, outputs[0] - half_li, outputs[-1] + half_li, "X")
    else:
        cell.li(outputs[0] - half_li, pin_y - half_ct, x_pin + half_ct, pin_y + half_ct, "X")

    cell.pin("A", a_pin, pin_y, "INPUT")
    cell.pin("X", x_pin, pin_y, "OUTPUT")
    return cell


def main():
    for fingers, sites in SIZES:
        cell = draw(fingers, sites)
        cell.write(HERE / f"{cell.name}.cdl", "cells/buf/layout.py")


if __name__ == "__main__":
    main()
