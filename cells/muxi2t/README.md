# fmx12t__muxi2t_1

Y = !(S ? A1 : A0), built as a select inverter and two clocked inverters that share Y. The branch of A0 is enabled while S is low and that of A1 while S is high. Y is always driven by a full stack to a rail, so it swings rail to rail at every corner, and the cell has no pass device.

In the final adder of the multiplier the cell is the carry chain: S is the propagate signal from an `xnx2`, which settles early, and the carry enters at A0 or A1. The data devices therefore sit next to Y and the enable devices next to the rails. When the carry arrives the enabled branch's inner node is already at its rail, so only the data device has to switch.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNS, XMPS (select inverter) | 0.64 / 0.84 | sb drives one enable device in each branch (0.84 NMOS and 1.14 PMOS), and S is already the cell's slowest input, so the inverter is one step above the smallest |
| XMNE0, XMN0, XMNE1, XMN1 | 0.84 | each falling edge of Y passes two NMOS in series, so they take the widest NMOS of the template without folding |
| XMPE0, XMP0, XMPE1, XMP1 | 1.14 | the same for the rising edge, with the widest PMOS of the template |

## Figures

The cell's area is 13.138 um2. At a 50 ps input slew and a 5 fF load its slowest arc takes 154.7 ps (S rising to Y rising, A0 high and A1 low) at tt_025C_1v80 and 212.1 ps (the same arc) at ss_100C_1v60. These come from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists, run with the characteriser that starts each edge from its DC state.
