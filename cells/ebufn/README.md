# fmx12t__ebufn_1 and fmx12t__ebufn_2

Z = A while TE_B is low, and Z is high impedance while TE_B is high. The cell is an input inverter onto ab, an enable inverter onto te, and a clocked inverter of ab that drives Z. In the multiplier sixteen of these put the product on a shared bus under the output enable `oe_n`.

| Pin | Direction | Function |
| --- | --- | --- |
| A | input | data |
| TE_B | input | enable, active low |
| Z | output (three-state) | A while TE_B is low, floating while TE_B is high |

## Circuit

The clocked inverter has an NMOS stack from Z through the data device (gate ab) and the enable device (gate te) to VGND, and a PMOS stack from Z through the data device (gate ab) and the enable device (gate TE_B) to VPWR. The data devices sit next to Z and the enable devices next to the rails, as in `fmx12t__muxi2t_1`. The enable usually settles long before the data, so the inner node of the enabled stack is already at its rail when A moves, and only the data device has to switch. `fmx12t__ebufn_2` has two fingers of the clocked inverter, one on each side of Z, and larger input and enable inverters for the doubled gate load.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNE, XMND (ebufn_1), XMNE0, XMND0, XMNE1, XMND1 (ebufn_2) | 0.84 | every falling edge of Z passes two NMOS in series, so they take the widest NMOS of the template without folding, as the branches of muxi2t do |
| XMPE, XMPD (ebufn_1), XMPE0, XMPD0, XMPE1, XMPD1 (ebufn_2) | 1.14 | the same for the rising edge, with the widest PMOS of the template |
| XMNA, XMPA (ebufn_1 input inverter) | 0.55 / 0.84 | ab drives 1.98 um of data gate. The slowest arc, A rising to Z rising, waits for ab to fall through XMNA, so XMNA is one step above the smallest NMOS. XMPA is 0.84 um, as in the 0.55 um inverters of cmp42 |
| XMNT, XMPT (ebufn_1 enable inverter) | 0.42 / 0.42 | te drives only the 0.84 um gate of XMNE. TE_B reaches the PMOS enable device directly, and te takes part only in TE_B falling to a falling Z, which is not the slowest arc, so both devices are the smallest of the template |
| XMNA, XMPA (ebufn_2 input inverter) | 0.84 / 1.14 | ab drives twice the gate of ebufn_1. Doubling the ebufn_1 devices would need folding, so these are the widest single devices |
| XMNT, XMPT (ebufn_2 enable inverter) | 0.42 / 0.84 | te drives two enable gates. The PMOS, which turns the cell on, is doubled, and the NMOS only turns it off and stays the smallest |

## Layout

Both cells start on the left with the enable inverter, whose drain te is the leftmost column. Its rail contact is shared with the first finger of the clocked inverter, followed by the enable gate, the data gate and Z. The enable gate is split. Its NMOS half takes te from a pad at the lower contact row, and its PMOS half takes TE_B in poly from the enable inverter's gate, over the rail contact. That rail contact sits 0.275 um from the TE_B gate, so that the wider stack diffusion keeps poly.4 from that gate and still encloses a full column of contacts.

In ebufn_1 the input inverter is a separate strip to the right of Z, with the drain ab on its left. ab reaches the data gate through a poly bar that passes under Z at the middle contact row, and the pad of that bar sits on the ab drain column.

In ebufn_2 the second finger mirrors the first, and the input inverter shares its rail contact. ab enters the right data gate at the middle row, and a poly bar under Z joins the two data gates. te runs down the left series node, under Z next to VGND and up the right series node to the lower pad of the right enable gate. TE_B comes over Z next to VPWR to the upper pad in the same way. The Z contacts are cut short to leave room for these two channels, which leaves a single contact on the NMOS side. In both cells Z leaves at the middle row, between the te and TE_B routes.

## Figures

| Cell | Sites | Width (um) | Area (um2) |
| --- | --- | --- | --- |
| `fmx12t__ebufn_1` | 7 | 3.22 | 13.138 |
| `fmx12t__ebufn_2` | 8 | 3.68 | 15.014 |

The slowest arc at a 50 ps input slew and 5 fF on Z is A rising to Z rising in ebufn_1 and A falling to Z falling in ebufn_2, from `python3 -m fulcrum.characterise --point 0.05 0.005 fmx12t__ebufn_1 fmx12t__ebufn_2` on the extracted netlists. The enable arcs (TE_B falling, Z leaving the opposite rail) are faster at that point, and `doc/characterisation.md` describes how the characteriser times them and the disable arcs.

| Cell | tt_025C_1v80 (ps) | ss_100C_1v60 (ps) |
| --- | --- | --- |
| `fmx12t__ebufn_1` | 120.6 | 167.2 |
| `fmx12t__ebufn_2` | 91.0 | 124.5 |

These come from the layouts as drawn at 62dd225. Before the characteriser timed three-state arcs, a deck of our own ran the same extracted netlists and the kit's `ebufn_1` and `ebufn_2` at tt with Z held at the opposite rail through a switch that opened 20 ps before each enable edge. It gave 120.6 ps and 91.0 ps for the two cells, the same as the characteriser, and 176.8 ps and 155.3 ps for the kit cells. That deck is not kept, and `doc/comparison.md` sets both cells beside the kit's with the comparison's own runs.

A floating Z is pushed past the rail when A moves, through the gate-to-drain capacitance of the data devices. In that deck, with 5 fF on Z at tt, Z reached 2.05 V in ebufn_1 and 2.16 V in ebufn_2 against 1.96 V and 1.93 V in the kit cells. A bus of several buffers adds the other drivers' capacitance and holds the step smaller.
