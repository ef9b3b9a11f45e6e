<!-- Written by make compare (python3 -m fulcrum.compare); do not edit. -->

# Kit comparison

Each fmx12t cell is measured beside its nearest `sky130_fd_sc_hd` cell with the same deck at each corner. Every input is driven by a straight ramp of 50 ps from 20% to 80% of the supply, and every output carries 5 fF. The fmx12t and hd netlists are those of `signoff extract`, and the hs netlists come from the same Magic extraction run by `python3 -m fulcrum.kitextract`, because the kit here has no hs schematic for `signoff extract`.

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. The worst delay and slew are taken over every arc and every side state that sensitises it. Energy is the supply charge times VDD over one input edge's window, less leakage, and it includes the charge of the load. For a cell with two outputs it is the whole cell's energy for the edge. Leakage is taken at every input state (legal states only for the MUX*), and input capacitance is the charge drawn by the pin over its swing, the mean of its rising and falling edges.

The ratios are fmx12t over hd, worst arc against worst arc, as the specification's rows read them. The hs cells use the low-threshold `nfet_01v8_lvt` as fmx12t does, and they are shown for information only. That device is also why the leakage of fmx12t and hs cells is far above that of hd cells. The XOR-XNOR and the MUX* drive two outputs, each with its own load, so their energy pays for both against one output of the kit cell.

The compressor's partner `sky130_fd_sc_hd__fa_1_series` is not a kit cell. It is the conventional 4:2 compressor of Energy Efficient Implementation of Modified 4:2 Compressor in High Speed Multipliers (Section III, Fig. 2), two extracted `fa_1` in series in a netlist that we wire under `build/compare`. The first adder takes X1, X2 and X3 and gives COUT, and the second adds its sum to X4 and CIN and gives SUM and CARRY. Its delay is its worst arc to SUM, and the compressor's is its worst arc to SUM or CARRY, so COUT counts on neither side. Energy still covers every input edge of the whole cell with 5 fF on each of its three outputs, and the area is that of the two adders. The hs pair is wired the same way from the hs `fa_1`.

Our runs of the hd `mux2_1` read somewhat slower than the kit's own tt tables at their nearest grid point (`tests/test_compare.py` holds every arc within 20%), so ratios taken from the kit's Liberty rather than from the same deck would be somewhat higher.

Figures from `make compare` at 0028cc0 on 2026-12-20.

## tt_025C_1v80

| Cell | Area (um2) | Worst delay (ps) | Its arc and side state | Worst slew (ps) | Energy worst / mean (fJ) | Leakage worst / mean (nW) | Input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | 16.891 | 136.4 | S fall to X rise, A0&!A1 | 53.5 | 42.86 / 26.06 | 1.7 / 1.06 | A0 2.35, A1 2.45, S 4.60 |
| `sky130_fd_sc_hd__mux2_1` | 11.261 | 339.6 | S fall to X fall, !A0&A1 | 75.9 | 36.34 / 21.21 | 0.026 / 0.022 | A0 1.80, A1 2.19, S 3.75 |
| `sky130_fd_sc_hs__mux2_1`, information | 14.386 | 194.3 | S rise to X fall, A0&!A1 | 53.2 | 44.71 / 26.71 | 1.12 / 0.78 | A0 2.67, A1 3.30, S 4.47 |
| `fmx12t__muxi2t_1` | 13.138 | 154.7 | S rise to Y rise, A0&!A1 | 137.7 | 43.40 / 18.78 | 1.14 / 0.527 | A0 3.06, A1 3.08, S 5.93 |
| `sky130_fd_sc_hd__mux2i_1` | 10.010 | 203.3 | S rise to Y rise, A0&!A1 | 199.4 | 41.45 / 17.16 | 0.0199 / 0.0158 | A0 2.44, A1 2.66, S 4.86 |
| `sky130_fd_sc_hs__mux2i_1`, information | 12.787 | 154.3 | S rise to Y rise, A0&!A1 | 149.6 | 41.51 / 18.46 | 1.14 / 0.525 | A0 2.87, A1 2.79, S 4.92 |
| `fmx12t__xnx2_1` | 24.398 | 137.0 | B fall to X rise, A | 133.8 | 66.41 / 41.94 | 1.62 / 1.1 | A 10.11, B 11.42 |
| `sky130_fd_sc_hd__xor2_1` | 8.758 | 187.7 | A fall to X rise, B | 173.1 | 34.89 / 19.48 | 0.0178 / 0.0155 | A 4.37, B 4.27 |
| `sky130_fd_sc_hd__xnor2_1` (beside X_N), information | 8.758 | 180.9 | A fall to Y rise, !B | 170.2 | 31.51 / 18.40 | 0.0204 / 0.0169 | A 4.48, B 4.52 |
| `sky130_fd_sc_hs__xor2_1`, information | 12.787 | 135.5 | A fall to X fall, !B | 122.1 | 34.72 / 19.62 | 0.538 / 0.432 | A 5.06, B 4.50 |
| `sky130_fd_sc_hs__xnor2_1` (beside X_N), information | 11.189 | 130.0 | A fall to Y rise, !B | 127.1 | 31.96 / 18.85 | 1.06 / 0.655 | A 4.90, B 4.57 |
| `fmx12t__muxs2_1` | 26.275 | 169.4 | A1 rise to X rise, !A0&S&!S_N | 125.3 | 55.25 / 36.59 | 1.47 / 0.971 | A0 6.01, A1 4.96, S 5.77, S_N 5.25 |
| `sky130_fd_sc_hd__mux2_1` | 11.261 | 339.6 | S fall to X fall, !A0&A1 | 75.9 | 36.34 / 21.21 | 0.026 / 0.022 | A0 1.80, A1 2.19, S 3.75 |
| `sky130_fd_sc_hs__mux2_1`, information | 14.386 | 194.3 | S rise to X fall, A0&!A1 | 53.2 | 44.71 / 26.71 | 1.12 / 0.78 | A0 2.67, A1 3.30, S 4.47 |
| `fmx12t__cmp42_1` | 95.717 | 485.9 | X2 fall to SUM rise, !CIN&X1&X3&X4 | 64.3 | 186.20 / 120.08 | 7.03 / 5.87 | CIN 3.03, X1 5.20, X2 3.00, X3 6.42, X4 3.01 |
| `sky130_fd_sc_hd__fa_1_series` | 40.038 | 1153.9 | X1 fall to SUM rise, CIN&!X2&!X3&!X4 | 97.0 | 98.34 / 62.27 | 0.0828 / 0.074 | CIN 4.88, X1 7.36, X2 6.38, X3 4.88, X4 6.39 |
| `sky130_fd_sc_hs__fa_1_series`, information | 57.542 | 552.5 | X1 fall to SUM rise, CIN&!X2&!X3&!X4 | 57.5 | 122.82 / 76.92 | 3.14 / 2.41 | CIN 6.92, X1 10.03, X2 9.49, X3 6.92, X4 9.49 |

