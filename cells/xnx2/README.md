# fmx12t__xnx2_1

X = A ^ B and X_N = !(A ^ B) from one cell, for the select rails of the MUX* and for the propagate signal of the final adder. X is an AOI21 gate, !(A&B | nor), fed by a NOR2 of the inputs. X_N is its dual, an OAI21 gate, !((A|B) & nand), fed by a NAND2. Both outputs are static CMOS gates, so each swings rail to rail at every corner with no pass device.

The two outputs of one input move do not arrive together. For each move one output is reached through the first-stage gate and the other directly, because a static gate inverts, so X and X_N are about one gate apart (the X_N edge leads a rising X and trails a falling one). The run that characterises the MUX* prints this skew (`doc/characterisation.md`, "Select pairs").

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNR0, XMNR1 (NOR2 pull-down) | 0.64 | each pulls nor low alone, into one NMOS and one PMOS gate of the AOI21 |
| XMPR0, XMPR1 (NOR2 pull-up) | 1.14 | two PMOS in series, so the widest PMOS of the template |
| XMND0, XMND1 (NAND2 pull-down) | 0.84 | two NMOS in series, so the widest NMOS of the template |
| XMPD0, XMPD1 (NAND2 pull-up) | 0.84 | each pulls nand high alone, into one NMOS and one PMOS gate of the OAI21 |
| XMNX0 to XMNX2, XMNY0 to XMNY2 | 0.84 | the output gates drive the load, and each output edge can pass two NMOS in series |
| XMPX0 to XMPX2, XMPY0 to XMPY2 | 1.14 | the same for the PMOS side |

The late input of each output gate (nor or nand) drives the device next to the output, so its edge does not wait on an inner node.

## Figures

The cell's area is 24.398 um2. At a 50 ps input slew and a 5 fF load its slowest arc takes 137.0 ps (B falling to X rising, A high) at tt_025C_1v80 and 188.4 ps (A rising to X rising, B low) at ss_100C_1v60. These come from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists, run with the characteriser that starts each edge from its DC state.
