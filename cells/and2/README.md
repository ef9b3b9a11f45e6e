# fmx12t__and2_1 and fmx12t__and2_2

X = A & B, from a NAND2 onto the internal node y and an output inverter. In the multiplier these cells form the partial products. `fmx12t__and2_2` has two fingers in its output stage, where `fmx12t__and2_1` has one.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNA, XMNB (NAND2 pull-down) | 0.84 | two NMOS in series, so the widest NMOS of the template |
| XMPA, XMPB (NAND2 pull-up) | 1.14 | X falls only after one of these pulls y up, and that is the slowest edge of the cell, so each takes the widest PMOS |
| XMNX, XMPX (and2_1 output stage) | 0.42 / 1.14 | an inv_1 |
| XMNX0, XMNX1, XMPX0, XMPX1 (and2_2 output stage) | 0.42 / 1.14 each | two fingers of inv_1 |

A drives the series NMOS next to y, so an edge of A does not wait for the inner node m to charge. A later input should go on A.

## Layout

The output stage is on the left and shares a rail contact with the NAND2. The gates across that contact are 0.475 um apart, because the NMOS widths change there and poly.7 needs the room. The NMOS series node m has no contact, and the PMOS drain y sits above it. y runs in li1 along the lower pad row from the NMOS drain at the right, past the PMOS drain, to the pad of the output gate. A and B enter at the upper pad row, with their pins on the track below it.

## Figures

| Cell | Area (um2) | Worst delay at tt_025C_1v80 (ps) | Worst delay at ss_100C_1v60 (ps) |
| --- | --- | --- | --- |
| `fmx12t__and2_1` | 9.384 | 104.9 (B falling to X falling) | 147.8 (B falling to X falling) |
| `fmx12t__and2_2` | 11.261 | 103.6 (B falling to X falling) | 143.2 (B falling to X falling) |

The delays are at a 50 ps input slew and a 5 fF load, from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists at 3c297a6. As expected from the stack order, A is faster than B on every edge (93.5 ps against 104.1 ps for a falling X in and2_1 at tt, read at the same point from the Liberty of `make lib` at 3c297a6).
