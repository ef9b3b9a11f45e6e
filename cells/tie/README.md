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

FIGURES
