# fmx12t__cmp42_1

The modified 4:2 compressor of the modified 4:2 compressor paper (Section III), built from its XOR-XNOR and MUX* stages. It adds four bits of one weight and a carry in, and gives a sum of that weight and two carries of the next.

| Pin | Direction | Function |
| --- | --- | --- |
| X1, X2, X3, X4 | input | the four bits of one column |
| CIN | input | COUT of the compressor to the right |
| SUM | output | X1 ^ X2 ^ X3 ^ X4 ^ CIN |
| CARRY | output | (X1 ^ X2 ^ X3 ^ X4) ? CIN : X4 |
| COUT | output | (X1 ^ X2) ? X3 : X1, to CIN of the compressor to the left |

COUT never depends on CIN, so a chain of compressors in one row has no carry ripple. X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT) for every input.

## Circuit

Every stage is a pair of transmission gates between inverters, so each internal node swings rail to rail and every output is driven by an inverter at every corner. The characteriser stops on any output edge that ends more than 2% of the supply from its rail, and every edge of the tt and ss tables ended within it.

| Stage | Node | Built as |
| --- | --- | --- |
| XOR of X1, X2 | h = X1 ^ X2 | X1 and its inverse x1b select x2b (the inverse of X2) or x2t (x2b inverted again) |
| XOR of X3, X4 | k = X3 ^ X4 | the same with X3, x3b, x4b and x4t |
| complements | hn = !h, kn = !k | inverters |
| MUX* for P | pi = h ? kn : k | h and hn select, then pn = !pi and p = !pn |
| sum | si = p ? cint : cinb | p and pn select, SUM = !si |
| carry | ci = p ? cinb : x4b | p and pn select, CARRY = !ci |
| carry out | oi = h ? x3b : x2b | h and hn select, COUT = !oi |

The carry out uses X2 rather than X1 where h is low, because X1 equals X2 there. That lets the COUT multiplexer share the x2b node of the first XOR instead of needing an inverter of its own. The inputs drive only gates, never a transmission gate's diffusion, so an input's capacitance does not depend on the state of the cell.

## Device sizes

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| transmission gates (XMNH0, XMPH0, XMNH1 and the like, named by stage H, K, P, O, C or S and 0 or 1) | 0.55 / 0.84 | both devices conduct together, and a wider gate adds diffusion to every node that it joins |
| XMN1, XMP1, XMN3, XMP3 (x1b, x3b) | 0.55 / 0.84 | each drives one poly crossing of a transmission-gate pair, and x3b also one data side of the COUT multiplexer |
| XMN2, XMP2, XMN4, XMP4, XMNC, XMPC (x2b, x4b, cinb) | 0.84 / 1.14 | each drives a data inverter, two transmission gates and a long met1 track |
| XMN2T to XMPCT, XMNKN, XMPKN (x2t, x4t, cint, kn) | 0.84 / 1.14 | each drives h, k, si or pi through a transmission gate |
| XMNHN, XMPHN, XMNPN to XMPPP (hn, pn, p) | 0.84 / 1.14 | each select line drives four or five gates over several um of met1 |
| XMNOX, XMPOX, XMNCX, XMPCX, XMNSX, XMPSX (COUT, CARRY, SUM) | 0.84 / 1.14 | they drive the load, with the widest single devices of the template |

The widths were chosen from point runs at 50 ps and 5 fF (`python3 -m fulcrum.characterise fmx12t__cmp42_1 --point 0.05 0.005`) on the extracted netlists of three trial layouts, each with the matching schematic. The worst tt delay was 574 ps with every device but the outputs at 0.55 / 0.84, 486 ps with the drivers above at 0.84 / 1.14, and 503 ps with every device at 0.84 / 1.14. Widening the transmission gates loads the nodes more than it lowers their resistance.

## Critical path

The longest path runs from X1 or X2 to SUM through seven stages. For X1 rising with every other input low, the extracted netlist at tt_025C_1v80 with 5 fF on each output gives these 50% crossings after X1's.

| Node | Stage | Time (ps) |
| --- | --- | --- |
| x1b | inverter | 33 |
| h | transmission gates open on X1 and x1b, x2t drives h | 90 |
| hn | inverter | 142 |
| pi | transmission gates open on h and hn, kn drives pi | 209 |
| pn | inverter | 258 |
| p | inverter | 321 |
| si | transmission gates open on p and pn, cint drives si | 350 |
| SUM | output inverter | 411 |

The two inverters in series for hn and for p cost about 115 ps. A later drive can give h, hn, pi and its complement each a transmission-gate pair of their own, so that the complements arrive with the true rails, at the cost of eight devices and about 2.8 um that this width does not have.

## Layout

The layout script describes six strips of shared diffusion, left to right, and `fulcrum/strips.py` draws them on the template. Every contact that is not a rail joins its NMOS and PMOS contacts with an li1 line across the cell, 0.345 um from the gates beside it, so that a met1 track at any height can land on it. A transmission-gate pair has its first select net cross from one gate's NMOS to the other gate's PMOS in poly at y = 1.87 um, and its second select net is contacted on both gates. Each net between columns then takes one horizontal met1 track, and a search picks the tracks so that no two nets come within m1.2 or ct.2 of each other. The inputs sit on their gates and the outputs on their li1 lines, each on a vertical routing track, and a router's landing on any pin clears every other net's met1 by at least m1.2 with either via, the usual `L1M1_PR` or the tall `L1M1_PR_M` (`tests/test_layout.py`). The track search keeps room for both landings on every pin and keeps pins off the tracks next to the rails. Before it did, X3 and COUT took tracks where the tall landing came 0.125 um from other met1. Moving them changed the worst tt delay at 50 ps and 5 fF from 485.9 ps to 490.8 ps (X2 falling to SUM rising), from `make compare` at 4ef7d7d and at cf16bc5.

The cell is 51 sites (23.46 um) wide, within the 24 um that keeps it placeable between taps. It holds 54 devices.

## Planted fault

`tests/faults/cmp42_cut_cout.patch` cuts COUT in the layout only, between the output inverter's NMOS drain and the li1 line that carries the pin and the PMOS drain. The cut layout still extracts, with the NMOS drain left open, and `signoff run` must see lvs fail.
