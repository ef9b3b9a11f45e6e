# fmx12t__fa_1 and fmx12t__fa_2

A full adder built as one XOR and two multiplexers. It adds A, B and CIN and gives SUM = A ^ B ^ CIN and COUT = (A & B) | (A & CIN) | (B & CIN). `fmx12t__fa_2` has two fingers in each output inverter, where `fmx12t__fa_1` has one.

| Pin | Direction | Function |
| --- | --- | --- |
| A, B | input | the two bits of one weight |
| CIN | input | carry in |
| SUM | output | A ^ B ^ CIN |
| COUT | output | majority of A, B and CIN |

## Circuit

We build it the way the compressor is built. Every stage is a pair of transmission gates between inverters, so every internal node swings rail to rail and both outputs are driven by inverters. The inputs drive only gates, never a transmission gate's diffusion, so an input's capacitance does not depend on the state of the cell.

| Node | Built as |
| --- | --- |
| ab, bb, cb | input inverters of A, B and CIN |
| bt, ct | bb and cb inverted again, the true data for the transmission gates |
| h = A ^ B | A and ab select bb (A high) or bt (A low) |
| hn | inverter of h |
| sn = h ? ct : cb | h and hn select, SUM = !sn |
| con = h ? cb : ab | h and hn select, COUT = !con |

The carry follows from COUT = h ? CIN : A, because where A equals B the majority is A. For example, with A = B = 1 we get h = 0, so con takes ab = 0 and COUT is 1 whatever CIN is. The sum and carry multiplexers share the cb node, which sits between them in the layout.

## Device sizes

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| transmission gates (XMNH0, XMPH0, XMNH1 and the like, named by stage H, S or O and 0 or 1) | 0.55 / 0.84 | both devices conduct together, and a wider gate adds diffusion to every node that it joins |
| XMNA, XMPA (ab) | 0.84 / 1.14 | drives one poly crossing of the XOR pair, the data side of the carry multiplexer and a met1 track of about 3 um |
| XMNB, XMPB (bb) | 0.84 / 1.14 | drives the bt inverter and h through a transmission gate |
| XMNC, XMPC (cb) | 0.84 / 1.14 | drives the ct inverter and a data side of both multiplexers over a met1 track of about 2.8 um |
| XMNBT, XMPBT, XMNCT, XMPCT (bt, ct) | 0.84 / 1.14 | each drives h or sn through a transmission gate |
| XMNHN, XMPHN (hn) | 0.84 / 1.14 | a select line of four gates over about 4.3 um of met1 |
| XMNSX, XMPSX, XMNOX, XMPOX (SUM, COUT in fa_1) | 0.84 / 1.14 | they drive the load, with the widest single devices of the template |
| XMNSX0, XMNSX1, XMPSX0, XMPSX1, XMNOX0 to XMPOX1 (fa_2) | 0.84 / 1.14 each | two fingers of the fa_1 output stage |

Both drives keep 0.55 / 0.84 in every transmission gate because wider gates did not pay. We drew two trial layouts that were not committed, each with its matching schematic, and ran `python3 -m fulcrum.characterise --point 0.05 LOAD fmx12t__fa_N --corner tt_025C_1v80` on their extracted netlists. With the XOR pair at 0.84 / 1.14, fa_1 gained only 5 ps (311.7 ps against 317.0 ps at 5 fF) and A would have carried the extra gate area. With both multiplexers at 0.84 / 1.14, fa_2 became slower (335.8 ps against 331.1 ps at 5 fF, 370.7 ps against 367.3 ps at 20 fF), because h and hn then carry more gate load than the wider gates save on sn and con.

## Layout

The layout script describes the cell as strips of shared diffusion, and `fulcrum/strips.py` draws them on the template. The long first strip holds, left to right, the bt inverter, the XOR pair, the B and A input inverters around a shared rail, the carry and sum multiplexers around cb, and the ct and CIN inverters. The hn inverter and the output inverters follow in fa_1 as two more short strips and in fa_2 as one strip, where each output takes the middle contact of its two fingers.

Every net's met1 track is fixed in the script. When the cell was drawn, the track search kept each net clear of the others only for the usual router landing (L1M1_PR). The tall landing (L1M1_PR_M) on an input pin then reached 0.125 um from met1 on the next track, below m1.2, and a pin next to a rail had the same problem with the rail. The fixed plan keeps both tracks beside every pin clear there and every pin off tracks 1 and 10. The search now keeps the same room on its own, and the fixed plan stays so that the layout of the figures below stays too. Both landings clear every other net's met1 by at least 0.37 um on every pin of both drives.

| Cell | Sites | Width (um) | Area (um2) | Devices |
| --- | --- | --- | --- | --- |
| `fmx12t__fa_1` | 27 | 12.42 | 50.674 | 28 |
| `fmx12t__fa_2` | 28 | 12.88 | 52.550 | 32 |

## Figures

The delays are the slowest arc at a 50 ps input slew and a 5 fF load, from `python3 -m fulcrum.characterise --point 0.05 0.005 fmx12t__fa_1 fmx12t__fa_2 --corner CORNER -j 2` on the extracted netlists at 1f6a551. The kit `sky130_fd_sc_hd__fa_1` was run through the same characteriser at the same point on its `signoff extract` netlist, with its pins and function as `fulcrum/compare.py` gives them.

| Cell | tt_025C_1v80 (ps) | ss_100C_1v60 (ps) | Slowest arc |
| --- | --- | --- | --- |
| `fmx12t__fa_1` | 317.0 | 476.5 | B fall to COUT fall |
| `fmx12t__fa_2` | 331.1 | 499.3 | B fall to COUT fall |
| `sky130_fd_sc_hd__fa_1` | 609.0 | 1056.3 | A fall to SUM rise |

The ratio of fa_1 to the kit cell is 0.52 at tt and 0.45 at ss. At 5 fF the second finger of fa_2 only loads sn and con, so fa_2 is slower there. It overtakes fa_1 at heavier loads, for example 401.3 ps against 466.6 ps at 40 fF and tt from the same command with `--point 0.05 0.04`. `doc/comparison.md` (`make compare` at cf16bc5) gives the same figures with the comparison's own runs, and the `kit_fa` bench of the sign-off run reads the ratio of 0.520 at tt and 0.451 at ss. The energy per transition is about twice the kit's (2.04 times at tt), which misses the specification's stretch row. The full Liberty run at both corners (`python3 -m fulcrum.characterise fmx12t__fa_1 fmx12t__fa_2`) finished every edge within the default window, so the cells need no `settle_ns`.

## Critical path

The slowest arc runs from B to COUT through five stages. For B falling with A high and CIN low, the extracted fa_1 at tt_025C_1v80 with 5 fF on each output gives these 50% crossings after B's.

| Node | Stage | Time (ps) |
| --- | --- | --- |
| bb | input inverter | 86 |
| h | transmission gate opened by A, bb drives h | 146 |
| hn | inverter | 190 |
| con | transmission gates open on h and hn, cb drives con | 274 |
| COUT | output inverter | 317 |

con rises through the NMOS of XMNO1 as soon as h rises, but an NMOS passes a high level slowly, so con waits for hn to open the PMOS beside it. Giving hn its own transmission-gate pair would not remove that wait, because hn would then come from bt, an inverter behind bb.
