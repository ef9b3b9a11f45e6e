# fmx12t__muxs2_1

The MUX* of the modified 4:2 compressor (Energy Efficient Implementation of Modified 4:2 Compressor in High Speed Multipliers, Section III): X = S ? A1 : A0 and X_N = !X, selected by the dual-rail pair S and S_N. The pair is legal only while S ^ S_N holds. Its Liberty function uses both rails, X = (S & !S_N & A1) | (!S & S_N & A0), so each rail has its arcs, and its Verilog model gives x when S equals S_N.

Each output is one AOI22 gate on the select rails. X_N = !(S&A1 | S_N&A0) takes the data inputs directly, and X = !(S&a1b | S_N&a0b) takes them through two small inverters. A select edge therefore reaches each output through a single static gate, which is the path that the compressor's critical path uses. Both outputs swing rail to rail with no pass device. While the rails pass through S = S_N during their skew, both AOI22 gates stay static and nothing fights, unlike a transmission-gate multiplexer, where both gates would conduct.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMN0, XMP0, XMN1, XMP1 (data inverters) | 0.42 / 0.64 | the data inputs are off the critical path, so the inverters are kept small, which keeps the A0 and A1 pin capacitance low |
| NMOS of both AOI22 gates | 0.84 | every falling output edge passes two NMOS in series, so they take the widest NMOS of the template; the select device sits next to the output |
| PMOS of both AOI22 gates | 1.14 | every rising edge passes two PMOS in series, so they take the widest PMOS of the template |

## Figures

The cell's area is 26.275 um2. At a 50 ps input slew and a 5 fF load its slowest arc takes 169.4 ps (A1 rising to X rising) at tt_025C_1v80 and 235.2 ps (the same arc) at ss_100C_1v60. These come from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists, run with the characteriser that starts each edge from its DC state.
