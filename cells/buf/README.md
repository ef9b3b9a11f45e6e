# fmx12t__buf_1 and fmx12t__buf_4

X = A, from an input inverter that drives the internal node an and an output inverter. Both cells start with an inv_1 stage. `fmx12t__buf_1` ends in a second inv_1 stage, and `fmx12t__buf_4` in four fingers of it. The two stages share a rail contact.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNA, XMPA (input stage) | 0.42 / 1.14 | an inv_1, so the buffer loads its driver as inv_1 does |
| XMNX, XMPX (buf_1 output stage) | 0.42 / 1.14 | an inv_1, a stage ratio of 1. A smaller input stage would save input capacitance but slow the rising edge of an, which comes through the weaker PMOS |
| XMNX0 to XMNX3, XMPX0 to XMPX3 (buf_4 output stage) | 0.42 / 1.14 each | four fingers of inv_1, a stage ratio of 4, as in the kit's buf_4 |

## Layout

The input stage's drain an is the leftmost column. A enters at the upper pad row, and an runs in li1 along the lower pad row, under the A contact, to the pad of the first output gate. In buf_4 a poly bar joins the four output gates, and the X columns are joined in li1 on the pin's track. A gate with a contact sits 0.345 um from a contact whose li1 crosses the middle of the cell, so that li.3 holds between the two, and every other gate sits 0.215 um from its contacts.

## Figures

| Cell | Area (um2) | Worst delay at tt_025C_1v80 (ps) | Worst delay at ss_100C_1v60 (ps) |
| --- | --- | --- | --- |
| `fmx12t__buf_1` | 7.507 | 89.7 (A falling to X falling) | 127.1 (A falling to X falling) |
| `fmx12t__buf_4` | 13.138 | 107.3 (A falling to X falling) | 147.7 (A falling to X falling) |

The delays are at a 50 ps input slew and a 5 fF load, from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists at 3c297a6. At so small a load buf_4 is the slower cell, because its first stage drives four times the gate of buf_1's. buf_4 is meant for the loads of its own tables, which are four times as large, and at 20 fF it takes 132.6 ps (`make compare` at 4ef7d7d, `doc/comparison.md`). Both cells take 2.66 fF at A at tt (Liberty of `make lib` at 3c297a6).