In the runs of `fmx12t__muxs2_1`, S_N moved 85.2 ps before S as S rose and S_N moved 37.4 ps after S as S fell, as the outputs of the XOR-XNOR do at this slew and load. Each S delay runs from the later of the two rails.

| fmx12t cell | hd partner | Delay ratio | Energy ratio | Area ratio | Delay ratio to hs | Energy ratio to hs |
| --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | `sky130_fd_sc_hd__mux2_1` | 0.401 | 1.179 | 1.500 | 0.702 | 0.959 |
| `fmx12t__muxi2t_1` | `sky130_fd_sc_hd__mux2i_1` | 0.761 | 1.047 | 1.312 | 1.003 | 1.046 |
| `fmx12t__xnx2_1` | `sky130_fd_sc_hd__xor2_1` | 0.730 | 1.904 | 2.786 | 1.011 | 1.913 |
| `fmx12t__muxs2_1` | `sky130_fd_sc_hd__mux2_1` | 0.499 | 1.520 | 2.333 | 0.872 | 1.236 |
| `fmx12t__cmp42_1` | `sky130_fd_sc_hd__fa_1_series` | 0.421 | 1.893 | 2.391 | 0.879 | 1.516 |

## ss_100C_1v60

| Cell | Area (um2) | Worst delay (ps) | Its arc and side state | Worst slew (ps) | Energy worst / mean (fJ) | Leakage worst / mean (nW) | Input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | 16.891 | 196.4 | A1 fall to X fall, A0&S | 73.7 | 36.02 / 21.08 | 9.57 / 5.94 | A0 2.31, A1 2.42, S 4.53 |
| `sky130_fd_sc_hd__mux2_1` | 11.261 | 580.9 | S fall to X fall, !A0&A1 | 121.0 | 29.25 / 17.01 | 0.0291 / 0.0237 | A0 1.75, A1 2.14, S 3.66 |
| `sky130_fd_sc_hs__mux2_1`, information | 14.386 | 283.1 | S rise to X fall, A0&!A1 | 73.5 | 37.33 / 21.77 | 6.81 / 4.48 | A0 2.63, A1 3.26, S 4.40 |
| `fmx12t__muxi2t_1` | 13.138 | 212.1 | S rise to Y rise, A0&!A1 | 185.3 | 36.28 / 15.71 | 6.78 / 3.06 | A0 3.02, A1 3.03, S 5.85 |
| `sky130_fd_sc_hd__mux2i_1` | 10.010 | 298.1 | S rise to Y rise, A0&!A1 | 288.2 | 31.61 / 13.90 | 0.0317 / 0.0226 | A0 2.39, A1 2.61, S 4.76 |
| `sky130_fd_sc_hs__mux2i_1`, information | 12.787 | 211.8 | S rise to Y rise, A0&!A1 | 201.4 | 34.88 / 15.23 | 6.78 / 3.05 | A0 2.83, A1 2.75, S 4.85 |
| `fmx12t__xnx2_1` | 24.398 | 188.4 | A rise to X rise, !B | 176.3 | 53.54 / 33.65 | 8.61 / 6.48 | A 9.97, B 11.26 |
| `sky130_fd_sc_hd__xor2_1` | 8.758 | 271.4 | B rise to X rise, !A | 250.2 | 26.66 / 15.55 | 0.0289 / 0.0255 | A 4.28, B 4.20 |
| `sky130_fd_sc_hd__xnor2_1` (beside X_N), information | 8.758 | 259.3 | A fall to Y rise, !B | 243.9 | 25.43 / 14.45 | 0.0267 / 0.0219 | A 4.38, B 4.45 |
| `sky130_fd_sc_hs__xor2_1`, information | 12.787 | 191.8 | A fall to X fall, !B | 161.4 | 27.84 / 16.01 | 3.49 / 2.76 | A 4.99, B 4.45 |
| `sky130_fd_sc_hs__xnor2_1` (beside X_N), information | 11.189 | 169.6 | A fall to Y rise, !B | 167.2 | 24.42 / 15.57 | 5.69 / 3.7 | A 4.83, B 4.50 |
| `fmx12t__muxs2_1` | 26.275 | 235.2 | A1 rise to X rise, !A0&S&!S_N | 165.3 | 46.76 / 29.27 | 8.54 / 5.99 | A0 5.93, A1 4.88, S 5.74, S_N 5.18 |
| `sky130_fd_sc_hd__mux2_1` | 11.261 | 580.9 | S fall to X fall, !A0&A1 | 121.0 | 29.25 / 17.01 | 0.0291 / 0.0237 | A0 1.75, A1 2.14, S 3.66 |
| `sky130_fd_sc_hs__mux2_1`, information | 14.386 | 283.1 | S rise to X fall, A0&!A1 | 73.5 | 37.33 / 21.77 | 6.81 / 4.48 | A0 2.63, A1 3.26, S 4.40 |
| `fmx12t__cmp42_1` | 95.717 | 750.2 | X4 fall to SUM rise, !CIN&!X1&!X2&X3 | 84.1 | 149.18 / 96.06 | 38.6 / 32.2 | CIN 2.99, X1 5.13, X2 2.96, X3 6.36, X4 2.96 |
| `sky130_fd_sc_hd__fa_1_series` | 40.038 | 2011.2 | X1 fall to SUM rise, CIN&!X2&!X3&!X4 | 151.8 | 78.42 / 49.23 | 0.0868 / 0.0782 | CIN 4.79, X1 7.18, X2 6.24, X3 4.79, X4 6.24 |
| `sky130_fd_sc_hs__fa_1_series`, information | 57.542 | 800.9 | X1 fall to SUM rise, !CIN&!X2&!X3&X4 | 80.4 | 98.28 / 61.69 | 17.1 / 14.3 | CIN 6.83, X1 9.91, X2 9.37, X3 6.83, X4 9.37 |

In the runs of `fmx12t__muxs2_1`, S_N moved 109.6 ps before S as S rose and S_N moved 48.3 ps after S as S fell, as the outputs of the XOR-XNOR do at this slew and load. Each S delay runs from the later of the two rails.

| fmx12t cell | hd partner | Delay ratio | Energy ratio | Area ratio | Delay ratio to hs | Energy ratio to hs |
| --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | `sky130_fd_sc_hd__mux2_1` | 0.338 | 1.232 | 1.500 | 0.694 | 0.965 |
| `fmx12t__muxi2t_1` | `sky130_fd_sc_hd__mux2i_1` | 0.712 | 1.148 | 1.312 | 1.001 | 1.040 |
| `fmx12t__xnx2_1` | `sky130_fd_sc_hd__xor2_1` | 0.694 | 2.008 | 2.786 | 0.982 | 1.923 |
| `fmx12t__muxs2_1` | `sky130_fd_sc_hd__mux2_1` | 0.405 | 1.599 | 2.333 | 0.831 | 1.253 |
| `fmx12t__cmp42_1` | `sky130_fd_sc_hd__fa_1_series` | 0.373 | 1.902 | 2.391 | 0.937 | 1.518 |

