"""Layout of fmx12t__xnx2_1."""

from pathlib import Path

from fulcrum.layout import Cell

NAME = "fmx12t__xnx2_1"
HERE = Path(__file__).resolve().parent

# widths, um
W_NOR = (0.64, 1.14)
W_AOI = (0.84, 1.14)
W_NAND = (0.84, 0.84)
W_OAI = (0.84, 1.14)
# rows of the rail contacts that a strap crosses
W_CUT = (0.64, 0.84)


def draw():
    cell = Cell(NAME, sites=13, npc=True)
    t, r, h = cell.t, cell.r, cell.height
    half_li, half_ct, half_gate = r["li.1"] / 2, r["ct.1"] / 2, t.gate_length / 2
    low_line, mid_line, high_line = t.y_track(4), t.y_track(5), t.y_track(6)

    # Columns, left to right: AOI21 (nor, B, A), NOR2 (A, B) and NAND2 (B, A) sharing a rail contact, OAI21
    # (A, B, nand). The pitch is 0.43 um except beside the X and X_N verticals, where the nor and nand pads
    # need room, and at the NOR2 to NAND2 contact, where the widths change and poly.7 needs 0.475 um.
    aoi = [0.26, 0.715, 1.145, 1.575]
    aoi_gates = [0.475, 0.93, 1.36]
    core = [2.095, 2.525, 2.975, 3.43, 3.86]
    core_gates = [2.31, 2.74, 3.215, 3.645]
    oai = [4.38, 4.81, 5.24, 5.67]
    oai_gates = [4.595, 5.025, 5.455]
    g_xr, g_xb, g_xa = aoi_gates
    g_ra, g_rb, g_db, g_da = core_gates
    g_ya, g_yb, g_yd = oai_gates

    # diffusion
    for k, kind in enumerate("np"):
        cell.diffusion(kind, aoi, aoi_gates, [W_AOI[k]] * 3)
        cell.diffusion(kind, core, core_gates, [W_NOR[k]] * 2 + [W_NAND[k]] * 2)
        cell.diffusion(kind, oai, oai_gates, [W_OAI[k]] * 3)

    # The rail contacts inside AOI21 and OAI21 hold fewer rows than the diffusion allows, so that the X, px,
    # ny and X_N straps can cross them in li1 along the inner edge of the diffusion.
    aoi_gnd = cell.contact("n", aoi[1], W_CUT[0], "VGND", reach=0.0)
    aoi_pwr = cell.contact("p", aoi[2], W_CUT[1], "VPWR", reach=h)
    cell.contact("n", oai[1], W_CUT[0], "VGND", reach=0.0)
    cell.contact("p", oai[2], W_CUT[1], "VPWR", reach=h)
    n_strap = aoi_gnd[3] + r["li.3"] + half_li
    p_strap = aoi_pwr[1] - r["li.3"] - half_li

    # AOI21
    n_x = cell.contact("n", aoi[0], W_AOI[0], "X", reach=n_strap)
    cell.contact("n", aoi[3], W_AOI[0], "X", reach=n_strap)
    cell.hli(n_strap, aoi[0] - half_li, aoi[3] + half_li, "X")
    p_x = cell.contact("p", aoi[0], W_AOI[1], "X")
    for x in (aoi[1], aoi[3]):
        cell.contact("p", x, W_AOI[1], "px", reach=p_strap)
    cell.hli(p_strap, aoi[1] - half_li, aoi[3] + half_li, "px")

    # NOR2 and NAND2
    for x in (core[0], core[2]):
        cell.contact("n", x, W_NOR[0], "VGND", reach=0.0)
    for x in (core[2], core[4]):
        cell.contact("p", x, W_NAND[1], "VPWR", reach=h)
    cell.contact("n", core[1], W_NOR[0], "nor", reach=low_line)
    p_nor = cell.contact("p", core[0], W_NOR[1], "nor")
    cell.contact("n", core[4], W_NAND[0], "nand", reach=low_line)
    p_nand = cell.contact("p", core[3], W_NAND[1], "nand")

    # OAI21
    for x in (oai[0], oai[2]):
        cell.contact("n", x, W_OAI[0], "ny", reach=n_strap)
    cell.hli(n_strap, oai[0] - half_li, oai[2] + half_li, "ny")
    n_xn = cell.contact("n", oai[3], W_OAI[0], "X_N")
    cell.contact("p", oai[0], W_OAI[1], "X_N", reach=p_strap)
    p_xn = cell.contact("p", oai[3], W_OAI[1], "X_N", reach=p_strap)
    cell.hli(p_strap, oai[0] - half_li, oai[3] + half_li, "X_N")

    # gates
    low, _ = cell.gate_span("n", W_AOI[0])
    _, high = cell.gate_span("p", W_AOI[1])
    for x in aoi_gates + core_gates + oai_gates:
        cell.gate(x, low, high)

    # A joins its gates in pairs across the two diffusion breaks and B joins RB to DB, in poly under the
    # li1 of the contacts beside them.
    for left, right, y in ((g_xa, g_ra, mid_line), (g_rb, g_db, high_line), (g_da, g_ya, mid_line)):
        cell.box("poly", left - half_gate, y - half_gate, right + half_gate, y + half_gate)
    a_left = cell.poly_contact((aoi[3] + core[0]) / 2, mid_line, "A", along="x")
    a_right = cell.poly_contact((core[4] + oai[0]) / 2, mid_line, "A", along="x")

    # B's pad fills the gap between RB and DB, which is too narrow for poly.2 on either side of a pad
    pad_half = r["licon.1"] / 2 + r["licon.8a"]
    cell.box("poly", g_rb, high_line - pad_half, g_db, high_line + pad_half)
    cell.poly_contact(core[2], high_line, "B", along="x")

    # X and X_N cross the middle at the cell's sides, clear of the nor and nand pads
    edge = r["li.3"] / 2
    cell.li(edge, n_x[1], edge + r["li.1"], p_x[3], "X")
    pad_y = n_strap + half_li + r["li.3"] + half_ct + r["li.5"]
    xr_pad = cell.poly_contact(g_xr, pad_y, "nor", shift=edge + r["li.1"] + r["li.3"] + half_ct - g_xr)
    yd_pad = cell.poly_contact(g_yd, pad_y, "nand")
    x_n_left = yd_pad[2] + r["li.3"]
    cell.li(x_n_left, n_xn[1], x_n_left + r["li.1"], p_xn[3], "X_N")

    # gate pads for B
    cell.poly_contact(g_xb, high_line, "B")
    b_right = cell.poly_contact(g_yb, high_line, "B")

    # li1 lines across the middle
    cell.hli(low_line, xr_pad[0], core[1] + half_li, "nor")
    cell.hli(low_line, core[3] - half_li, yd_pad[2], "nand")
    cell.hli(mid_line, a_left[0], a_right[2], "A")
    cell.hli(high_line, g_xb - half_li, b_right[2], "B")

    # nor and nand reach their PMOS drains in met1, over the A and B lines
    for x, net, p_li in ((core[0], "nor", p_nor), (core[3], "nand", p_nand)):
        top = p_li[1] + half_ct
        cell.mcon(x, low_line, net)
        cell.mcon(x, top, net)
        cell.met1(x - r["m1.1"] / 2, low_line, x + r["m1.1"] / 2, top, net)

    # pins, X and X_N on short li1 tabs
    x_pin, x_n_pin = t.x_track(0), t.x_track(12)
    cell.li(edge, high_line - half_li, x_pin + half_ct, high_line + half_li, "X")
    cell.li(oai[3] - half_li, high_line - half_li, x_n_pin + half_ct, high_line + half_li, "X_N")
    cell.pin("A", t.x_track(5), mid_line, "INPUT")
    cell.pin("B", t.x_track(2), high_line, "INPUT")
    cell.pin("X", x_pin, high_line, "OUTPUT")
    cell.pin("X_N", x_n_pin, high_line, "OUTPUT")
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/xnx2/layout.py")


if __name__ == "__main__":
    main()
