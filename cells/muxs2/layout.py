"""Layout of fmx12t__muxs2_1."""

from pathlib import Path

from fulcrum.layout import Cell, LayoutError

NAME = "fmx12t__muxs2_1"
HERE = Path(__file__).resolve().parent

# widths, um
W_INV = (0.42, 0.64)
W_AOI = (0.84, 1.14)
# rows of the PMOS contacts that a strap crosses
W_CUT = 0.84


def jumper(cell, x_low, y_low, x_high, y_high, net):
    """Two mcons joined in met1: up from the lower one, then across to the upper one."""
    r = cell.r
    cell.mcon(x_low, y_low, net)
    cell.mcon(x_high, y_high, net)
    half = r["m1.1"] / 2
    if x_high == x_low:
        cell.met1(x_low - half, y_low, x_low + half, y_high, net)
        return
    across = r["ct.1"] / 2 + r["m1.4"]
    side = half if x_high < x_low else -half
    cell.met1(x_low - half, y_low, x_low + half, y_high + across, net)
    cell.met1(x_low + side, y_high - across, x_high, y_high + across, net)


def draw():
    cell = Cell(NAME, sites=14, npc=True)
    t, r, h = cell.t, cell.r, cell.height
    snap = r.snap
    half_li, half_gate = r["li.1"] / 2, t.gate_length / 2
    pad_li = r["licon.1"] / 2 + r["li.5"]
    pad_poly = r["licon.1"] / 2 + r["licon.8"]

    # Four li1 rows across the middle, 0.34 um apart from the lowest to the highest poly contact row
    pitch = r["li.1"] + r["li.3"]
    rows = [snap(t.contact_rows[0] + k * pitch) for k in range(4)]
    if abs(rows[-1] - t.contact_rows[-1]) > 1e-6:
        raise LayoutError(f"{NAME}: the li1 rows do not end on the top poly contact row")
    low_row, a0_row, sn_row, top_row = rows

    # Columns, left to right: the A0 inverter (a0b, A0, VGND), AOI22 for X (a0b, S_N, S, a1b), the A1
    # inverter (a1b, A1, VGND) and AOI22 for X_N (A1, S, S_N, A0). The NMOS shares VGND across each
    # inverter's right side, and the PMOS breaks there, because px and py are not VPWR.
    step = r["licon.1"] / 2 + r["licon.11"] + half_gate
    gap = 2 * cell.edge() + r["difftap.3"]
    columns = {}
    x = r["difftap.3"] / 2 + cell.edge()
    for name, advance in (("a0b", 0), ("g_a0", step), ("vpwr0", step), ("x0", gap), ("g_x0", step), ("x1", step),
                          ("g_xn", step), ("x2", step), ("g_xs", step), ("x3", step), ("g_x1", step), ("x4", step),
                          ("a1b", gap), ("g_a1", step), ("vpwr1", step), ("y0", gap), ("g_y1", step), ("y1", step),
                          ("g_ys", step), ("y2", step), ("g_yn", step), ("y3", step), ("g_y0", step), ("y4", step)):
        x = snap(x + advance)
        columns[name] = x
    c = columns
    if c["y4"] + cell.edge() > cell.width - r["difftap.3"] / 2 + 1e-9:
        raise LayoutError(f"{NAME}: the columns do not fit in {cell.width} um")
    gnd0 = snap((c["vpwr0"] + c["x0"]) / 2)
    gnd1 = snap((c["vpwr1"] + c["y0"]) / 2)
    aoi_x = [c[k] for k in ("x0", "x1", "x2", "x3", "x4")]
    aoi_y = [c[k] for k in ("y0", "y1", "y2", "y3", "y4")]
    gates_x = [c[k] for k in ("g_x0", "g_xn", "g_xs", "g_x1")]
    gates_y = [c[k] for k in ("g_y1", "g_ys", "g_yn", "g_y0")]

    # diffusion
    cell.diffusion("n", [c["a0b"], gnd0] + aoi_x[1:], [c["g_a0"]] + gates_x, [W_INV[0]] + [W_AOI[0]] * 4)
    cell.diffusion("n", [c["a1b"], gnd1] + aoi_y[1:], [c["g_a1"]] + gates_y, [W_INV[0]] + [W_AOI[0]] * 4)
    for contacts, gate in (((c["a0b"], c["vpwr0"]), c["g_a0"]), ((c["a1b"], c["vpwr1"]), c["g_a1"])):
        cell.diffusion("p", list(contacts), [gate], [W_INV[1]])
    cell.diffusion("p", aoi_x, gates_x, [W_AOI[1]] * 4)
    cell.diffusion("p", aoi_y, gates_y, [W_AOI[1]] * 4)

    # rails
    for x in (gnd0, gnd1):
        cell.contact("n", x, W_INV[0], "VGND", reach=0.0)
    for x in (c["x4"], c["y4"]):
        cell.contact("n", x, W_AOI[0], "VGND", reach=0.0)
    for x in (c["vpwr0"], c["vpwr1"]):
        cell.contact("p", x, W_INV[1], "VPWR", reach=h)

    # The VPWR and output contacts inside each AOI22 hold fewer rows than the diffusion allows, so that the
    # px and py straps can pass under them in li1 along the lower edge of the PMOS.
    p_vpwr = [cell.contact("p", x, W_CUT, "VPWR", reach=h) for x in (c["x3"], c["y1"])]
    p_x = cell.contact("p", c["x1"], W_CUT, "X")
    p_xn = cell.contact("p", c["y3"], W_CUT, "X_N")
    p_strap = min(box[1] for box in p_vpwr + [p_x, p_xn]) - r["li.3"] - half_li
    for net, columns_p in (("px", aoi_x[0::2]), ("py", aoi_y[0::2])):
        for x in columns_p:
            cell.contact("p", x, W_AOI[1], net, reach=p_strap)
        cell.hli(p_strap, columns_p[0] - half_li, columns_p[-1] + half_li, net)
    cell.contact("n", c["x2"], W_AOI[0], "X")
    cell.contact("n", c["y2"], W_AOI[0], "X_N")

    # inverter outputs
    n_a0b = cell.contact("n", c["a0b"], W_INV[0], "a0b")
    p_a0b = cell.contact("p", c["a0b"], W_INV[1], "a0b")
    cell.vli(c["a0b"], n_a0b[1], p_a0b[3], "a0b")
    n_a1b = cell.contact("n", c["a1b"], W_INV[0], "a1b")
    cell.contact("p", c["a1b"], W_INV[1], "a1b", reach=top_row)

    # gates, with A1 joined across its two gates in poly under the top row
    low, _ = cell.gate_span("n", W_AOI[0])
    _, high = cell.gate_span("p", W_AOI[1])
    for x in [c["g_a0"], c["g_a1"]] + gates_x + gates_y:
        cell.gate(x, low, high)
    cell.box("poly", c["g_a1"] - half_gate, top_row - half_gate, c["g_y1"] + half_gate, top_row + half_gate)

    # The A0 and A1 pads sit beside the a0b and a1b verticals, off their gates' centres. Each pad's poly
    # must still reach its gate, so that no notch opens between them.
    a0_pad = snap(c["a0b"] + half_li + r["li.3"] + pad_li)
    a1_pad = snap(c["a1b"] + half_li + r["li.3"] + pad_li)
    for pad, gate in ((a0_pad, c["g_a0"]), (a1_pad, c["g_a1"])):
        if pad - pad_poly > gate + half_gate + 1e-9:
            raise LayoutError(f"{NAME}: the pad at {pad} leaves its gate at {gate}")

    # gate pads
    cell.poly_contact(a0_pad, a0_row, "A0", along="x")
    cell.poly_contact(c["g_x0"], low_row, "a0b", along="x")
    cell.poly_contact(c["g_xn"], sn_row, "S_N", along="x")
    cell.poly_contact(c["g_xs"], low_row, "S", along="x")
    cell.poly_contact(c["g_x1"], top_row, "a1b", along="x")
    cell.poly_contact(a1_pad, top_row, "A1", along="x")
    cell.poly_contact(c["g_ys"], low_row, "S", along="x")
    cell.poly_contact(c["g_yn"], sn_row, "S_N", along="x")
    cell.poly_contact(c["g_y0"], low_row, "A0", along="x")

    # pin points
    x_pin, x_n_pin = (t.x_track(4), t.y_track(2)), (t.x_track(11), t.y_track(2))
    s_pin, s_n_pin = (t.x_track(9), t.y_track(3)), (t.x_track(10), t.y_track(6))
    a0_pin, a1_pin = (t.x_track(12), t.y_track(4)), (t.x_track(8), t.y_track(7))

    # li1 rows
    cell.hli(low_row, c["a0b"] - half_li, c["g_x0"] + pad_li, "a0b")
    cell.hli(low_row, c["g_xs"] - pad_li, c["g_ys"] + pad_li, "S")
    cell.hli(a0_row, a0_pad - pad_li, c["g_y0"] + half_li, "A0")
    cell.hli(sn_row, c["g_xn"] - pad_li, c["g_yn"] + pad_li, "S_N")
    cell.hli(top_row, c["g_x1"] - pad_li, c["a1b"] + half_li, "a1b")

    # A0 drops from its row to the last gate's pad, wide enough to hold its pin
    cell.li(min(a0_pin[0], c["g_y0"]) - half_li, low_row - half_li, c["g_y0"] + half_li, a0_row + half_li, "A0")

    # pin tabs
    cell.li(c["x2"] - half_li, x_pin[1] - half_li, x_pin[0] + half_li, x_pin[1] + half_li, "X")
    cell.li(c["y2"] - half_li, x_n_pin[1] - half_li, x_n_pin[0] + half_li, x_n_pin[1] + half_li, "X_N")
    cell.vli(s_pin[0], s_pin[1] - half_li, low_row, "S")
    cell.vli(s_n_pin[0], sn_row, s_n_pin[1] + half_li, "S_N")
    cell.vli(a1_pin[0], top_row, a1_pin[1] + half_li, "A1")

    # X and X_N reach their PMOS drains, and a1b its NMOS drain, in met1 over the li1 rows
    for p_li, n_column, p_column, net in ((p_x, c["x2"], c["x1"], "X"), (p_xn, c["y2"], c["y3"], "X_N")):
        jumper(cell, n_column, x_pin[1], p_column, (p_li[1] + p_li[3]) / 2, net)
    a1b_low = max((n_a1b[1] + n_a1b[3]) / 2, t.rail_met1 / 2 + r["m1.2"] + r["ct.1"] / 2 + r["m1.5"])
    jumper(cell, c["a1b"], snap(a1b_low), c["a1b"], top_row, "a1b")

    # pins
    cell.pin("A0", *a0_pin, "INPUT")
    cell.pin("A1", *a1_pin, "INPUT")
    cell.pin("S", *s_pin, "INPUT")
    cell.pin("S_N", *s_n_pin, "INPUT")
    cell.pin("X", *x_pin, "OUTPUT")
    cell.pin("X_N", *x_n_pin, "OUTPUT")
    return cell


def main():
    draw().write(HERE / f"{NAME}.cdl", "cells/muxs2/layout.py")


if __name__ == "__main__":
    main()
