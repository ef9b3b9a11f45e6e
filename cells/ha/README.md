# fmx12t__ha_1 and fmx12t__ha_2

The half adder gives SUM = A ^ B and COUT = A & B. The multiplier uses it in the compression tree wherever a column has two bits left over, and in the final adder. `fmx12t__ha_2` has two fingers in each output inverter, where `fmx12t__ha_1` has one, and is otherwise the same circuit.

| Pin | Direction | Function |
| --- | --- | --- |
| A | input | select of both multiplexers |
| B | input | data of both multiplexers |
| COUT | output | A & B |
| SUM | output | A ^ B |

## Circuit

We build it like the compressor, from two pairs of transmission gates between inverters. Both pairs are selected by A and its inverse ab, and each output is driven by an inverter from the pair's node.

| Node | Built as |
| --- | --- |
| ab = !A, bb = !B | input inverters |
| bt = !bb | true data for the sn pair |
| sn = !SUM | sn = A ? bt : bb, then SUM = !sn |
| cn = !COUT | cn = A ? bb : ab, then COUT = !cn |

Where A is low, cn takes ab, which is high then. That saves a pull-up of its own and keeps every column of the layout a plain transmission gate. The inputs drive only gates, never a transmission gate's diffusion, so their capacitance does not depend on the state of the cell. Every internal node swings from rail to rail. The characteriser stops on any output edge that ends more than 2% of the supply from its rail, and every run below passed it.

The one change from the compressor's style is that bb is driven by two fingers. The node bb is the most heavily loaded in the cell, because it feeds the bt inverter, one data side of each pair and a met1 track across most of the cell. With one finger the slowest arc was B falling to SUM rising (A high), which runs through four stages. The second finger takes about 20 ps off the worst delay of ha_1 (see the trials below), and the slowest arc then becomes A falling to COUT falling. The price is a larger load on B and one more site in ha_1. ha_2 keeps its width, because the second finger lets the whole cell share one strip.

## Device sizes

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNS0, XMPS0, XMNS1, XMPS1, XMNC0, XMPC0, XMNC1, XMPC1 (the pairs) | 0.55 / 0.84 | both devices conduct together, and wider gates load sn, cn and the select lines more than they speed them up |
| XMNA, XMPA (ab) | 0.84 / 1.14 | ab is the select line of both pairs and the data of the cn pair |
| XMNB0, XMNB1, XMPB0, XMPB1 (bb) | 0.84 / 1.14 each | bb carries the slowest path of a single finger, see above |
| XMNBT, XMPBT (bt) | 0.84 / 1.14 | bt drives sn through a transmission gate |
| XMNSX, XMPSX, XMNCX, XMPCX (ha_1 outputs) | 0.84 / 1.14 | they drive the load, with the widest single devices of the template |
| XMNSX0 to XMPCX1 (ha_2 outputs) | 0.84 / 1.14 each | two fingers of the ha_1 output inverter |

We started from the compressor's widths and checked each group with point runs at 50 ps and 5 fF (`python3 -m fulcrum.characterise --point 0.05 0.005 fmx12t__ha_1 --corner tt_025C_1v80`) on the extracted netlists of trial layouts, each with its matching schematic.

| Trial (bb on one finger unless stated) | Worst delay at tt (ps) |
| --- | --- |
| the widths of the table above | 195.6 |
| bb on two fingers (the cell as built) | 177.6 |
| ab inverter at 0.55 / 0.84 | 202.3 |
| bb inverter at 0.55 / 0.84 | 218.2 |
| bt inverter at 0.55 / 0.84 | 209.6 |
| every inverter but the outputs at 0.55 / 0.84 | 232.5 |
| transmission gates at 0.84 / 1.14 | 207.5 |
| transmission gates at 0.55 / 1.14 | 201.8 |
| transmission gates at 0.42 / 0.84 | 195.8 |
| output inverters at 0.55 / 0.84 | 197.2 |

A 0.42 um NMOS in the pairs was as fast and would take a little off A's capacitance, but we kept the compressor's width.

