# fmx12t__tie_1

HI = 1 and LO = 0, each through its own device, as OpenROAD's tie insertion expects. The PMOS XMPH holds HI at VPWR and the NMOS XMNL holds LO at VGND. The gate of each is held at the other rail by a diode-connected device: XMNT pulls ph to VGND and XMPT pulls nl to VPWR. No tied input in a block is then joined straight to a rail, and no output depends on the other.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNT (ph diode) | 0.42 | only leakage flows through it, so the narrowest lvt width |
| XMPT (nl diode) | 1.14 | the width of XMPH, with which it shares the rail contact, because a change of width there would need a wider cell |
| XMPH (HI pull-up) | 1.14 | the widest PMOS, to hold HI firmly |
| XMNL (LO pull-down) | 0.42 | the narrowest lvt NMOS already holds LO about as firmly as the widest PMOS holds HI |

The cell has no input, so its Liberty holds the two constant outputs and the leakage, and no arc.

## Layout

The two diodes' drains meet their gate contacts in one li1 block each, ph at the lower pad row and nl at the upper one. HI is the PMOS drain at the left and LO the NMOS drain at the right, each with a short tab to its pin's track.

## Figures

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| HI hold resistance (ohm) | 3,175 | 4,133 |
| LO hold resistance (ohm) | 2,105 | 3,655 |

The cell's area is 5.630 um2. The hold resistance is the droop of each output from its rail while 10 uA is drawn out of HI and pushed into LO, over 10 uA, from `make compare` at 4ef7d7d (`doc/comparison.md`). The kit's `conb_1` reads about 5 ohm, because its outputs reach the rails through short poly resistors. A tied input draws no DC current, so a few kilohms is plenty. Its leakage is at ngspice's noise floor, because every device has zero volts across it.

## Planted fault

`tests/faults/tie_swap_outputs.patch` swaps HI and LO in the schematic and the layout together. LVS still matches, because both views change, and `signoff run` must see logic fail, because HI then reads 0 against the Verilog model. It is the one fault on a cell whose outputs are constants.
