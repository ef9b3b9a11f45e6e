"""Layouts of fmx12t__inv_1 and fmx12t__inv_4."""

from pathlib import Path

from fulcrum.layout import Cell

HERE = Path(__file__).resolve().parent

# widths of every finger, um, NMOS and PMOS
WIDTHS = (0.42, 1.14)

# fingers of the output stage and sites of each drive
SIZES = ((1, 3), (4, 5))


def draw(fingers, sites):
    cell = Cell(f"fmx12t__inv_{fingers}", sites=sites, npc=True)
    t, r = cell.t, cell.r
    half_li, half_ct = r["li.1"] / 2, r["ct.1"] / 2
    row1 = t.contact_rows[0]

    # Rails at the even columns and Y at the odd ones, so that the folded fingers share every contact
    contacts = [cell.first + 2 * n * cell.near for n in range(fingers + 1)]
    gates = [x + cell.near for x in contacts[:-1]]
    for kind, width in zip("np", WIDTHS):
        cell.diffusion(kind, contacts, gates, [width] * fingers)
    outputs = []
    for n, x in enumerate(contacts):
        line = cell.column(x, WIDTHS, "Y" if n % 2 else "rail")
        if line:
            outputs.append(x)

    low, _ = cell.gate_span("n", WIDTHS[0])
    _, high = cell.gate_span("p", WIDTHS[1])
    for x in gates:
        cell.gate(x, low, high)

    # The A pad sits over a rail column, whose li1 stays in the diffusion, and a poly bar as tall as the pad
    # joins it to every gate. The pad's poly fills the whole gap between its two gates, to avoid notches.
    pad_x = contacts[0] if fingers == 1 else t.x_track(2)
    end = half_ct + r["licon.8a"]
    left = min(pad_x - half_ct - r["licon.8"], gates[0] - t.gate_length / 2)
    cell.box("poly", left, row1 - end, gates[-1] + t.gate_length / 2, row1 + end)
    pin_y = t.y_track(4)
    pin_x = t.x_track(0) if fingers == 1 else pad_x
    cell.poly_contact(pad_x, row1, "A", li_reach=pin_y + half_ct)
    cell.li(min(pad_x, pin_x) - half_ct, row1 - half_li, max(pad_x, pin_x) + half_ct, pin_y + half_ct, "A")

    # Y: the odd columns joined on a track below the PMOS rail contacts
    y_line = t.y_track(6)
    if len(outputs) > 1:
        cell.hli(y_line, outputs[0] - half_li, outputs[-1] + half_li, "Y")

    cell.pin("A", pin_x, pin_y, "INPUT")
    cell.pin("Y", t.x_track(1), y_line, "OUTPUT")
    return cell


def main():
    for fingers, sites in SIZES:
        cell = draw(fingers, sites)
        cell.write(HERE / f"{cell.name}.cdl", "cells/inv/layout.py")


if __name__ == "__main__":
    main()