## Critical path

In ha_1 the slowest arc is A falling with B high. The ab inverter has to charge four transmission-gate gates and the ab track before the cn pair can pass its high level on, and cn only rises as fast as ab does. An ngspice transient of the extracted netlist at aa0df7f (tt_025C_1v80, 50 ps input slew, 5 fF on each output) gives these 50% crossings after A's.

| Node | Stage | Time (ps) |
| --- | --- | --- |
| ab | input inverter | 60 |
| cn | the pair passes ab | 136 |
| COUT | output inverter | 177 |

B falling with A high now takes 158 ps (bb at 52, bt at 77, sn at 101 ps). In ha_2 the same A path is the slowest at small loads, because cn drives twice the gate.

## Layout

The whole cell is one strip of shared diffusion, drawn and routed by `fulcrum/strips.py`. From left to right it holds the COUT inverter, the two fingers of bb, the ab inverter, the cn pair, the sn pair, the bt inverter and the SUM inverter, with rails shared between neighbouring inverters. The bb contact between the two pairs is joined to the bb fingers on met1. Both pairs have their two pads on the second gate, because the first gate of the cn pair is too close to the ab contact for a second mcon of ab, and ab must then land on the same side of the crossing in both pairs. A and B sit on the gates of their inverters, and COUT and SUM on the li1 lines of the output inverters, each on a vertical routing track. A router's usual landing on any pin clears the met1 of every other net by at least 0.40 um with either via (`Cell.landing_clearance`), well above m1.2.

| Cell | Sites | Width (um) | Area (um2) | Devices |
| --- | --- | --- | --- | --- |
| `fmx12t__ha_1` | 19 | 8.74 | 35.659 | 20 |
| `fmx12t__ha_2` | 21 | 9.66 | 39.413 | 24 |

## Figures

The delays are the slowest arc at a 50 ps input slew (20% to 80%), from `python3 -m fulcrum.characterise --point 0.05 LOAD fmx12t__ha_1 fmx12t__ha_2 --corner CORNER -j 2` on the netlists of `signoff extract` at aa0df7f.

| Cell | Corner | Load (fF) | Delay (ps) | Output slew (ps) | Arc |
| --- | --- | --- | --- | --- | --- |
| `fmx12t__ha_1` | tt_025C_1v80 | 5 | 177.6 | 38.6 | A fall to COUT fall |
| `fmx12t__ha_2` | tt_025C_1v80 | 5 | 195.2 | 37.5 | A fall to COUT fall |
| `fmx12t__ha_1` | tt_025C_1v80 | 50 | 377.2 | 371.0 | B fall to SUM rise when A |
| `fmx12t__ha_2` | tt_025C_1v80 | 50 | 277.5 | 191.0 | B fall to SUM rise when A |
| `fmx12t__ha_1` | ss_100C_1v60 | 5 | 252.3 | 54.9 | A fall to COUT fall |
| `fmx12t__ha_2` | ss_100C_1v60 | 5 | 280.9 | 51.9 | A fall to COUT fall |
| `fmx12t__ha_1` | ss_100C_1v60 | 50 | 505.0 | 474.4 | B fall to SUM rise when A |
| `fmx12t__ha_2` | ss_100C_1v60 | 50 | 394.5 | 147.9 | A fall to COUT fall |

Note that ha_2 is slower than ha_1 at 5 fF. Its output fingers double the load on cn and sn, and that only pays off at larger loads (at 20 fF the two are level at tt). The input capacitances are 8.41 fF on A and 6.13 fF on B for both drives, from the Liberty of `python3 -m fulcrum.characterise fmx12t__ha_1 fmx12t__ha_2 --corner tt_025C_1v80 -j 2` at aa0df7f. `doc/comparison.md` (`make compare` at cf16bc5) sets both drives beside the kit's `ha_1` and `ha_2` with the same deck. The worst delay is 0.581 and 0.617 times the kit's at tt, and the input capacitance is about 2.6 times the kit's on A and twice on B.
