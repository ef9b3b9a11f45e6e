"""Layout of fmx12t__muxtg2_1."""

from pathlib import Path

from fulcrum.layout import Cell

NAME = "fmx12t__muxtg2_1"
HERE = Path(__file__).resolve().parent

# widths, um
W_SEL = (0.55, 0.84)
W_DATA = (0.55, 0.84)
W_GATE = (0.55, 0.84)
W_OUT = (0.84, 1.14)


def draw():
    cell = Cell(NAME, sites=9, npc=True)
    t = cell.t
    h = cell.height
    row1, row2, row3 = t.contact_rows
    mid = cell.t.y_track(5)

    # Contact and gate columns, left to right. A contact whose li1 crosses the middle of the cell sits 0.345 um
    # from a gate with a poly contact, to keep li.3 between them. Elsewhere the pitch is 0.23 um, and the
    # pins S, A0 and A1 fall on vertical tracks.
    c_sb, g_s, c_rail0, g_a0, c_a0b, g_t0, c_m, g_t1, c_a1b, g_a1, c_rail1, g_m, c_x = (
        0.345, 0.69, 0.92, 1.15, 1.495, 1.725, 1.955, 2.185, 2.645, 2.99, 3.235, 3.465, 3.81)

    # diffusion: select inverter, data inverter, two gates, data inverter, output inverter
    contacts = [c_sb, c_rail0, c_a0b, c_m, c_a1b, c_rail1, c_x]
    gates = [g_s, g_a0, g_t0, g_t1, g_a1, g_m]
    for kind, k in (("n", 0), ("p", 1)):
        widths = [W_SEL[k], W_DATA[k], W_GATE[k], W_GATE[k], W_DATA[k], W_OUT[k]]
        cell.diffusion(kind, contacts, gates, widths)

    # source and drain contacts
    n_sb = cell.contact("n", c_sb, W_SEL[0], "sb")
    p_sb = cell.contact("p", c_sb, W_SEL[1], "sb")
    cell.vli(c_sb, n_sb[1], p_sb[3], "sb")
    for x, n_width, p_width in ((c_rail0, W_SEL[0], W_SEL[1]), (c_rail1, W_DATA[0], W_DATA[1])):
        cell.contact("n", x, n_width, "VGND", reach=0.0)
        cell.contact("p", x, p_width, "VPWR", reach=h)
    # The a0b strap runs 0.045 um right of its contacts, flush with their met1 pads, so that a router's
    # 0.29 um wide landing on A0 keeps m1.2 to it.
    for x, net, offset in ((c_a0b, "a0b", 0.045), (c_m, "m", 0.0)):
        n_li = cell.contact("n", x, W_GATE[0], net)
        p_li = cell.contact("p", x, W_GATE[1], net)
        low, high = n_li[3] - 0.135, (p_li[1] + p_li[3]) / 2
        cell.mcon(x, low, net)
        cell.mcon(x, high, net)
        cell.met1(x + offset - 0.07, low, x + offset + 0.07, high, net)
    n_a1b = cell.contact("n", c_a1b, W_GATE[0], "a1b")
    p_a1b = cell.contact("p", c_a1b, W_GATE[1], "a1b")
    cell.vli(c_a1b, n_a1b[1], p_a1b[3], "a1b")
    n_x = cell.contact("n", c_x, W_OUT[0], "X")
    p_x = cell.contact("p", c_x, W_OUT[1], "X")
    cell.vli(c_x, n_x[1], p_x[3], "X")

    # gates
    low, _ = cell.gate_span("n", W_OUT[0])
    _, high = cell.gate_span("p", W_OUT[1])
    for x in (g_s, g_a0, g_a1, g_m):
        cell.gate(x, low, high)

    # The two transmission gates cross S and sb: sb runs in poly from the lower left to the upper right,
    # S runs in li1 over it, and the drains a0b and m cross both in met1.
    half = t.gate_length / 2
    z_low, z_high = mid - half, mid + half
    cell.gate(g_t0, low, z_high)
    cell.box("poly", g_t0 - half, z_low, g_t1 + half, z_high)
    cell.gate(g_t1, z_low, high)
    cell.gate(g_t0, row3, high)
    cell.gate(g_t1, low, row1)

    # poly contacts
    cell.poly_contact(g_s, row3, "S", li_reach=t.y_track(6) - 0.085)
    cell.poly_contact(g_a0, 1.80, "A0")
    cell.poly_contact(g_t0, row1, "sb", shift=-0.01)
    cell.poly_contact(g_t0, row3, "S")
    cell.poly_contact(g_t1, row1, "S", shift=0.01)
    cell.poly_contact(g_a1, 1.95, "A1")
    cell.poly_contact(g_m, row1, "m")

    # li1 routes
    cell.hli(row1, c_sb, g_t0 - 0.01, "sb")
    cell.hli(row3, g_s, g_t1 + 0.01 + 0.085, "S")
    cell.vli(g_t1 + 0.01, row1, row3, "S")
    cell.li(c_x - 0.085, mid - 0.085, t.x_track(8) + 0.085, mid + 0.085, "X")

    # m reaches the output inverter in met1
    cell.mcon(g_m, row1, "m", along="x")
    cell.met1(c_m - 0.07, row1 - 0.115, g_m + 0.145, row1 + 0.115, "m")

    # pins
    cell.pin("S", g_s, t.y_track(6), "INPUT")
    cell.pin("A0", g_a0, mid, "INPUT")
    cell.pin("A1", g_a1, mid, "INPUT")
    cell.pin("X", t.x_track(8), mid, "OUTPUT")
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/muxtg2/layout.py")


if __name__ == "__main__":
    main()
