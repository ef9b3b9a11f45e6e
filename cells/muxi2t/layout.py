"""Layout of fmx12t__muxi2t_1."""

from pathlib import Path

from fulcrum.layout import Cell

NAME = "fmx12t__muxi2t_1"
HERE = Path(__file__).resolve().parent

# widths, um
W_SEL = (0.64, 0.84)
W_BRANCH = (0.84, 1.14)


def draw():
    cell = Cell(NAME, sites=7, npc=True)
    r, t, h = cell.r, cell.t, cell.height
    row1, row2, row3 = t.contact_rows
    half = t.gate_length / 2
    half_li = r["li.1"] / 2
    pad_x = r["licon.1"] / 2 + r["licon.8"]
    pad_y = r["licon.1"] / 2 + r["licon.8a"]
    pad_li = r["licon.1"] / 2 + r["li.5"]

    # Contact and gate columns, left to right: select inverter, A0 branch (enable, data), Y, A1 branch (data,
    # enable). The series nodes n0/p0 and n1/p1 have no contact, and their columns carry the S and sb routes
    # past Y. Y sits at least 0.34 um from the data gates, to keep li.3 between its li1 and their pads.
    c_sb, g_s, c_rail0, g_e0, g_a0, c_y, g_a1, g_e1, c_rail1 = (
        0.345, 0.69, 0.92, 1.19, 1.61, 1.95, 2.295, 2.655, 2.885)
    node_0 = (g_e0 + g_a0) / 2
    node_1 = (g_a1 + g_e1) / 2

    # diffusion
    for kind, k in (("n", 0), ("p", 1)):
        cell.diffusion(kind, [c_sb, c_rail0], [g_s], [W_SEL[k]])
        cell.stack(kind, c_rail0, c_rail1, [g_e0, g_a0, g_a1, g_e1], W_BRANCH[k], beside=g_s)

    # S and sb cross Y in two li1 channels, one between the NMOS contacts and VGND, one between the PMOS
    # contacts and VPWR. The Y contacts are cut short to clear them, which leaves the NMOS one a single licon.
    channel = t.rail_li1 / 2 + r["li.3"] + half_li
    y_low, y_high = channel, h - channel
    clear = half_li + r["li.3"]

    # source and drain contacts
    n_sb = cell.contact("n", c_sb, W_SEL[0], "sb")
    p_sb = cell.contact("p", c_sb, W_SEL[1], "sb")
    cell.vli(c_sb, n_sb[1], p_sb[3], "sb")
    for x, n_width, p_width in ((c_rail0, W_SEL[0], W_SEL[1]), (c_rail1, W_BRANCH[0], W_BRANCH[1])):
        cell.contact("n", x, n_width, "VGND", reach=0.0)
        cell.contact("p", x, p_width, "VPWR", reach=h)
    n_y = cell.contact_within("n", c_y, W_BRANCH[0], "Y", floor=y_low + clear)
    p_y = cell.contact_within("p", c_y, W_BRANCH[1], "Y", ceiling=y_high - clear)
    cell.vli(c_y, n_y[1], p_y[3], "Y")

    # gates
    n_low, _ = cell.gate_span("n", W_SEL[0])
    _, p_high = cell.gate_span("p", W_SEL[1])
    cell.gate(g_s, n_low, p_high)
    low, _ = cell.gate_span("n", W_BRANCH[0])
    _, high = cell.gate_span("p", W_BRANCH[1])
    for x in (g_a0, g_a1):
        cell.gate(x, low, high)

    # The A0 enable gate is split. Its NMOS half takes sb from a pad pushed left of the A0 pad and above the
    # S pad, and its PMOS half takes S in poly from the select gate, over that pad.
    shift_0 = g_a0 - 2 * pad_x - r["poly.2"] - g_e0
    y_e0 = row1 + 2 * pad_y + r["poly.2"]
    y_bridge = y_e0 + pad_y + r["poly.2"]
    cell.gate(g_e0, low, y_e0)
    cell.gate(g_e0, y_bridge, high)
    cell.box("poly", g_s - half, y_bridge, g_e0 + half, y_bridge + t.gate_length)

    # The A1 enable gate is split at the outer rows, with its pads pushed right to clear the A1 pad.
    shift_1 = g_a1 + 2 * pad_x + r["poly.2"] - g_e1
    cell.gate(g_e1, low, row1)
    cell.gate(g_e1, row3, high)

    # poly contacts
    pin_s = t.y_track(4)
    cell.poly_contact(g_s, row1, "S", li_reach=pin_s + half_li)
    cell.poly_contact(g_e0, y_e0, "sb", shift=shift_0, li_reach=row3)
    cell.poly_contact(g_a0, row2, "A0")
    cell.poly_contact(g_a1, row2, "A1")
    cell.poly_contact(g_e1, row1, "S", shift=shift_1)
    cell.poly_contact(g_e1, row3, "sb", shift=shift_1)

    # S: row 1, down the n0 column, under Y and up the n1 column. The last piece of each route is as tall as
    # the E1 pad, because a thinner one leaves a li.3 notch between the pad and the column.
    cell.hli(row1, g_s, node_0 + half_li, "S")
    cell.channel("S", row1, y_low, node_0, node_1, g_e1 + shift_1, pad_li)

    # sb: row 3, up the p0 column, over Y and down the p1 column
    cell.hli(row3, c_sb, node_0 + half_li, "sb")
    cell.channel("sb", row3, y_high, node_0, node_1, g_e1 + shift_1, pad_li)

    # pins
    pin_a1 = t.x_track(5)
    pin_y = (t.x_track(4), t.y_track(3))
    cell.hli(row2, g_a1, pin_a1 + half_li, "A1")
    cell.hli(pin_y[1], c_y, pin_y[0] + half_li, "Y")
    cell.pin("S", g_s, pin_s, "INPUT")
    cell.pin("A0", g_a0, row2, "INPUT")
    cell.pin("A1", pin_a1, row2, "INPUT")
    cell.pin("Y", *pin_y, "OUTPUT")
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/muxi2t/layout.py")


if __name__ == "__main__":
    main()
