# fmx12t__muxtg2_1

X = S ? A1 : A0. Each data input is inverted, one of two transmission gates passes the selected one onto the node m, and an output inverter restores X. The select inverter gives sb for the gates. X is always driven by the output inverter, so it swings rail to rail at every corner, and no output hangs on a pass device.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMNS, XMPS (select inverter) | 0.55 / 0.84 | sb drives one device of each transmission gate |
| XMN0, XMP0, XMN1, XMP1 (data inverters) | 0.55 / 0.84 | each drives m through one transmission gate, and m carries only the output inverter and the other gate's diffusion |
| XMNT0, XMPT0, XMNT1, XMPT1 (transmission gates) | 0.55 / 0.84 | both devices of a gate conduct together, so the pair passes either edge with the resistance of about one device |
| XMNX, XMPX (output inverter) | 0.84 / 1.14 | it drives the load, so it takes the widest single devices of the template |

## Pin access

The a0b strap in met1 runs 0.045 um right of its two contacts, flush with the right edge of their met1 pads. A router's usual landing on A0 (the via `L1M1_PR`, 0.29 um of met1 across) then clears the strap by 0.175 um, above the 0.14 um of m1.2, and the narrow `L1M1_PR_M` clears it by 0.205 um. With the strap centred on its contacts the usual landing came within 0.13 um, and a trial route of the cell reached A0 only through the narrow via. `tests/test_layout.py` measures the clearance of the usual landing on A0 from the drawn shapes.

## Figures

The cell's area is 16.891 um2. At a 50 ps input slew and a 5 fF load its slowest arc takes 136.4 ps (S falling to X rising, A0 high and A1 low) at tt_025C_1v80 and 196.4 ps (A1 falling to X falling) at ss_100C_1v60. These come from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists of the layout with the moved strap. `doc/comparison.md` sets them beside `sky130_fd_sc_hd__mux2_1`.
