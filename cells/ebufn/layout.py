"""Layouts of fmx12t__ebufn_1 and fmx12t__ebufn_2."""

from pathlib import Path

from fulcrum.layout import Cell
from fulcrum.strips import GATE_SPACING, STRIP_GAP

HERE = Path(__file__).resolve().parent

# widths of the clocked inverter, um, NMOS and PMOS
W_STACK = (0.84, 1.14)

# fingers of the clocked inverter, sites, and the widths of the input and enable inverters
SIZES = ((1, 7, (0.55, 0.84), (0.42, 0.42)), (2, 8, (0.84, 1.14), (0.42, 0.84)))


def draw(fingers, sites, w_input, w_enable):
    cell = Cell(f"fmx12t__ebufn_{fingers}", sites=sites, npc=True)
    r, t, h = cell.r, cell.t, cell.height
    row1, row2, row3 = t.contact_rows
    half = t.gate_length / 2
    half_li, half_ct = r["li.1"] / 2, r["ct.1"] / 2
    pad_x = r["licon.1"] / 2 + r["licon.8"]
    pad_y = r["licon.1"] / 2 + r["licon.8a"]
    pad_li = r["licon.1"] / 2 + r["li.5"]
    near = cell.near

    # Columns, left to right: the enable inverter, then the clocked inverter from its rail contact to Z. The rail
    # contact sits far enough from the TE_B gate that the wide stack diffusion clears that gate by poly.4 and
    # still encloses a full column of contacts.
    c_te = cell.first
    g_tb = c_te + GATE_SPACING
    c_rail0 = g_tb + half + r["poly.4"] + cell.edge()
    g_e0 = c_rail0 + near
    g_d0 = g_e0 + half + pad_x + r["poly.2"]
    c_z = g_d0 + near
    if fingers == 1:
        # the input inverter is a strip of its own, with the ab pad on its drain column
        c_ab = c_z + STRIP_GAP
        g_a = c_ab + pad_x + r["poly.2"] + half
        c_rail1 = g_a + near
        stack_gates, stack_end = [g_e0, g_d0], c_z
        input_contacts, input_gate = [c_ab, c_rail1], g_a
    else:
        # the second finger mirrors the first, and the input inverter shares its rail contact
        g_d1 = c_z + GATE_SPACING
        g_e1 = g_d1 + t.gate_length + r["poly.2"]
        shift = g_d1 + 2 * pad_x + r["poly.2"] - g_e1
        c_rail1 = g_e1 + near
        g_a = max(c_rail1 + near, g_e1 + shift + 2 * pad_x + r["poly.2"])
        c_ab = g_a + GATE_SPACING
        node_0, node_1 = (g_e0 + g_d0) / 2, (g_d1 + g_e1) / 2
        stack_gates, stack_end = [g_e0, g_d0, g_d1, g_e1], c_rail1
        input_contacts, input_gate = [c_rail1, c_ab], g_a

    # diffusion
    for k, kind in enumerate("np"):
        cell.diffusion(kind, [c_te, c_rail0], [g_tb], [w_enable[k]])
        cell.stack(kind, c_rail0, stack_end, stack_gates, W_STACK[k])
        cell.diffusion(kind, input_contacts, [input_gate], [w_input[k]])

    # source and drain contacts
    cell.column(c_te, w_enable, "te")
    cell.column(c_rail0, W_STACK, "rail")
    cell.column(c_rail1, w_input, "rail")
    cell.column(c_ab, w_input, "ab")
    if fingers == 1:
        cell.column(c_z, W_STACK, "Z")
    else:
        # te and TE_B cross Z in li1 channels next to the rails, so the Z contacts are cut short
        channel = t.rail_li1 / 2 + r["li.3"] + half_li
        y_low, y_high = channel, h - channel
        clear = half_li + r["li.3"]
        n_z = cell.contact_within("n", c_z, W_STACK[0], "Z", floor=y_low + clear)
        p_z = cell.contact_within("p", c_z, W_STACK[1], "Z", ceiling=y_high - clear)
        cell.vli(c_z, n_z[1], p_z[3], "Z")

    # gates
    low, _ = cell.gate_span("n", W_STACK[0])
    _, high = cell.gate_span("p", W_STACK[1])
    enable_low, _ = cell.gate_span("n", w_enable[0])
    _, enable_high = cell.gate_span("p", w_enable[1])
    input_low, _ = cell.gate_span("n", w_input[0])
    _, input_high = cell.gate_span("p", w_input[1])
    cell.gate(g_tb, enable_low, enable_high)
    cell.gate(g_d0, low, high)
    cell.gate(g_a, input_low, input_high)

    # The left enable gate is split. Its NMOS half takes te from a pad at the lower row, and its PMOS half
    # takes TE_B in poly from the enable inverter's gate, over the rail contact.
    y_bridge = row1 + pad_y + r["poly.2"]
    cell.gate(g_e0, low, row1)
    cell.gate(g_e0, y_bridge, high)
    cell.box("poly", g_tb - half, y_bridge, g_e0 + half, y_bridge + t.gate_length)
    cell.poly_contact(g_e0, row1, "te")

    # TE_B
    pin_tb = (t.x_track(1), t.y_track(6))
    cell.poly_contact(g_tb, row3, "TE_B", li_reach=pin_tb[1] - half_ct)
    cell.li(g_tb - half_li, pin_tb[1] - half_ct, pin_tb[0] + half_ct, pin_tb[1] + half_ct, "TE_B")

    # ab reaches the left data gate in poly under Z
    if fingers == 1:
        cell.box("poly", g_d0 - half, row2 - half, c_ab, row2 + half)
        cell.poly_contact(c_ab, row2, "ab")
    else:
        cell.gate(g_d1, low, high)
        cell.box("poly", g_d0 - half, row2 - half, g_d1 + half, row2 + half)
        cell.poly_contact(g_d1, row2, "ab")
        cell.hli(row2, g_d1, c_ab, "ab")

    # te: row 1 to the left enable pad
    cell.hli(row1, c_te, g_e0, "te")

    if fingers == 2:
        # The right enable gate is split at the outer rows, with its pads pushed right to clear the ab pad. te
        # runs down the left series node, under Z and up the right one, and TE_B the same way over Z. A piece
        # of route that meets a pad from the side is as tall as the pad, because a thinner one leaves a li.3 notch.
        cell.gate(g_e1, low, row1)
        cell.gate(g_e1, row3, high)
        cell.poly_contact(g_e1, row1, "te", shift=shift)
        cell.poly_contact(g_e1, row3, "TE_B", shift=shift)

        cell.li(g_e0, row1 - pad_li, node_0 + half_li, row1 + half_li, "te")
        cell.channel("te", row1, y_low, node_0, node_1, g_e1 + shift, pad_li)

        cell.hli(row3, g_tb, node_0 + half_li, "TE_B")
        cell.channel("TE_B", row3, y_high, node_0, node_1, g_e1 + shift, pad_li)

    # A
    pin_a = (t.x_track(6), t.y_track(3))
    cell.poly_contact(g_a, row1, "A", li_reach=pin_a[1] - half_ct)
    cell.li(min(g_a - half_li, pin_a[0] - half_ct), pin_a[1] - half_ct,
            max(g_a + half_li, pin_a[0] + half_ct), pin_a[1] + half_ct, "A")

    # Z leaves at the middle row, between the te and TE_B routes
    pin_z = (t.x_track(3), t.y_track(5))
    cell.hli(pin_z[1], pin_z[0] - half_ct, c_z + half_li, "Z")

    cell.pin("A", *pin_a, "INPUT")
    cell.pin("TE_B", *pin_tb, "INPUT")
    cell.pin("Z", *pin_z, "OUTPUT")
    return cell


def main():
    for size in SIZES:
        cell = draw(*size)
        cell.write(HERE / f"{cell.name}.cdl", "cells/ebufn/layout.py")


if __name__ == "__main__":
    main()
