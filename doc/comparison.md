<!-- Written by make compare (python3 -m fulcrum.compare); do not edit. -->

# Kit comparison

Each fmx12t cell is measured beside its nearest `sky130_fd_sc_hd` cell with the same deck at each corner. Every input is driven by a straight ramp of 50 ps from 20% to 80% of the supply, and every output carries 5 fF. The fmx12t and hd netlists are those of `signoff extract`, and the hs netlists come from the same Magic extraction run by `python3 -m fulcrum.kitextract`, because the kit here has no hs schematic for `signoff extract`.

Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time. The worst delay and slew are taken over every arc and every side state that sensitises it. Energy is the supply charge times VDD over one input edge's window, less leakage, and it includes the charge of the load. For a cell with two outputs it is the whole cell's energy for the edge. Leakage is taken at every input state (legal states only for the MUX*), and input capacitance is the charge drawn by the pin over its swing, the mean of its rising and falling edges.

The ratios are fmx12t over hd, worst arc against worst arc, as the specification's rows read them. The hs cells use the low-threshold `nfet_01v8_lvt` as fmx12t does, and they are shown for information only. That device is also why the leakage of fmx12t and hs cells is far above that of hd cells. The XOR-XNOR and the MUX* drive two outputs, each with its own load, so their energy pays for both against one output of the kit cell.

The compressor's partner `sky130_fd_sc_hd__fa_1_series` is not a kit cell. It is the conventional 4:2 compressor of Energy Efficient Implementation of Modified 4:2 Compressor in High Speed Multipliers (Section III, Fig. 2), two extracted `fa_1` in series in a netlist that we wire under `build/compare`. The first adder takes X1, X2 and X3 and gives COUT, and the second adds its sum to X4 and CIN and gives SUM and CARRY. Its delay is its worst arc to SUM, and the compressor's is its worst arc to SUM or CARRY, so COUT counts on neither side. Energy still covers every input edge of the whole cell with 5 fF on each of its three outputs, and the area is that of the two adders. The hs pair is wired the same way from the hs `fa_1`.

The support cells (inverters, buffers, AND2, three-state buffers and adders) are set beside the kit cells of the same function and drive. A load of 5 fF is light for a cell of drive 2 or 4, so the worst delay of each such cell and of its hd partner is also given at 5 fF times the drive (10 fF for drive 2 and 20 fF for drive 4), in a table of its own. Every other figure and ratio stays at 5 fF.

The tie cell has no input, so it has no delay or energy and gets a table of its own. Its leakage is that of its one state. The hold resistance of each output is its DC droop from the rail while 10 uA is drawn out of HI and pushed into LO, divided by 10 uA. The kit's `conb_1` connects HI and LO to the rails through short poly resistors, while the fmx12t tie holds each output with a transistor, so the kit's resistance reads far lower.

A three-state buffer's delay covers its data arc and its enable arcs, in which the enable pin falls and the output leaves the rail opposite its data, where a pull held it until the edge. Its disable time is no output edge, so it is left out of the delay on both sides.

Our runs of the hd `mux2_1` read somewhat slower than the kit's own tt tables at their nearest grid point (`tests/test_compare.py` holds every arc within 20%), so ratios taken from the kit's Liberty rather than from the same deck would be somewhat higher.

Figures from `make compare` at cf16bc5 on 2026-12-20.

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
| `fmx12t__cmp42_1` | 95.717 | 490.8 | X2 fall to SUM rise, !CIN&X1&X3&X4 | 64.3 | 187.15 / 121.04 | 7.03 / 5.87 | CIN 3.03, X1 4.77, X2 2.99, X3 6.45, X4 3.01 |
| `sky130_fd_sc_hd__fa_1_series` | 40.038 | 1153.9 | X1 fall to SUM rise, CIN&!X2&!X3&!X4 | 97.0 | 98.34 / 62.27 | 0.0828 / 0.074 | CIN 4.88, X1 7.36, X2 6.38, X3 4.88, X4 6.39 |
| `sky130_fd_sc_hs__fa_1_series`, information | 57.542 | 552.5 | X1 fall to SUM rise, CIN&!X2&!X3&!X4 | 57.5 | 122.82 / 76.92 | 3.14 / 2.41 | CIN 6.92, X1 10.03, X2 9.49, X3 6.92, X4 9.49 |
| `fmx12t__inv_1` | 5.630 | 54.2 | A fall to Y rise | 46.7 | 23.35 / 11.25 | 0.53 / 0.267 | A 2.46 |
| `sky130_fd_sc_hd__inv_1` | 3.754 | 76.8 | A fall to Y rise | 67.6 | 23.39 / 11.23 | 0.00595 / 0.0047 | A 2.42 |
| `sky130_fd_sc_hs__inv_1`, information | 4.795 | 56.6 | A fall to Y rise | 48.7 | 23.56 / 11.03 | 0.527 / 0.267 | A 2.91 |
| `fmx12t__inv_4` | 9.384 | 31.8 | A fall to Y rise | 23.2 | 39.88 / 15.36 | 2.12 / 1.07 | A 9.17 |
| `sky130_fd_sc_hd__inv_4` | 6.256 | 45.6 | A fall to Y rise | 26.2 | 40.54 / 16.83 | 0.0238 / 0.0188 | A 9.60 |
| `sky130_fd_sc_hs__inv_4`, information | 7.992 | 34.6 | A fall to Y rise | 23.8 | 43.68 / 17.34 | 2.11 / 1.07 | A 10.88 |
| `fmx12t__buf_1` | 7.507 | 89.7 | A fall to X fall | 47.8 | 22.47 / 18.63 | 0.535 / 0.535 | A 2.66 |
| `sky130_fd_sc_hd__buf_1` | 3.754 | 112.0 | A rise to X rise | 83.0 | 21.85 / 17.00 | 0.00923 / 0.00923 | A 2.23 |
| `sky130_fd_sc_hs__buf_1`, information | 6.394 | 85.1 | A fall to X fall | 48.6 | 23.28 / 18.20 | 0.532 / 0.461 | A 2.47 |
| `fmx12t__buf_4` | 13.138 | 107.3 | A fall to X fall | 27.8 | 39.55 / 33.99 | 2.12 / 1.34 | A 2.66 |
| `sky130_fd_sc_hd__buf_4` | 7.507 | 141.2 | A fall to X fall | 29.9 | 39.66 / 35.22 | 0.0272 / 0.0235 | A 2.58 |
| `sky130_fd_sc_hs__buf_4`, information | 11.189 | 81.6 | A fall to X fall | 23.0 | 39.91 / 38.56 | 2.11 / 1.45 | A 3.65 |
| `fmx12t__and2_1` | 9.384 | 104.9 | B fall to X fall, A | 48.2 | 23.56 / 20.62 | 1.06 / 0.669 | A 3.08, B 3.18 |
| `sky130_fd_sc_hd__and2_1` | 6.256 | 170.0 | B fall to X fall, A | 74.5 | 23.50 / 18.66 | 0.018 / 0.0127 | A 1.63, B 1.61 |
| `sky130_fd_sc_hs__and2_1`, information | 7.992 | 95.6 | B fall to X fall, A | 50.4 | 24.21 / 20.02 | 0.773 / 0.594 | A 2.52, B 2.38 |
| `fmx12t__and2_2` | 11.261 | 103.6 | B fall to X fall, A | 29.9 | 28.40 / 25.33 | 1.07 / 1.07 | A 3.09, B 3.18 |
| `sky130_fd_sc_hd__and2_2` | 7.507 | 200.2 | B fall to X fall, A | 50.1 | 28.80 / 23.45 | 0.0215 / 0.018 | A 1.65, B 1.61 |
| `sky130_fd_sc_hs__and2_2`, information | 7.992 | 97.1 | B fall to X fall, A | 32.3 | 29.56 / 26.15 | 1.07 / 1.05 | A 2.71, B 2.87 |
| `fmx12t__ebufn_1` | 13.138 | 120.6 | A rise to Z rise, !TE_B | 100.7 | 33.97 / 23.80 | 0.54 / 0.346 | A 2.37, TE_B 3.23 |
| `sky130_fd_sc_hd__ebufn_1` | 10.010 | 176.8 | A rise to Z rise, !TE_B | 151.3 | 33.22 / 22.87 | 0.0141 / 0.0127 | A 1.96, TE_B 3.17 |
| `sky130_fd_sc_hs__ebufn_1`, information | 12.787 | 117.5 | A rise to Z rise, !TE_B | 101.7 | 38.61 / 24.99 | 0.77 / 0.525 | A 2.38, TE_B 4.45 |
| `fmx12t__ebufn_2` | 15.014 | 91.0 | A fall to Z fall, !TE_B | 58.1 | 51.32 / 35.26 | 1.07 / 0.736 | A 3.11, TE_B 5.78 |
| `sky130_fd_sc_hd__ebufn_2` | 11.261 | 155.2 | A fall to Z fall, !TE_B | 85.1 | 43.82 / 29.98 | 0.0185 / 0.0163 | A 2.01, TE_B 4.19 |
| `sky130_fd_sc_hs__ebufn_2`, information | 14.386 | 96.6 | A fall to Z fall, !TE_B | 58.7 | 47.80 / 33.68 | 1.07 / 0.785 | A 2.53, TE_B 5.50 |
| `fmx12t__fa_1` | 50.674 | 317.0 | B fall to COUT fall, A&!CIN | 113.6 | 115.57 / 77.04 | 3.86 / 3.15 | A 5.52, B 2.97, CIN 3.09 |
| `sky130_fd_sc_hd__fa_1` | 20.019 | 609.0 | A fall to SUM rise, !B&CIN | 97.1 | 56.78 / 36.62 | 0.0414 / 0.037 | A 7.35, B 6.38, CIN 4.88 |
| `sky130_fd_sc_hs__fa_1`, information | 28.771 | 283.7 | A fall to SUM rise, !B&CIN | 57.4 | 70.66 / 43.76 | 1.57 / 1.2 | A 10.03, B 9.49, CIN 6.92 |
| `fmx12t__fa_2` | 52.550 | 331.1 | B fall to COUT fall, A&!CIN | 115.5 | 134.62 / 90.92 | 4.4 / 3.68 | A 5.52, B 2.97, CIN 3.09 |
| `sky130_fd_sc_hd__fa_2` | 22.522 | 586.7 | A fall to SUM rise, B&!CIN | 81.9 | 69.30 / 46.44 | 0.0467 / 0.0445 | A 8.19, B 7.22, CIN 5.36 |
| `sky130_fd_sc_hs__fa_2`, information | 30.370 | 330.1 | A fall to SUM rise, !B&CIN | 51.8 | 86.72 / 55.25 | 2.14 / 1.74 | A 10.70, B 9.76, CIN 7.40 |
| `fmx12t__ha_1` | 35.659 | 177.6 | A fall to COUT fall, B | 53.8 | 76.26 / 53.28 | 2.55 / 2.34 | A 8.41, B 6.13 |
| `sky130_fd_sc_hd__ha_1` | 12.512 | 305.7 | A fall to SUM fall, !B | 75.8 | 43.73 / 31.95 | 0.0322 / 0.0283 | A 3.24, B 3.03 |
| `sky130_fd_sc_hs__ha_1`, information | 15.984 | 172.4 | B fall to SUM rise, A | 53.5 | 53.24 / 37.06 | 1.44 / 1.24 | A 4.73, B 4.33 |
| `fmx12t__ha_2` | 39.413 | 195.2 | A fall to COUT fall, B | 39.2 | 93.27 / 66.01 | 3.08 / 3.01 | A 8.42, B 6.13 |
| `sky130_fd_sc_hd__ha_2` | 15.014 | 316.1 | B fall to SUM rise, A | 54.4 | 57.13 / 42.09 | 0.0386 / 0.0365 | A 3.61, B 3.40 |
| `sky130_fd_sc_hs__ha_2`, information | 19.181 | 193.1 | B fall to SUM rise, A | 36.8 | 69.85 / 49.58 | 2.13 / 2.03 | A 4.77, B 4.93 |

In the runs of `fmx12t__muxs2_1`, S_N moved 85.2 ps before S as S rose and S_N moved 37.4 ps after S as S fell, as the outputs of the XOR-XNOR do at this slew and load. Each S delay runs from the later of the two rails.

| fmx12t cell | hd partner | Delay ratio | Energy ratio | Area ratio | Delay ratio to hs | Energy ratio to hs |
| --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | `sky130_fd_sc_hd__mux2_1` | 0.401 | 1.179 | 1.500 | 0.702 | 0.959 |
| `fmx12t__muxi2t_1` | `sky130_fd_sc_hd__mux2i_1` | 0.761 | 1.047 | 1.312 | 1.003 | 1.046 |
| `fmx12t__xnx2_1` | `sky130_fd_sc_hd__xor2_1` | 0.730 | 1.904 | 2.786 | 1.011 | 1.913 |
| `fmx12t__muxs2_1` | `sky130_fd_sc_hd__mux2_1` | 0.499 | 1.520 | 2.333 | 0.872 | 1.236 |
| `fmx12t__cmp42_1` | `sky130_fd_sc_hd__fa_1_series` | 0.425 | 1.903 | 2.391 | 0.888 | 1.524 |
| `fmx12t__inv_1` | `sky130_fd_sc_hd__inv_1` | 0.706 | 0.998 | 1.500 | 0.958 | 0.991 |
| `fmx12t__inv_4` | `sky130_fd_sc_hd__inv_4` | 0.699 | 0.984 | 1.500 | 0.921 | 0.913 |
| `fmx12t__buf_1` | `sky130_fd_sc_hd__buf_1` | 0.801 | 1.029 | 2.000 | 1.055 | 0.965 |
| `fmx12t__buf_4` | `sky130_fd_sc_hd__buf_4` | 0.760 | 0.997 | 1.750 | 1.315 | 0.991 |
| `fmx12t__and2_1` | `sky130_fd_sc_hd__and2_1` | 0.617 | 1.003 | 1.500 | 1.098 | 0.973 |
| `fmx12t__and2_2` | `sky130_fd_sc_hd__and2_2` | 0.518 | 0.986 | 1.500 | 1.067 | 0.961 |
| `fmx12t__ebufn_1` | `sky130_fd_sc_hd__ebufn_1` | 0.682 | 1.023 | 1.312 | 1.026 | 0.880 |
| `fmx12t__ebufn_2` | `sky130_fd_sc_hd__ebufn_2` | 0.586 | 1.171 | 1.333 | 0.942 | 1.074 |
| `fmx12t__fa_1` | `sky130_fd_sc_hd__fa_1` | 0.520 | 2.036 | 2.531 | 1.117 | 1.636 |
| `fmx12t__fa_2` | `sky130_fd_sc_hd__fa_2` | 0.564 | 1.942 | 2.333 | 1.003 | 1.552 |
| `fmx12t__ha_1` | `sky130_fd_sc_hd__ha_1` | 0.581 | 1.744 | 2.850 | 1.030 | 1.432 |
| `fmx12t__ha_2` | `sky130_fd_sc_hd__ha_2` | 0.617 | 1.632 | 2.625 | 1.011 | 1.335 |

| fmx12t cell | Load (fF) | Worst delay (ps) | Its arc and side state | hd partner | Partner's worst delay (ps) | Delay ratio |
| --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__inv_4` | 20 | 52.1 | A fall to Y rise | `sky130_fd_sc_hd__inv_4` | 74.1 | 0.703 |
| `fmx12t__buf_4` | 20 | 132.6 | A fall to X fall | `sky130_fd_sc_hd__buf_4` | 165.0 | 0.803 |
| `fmx12t__and2_2` | 10 | 117.8 | B fall to X fall, A | `sky130_fd_sc_hd__and2_2` | 216.8 | 0.543 |
| `fmx12t__ebufn_2` | 10 | 114.0 | A rise to Z rise, !TE_B | `sky130_fd_sc_hd__ebufn_2` | 179.8 | 0.634 |
| `fmx12t__fa_2` | 10 | 345.2 | B fall to COUT fall, A&!CIN | `sky130_fd_sc_hd__fa_2` | 605.9 | 0.570 |
| `fmx12t__ha_2` | 10 | 208.4 | A fall to COUT fall, B | `sky130_fd_sc_hd__ha_2` | 336.5 | 0.619 |

| Tie cell | Area (um2) | Leakage (nW) | HI hold (ohm) | LO hold (ohm) | Area ratio to hd |
| --- | --- | --- | --- | --- | --- |
| `fmx12t__tie_1` | 5.630 | -7.49e-08 | 3175 | 2105 | 1.500 |
| `sky130_fd_sc_hd__conb_1` | 3.754 | 0 | 5.106 | 5.106 |  |
| `sky130_fd_sc_hs__conb_1`, information | 4.795 | 0 | 4.769 | 4.769 |  |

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
| `fmx12t__cmp42_1` | 95.717 | 747.9 | X4 fall to SUM rise, !CIN&!X1&!X2&X3 | 84.3 | 149.36 / 96.83 | 38.6 / 32.2 | CIN 2.99, X1 4.71, X2 2.95, X3 6.38, X4 2.96 |
| `sky130_fd_sc_hd__fa_1_series` | 40.038 | 2011.2 | X1 fall to SUM rise, CIN&!X2&!X3&!X4 | 151.8 | 78.42 / 49.23 | 0.0868 / 0.0782 | CIN 4.79, X1 7.18, X2 6.24, X3 4.79, X4 6.24 |
| `sky130_fd_sc_hs__fa_1_series`, information | 57.542 | 800.9 | X1 fall to SUM rise, !CIN&!X2&!X3&X4 | 80.4 | 98.28 / 61.69 | 17.1 / 14.3 | CIN 6.83, X1 9.91, X2 9.37, X3 6.83, X4 9.37 |
| `fmx12t__inv_1` | 5.630 | 72.9 | A rise to Y fall | 60.8 | 17.99 / 8.49 | 2.83 / 1.42 | A 2.43 |
| `sky130_fd_sc_hd__inv_1` | 3.754 | 100.8 | A fall to Y rise | 93.6 | 17.94 / 8.66 | 0.00911 / 0.00773 | A 2.37 |
| `sky130_fd_sc_hs__inv_1`, information | 4.795 | 68.9 | A fall to Y rise | 61.8 | 19.66 / 9.32 | 2.83 / 1.43 | A 2.87 |
| `fmx12t__inv_4` | 9.384 | 41.4 | A rise to Y fall | 25.2 | 32.42 / 13.08 | 11.3 / 5.69 | A 9.05 |
| `sky130_fd_sc_hd__inv_4` | 6.256 | 57.0 | A fall to Y rise | 33.6 | 31.54 / 13.48 | 0.0311 / 0.0238 | A 9.40 |
| `sky130_fd_sc_hs__inv_4`, information | 7.992 | 41.5 | A fall to Y rise | 26.4 | 34.85 / 14.40 | 11.3 / 5.72 | A 10.72 |
| `fmx12t__buf_1` | 7.507 | 127.1 | A fall to X fall | 65.8 | 17.50 / 14.63 | 2.85 / 2.85 | A 2.63 |
| `sky130_fd_sc_hd__buf_1` | 3.754 | 160.8 | A rise to X rise | 116.9 | 17.69 / 13.92 | 0.0119 / 0.0119 | A 2.19 |
| `sky130_fd_sc_hs__buf_1`, information | 6.394 | 115.9 | A fall to X fall | 63.6 | 18.08 / 15.01 | 2.85 / 2.56 | A 2.44 |
| `fmx12t__buf_4` | 13.138 | 147.7 | A fall to X fall | 41.6 | 31.80 / 26.85 | 11.3 / 7.11 | A 2.63 |
| `sky130_fd_sc_hd__buf_4` | 7.507 | 199.6 | A fall to X fall | 43.7 | 31.42 / 28.60 | 0.0374 / 0.0315 | A 2.53 |
| `sky130_fd_sc_hs__buf_4`, information | 11.189 | 109.9 | A fall to X fall | 32.5 | 32.05 / 30.29 | 11.4 / 7.96 | A 3.61 |
| `fmx12t__and2_1` | 9.384 | 147.8 | B fall to X fall, A | 67.3 | 19.10 / 16.73 | 5.68 / 3.57 | A 3.04, B 3.14 |
| `sky130_fd_sc_hd__and2_1` | 6.256 | 267.3 | B fall to X fall, A | 106.8 | 18.98 / 14.58 | 0.0174 / 0.0142 | A 1.58, B 1.56 |
| `sky130_fd_sc_hs__and2_1`, information | 7.992 | 134.7 | B rise to X rise, A | 67.6 | 19.41 / 16.04 | 4.49 / 3.26 | A 2.48, B 2.35 |
| `fmx12t__and2_2` | 11.261 | 143.2 | B fall to X fall, A | 43.8 | 22.86 / 20.41 | 5.7 / 5.69 | A 3.04, B 3.13 |
| `sky130_fd_sc_hd__and2_2` | 7.507 | 319.0 | B fall to X fall, A | 75.9 | 23.10 / 18.70 | 0.0244 / 0.0171 | A 1.60, B 1.56 |
| `sky130_fd_sc_hs__and2_2`, information | 7.992 | 130.6 | B fall to X fall, A | 45.3 | 23.91 / 21.62 | 5.7 / 5.69 | A 2.67, B 2.83 |
| `fmx12t__ebufn_1` | 13.138 | 167.2 | A rise to Z rise, !TE_B | 134.0 | 27.04 / 18.76 | 2.87 / 1.96 | A 2.33, TE_B 3.20 |
| `sky130_fd_sc_hd__ebufn_1` | 10.010 | 265.3 | A rise to Z rise, !TE_B | 218.8 | 26.49 / 18.32 | 0.0215 / 0.018 | A 1.92, TE_B 3.11 |
| `sky130_fd_sc_hs__ebufn_1`, information | 12.787 | 162.2 | A rise to Z rise, !TE_B | 135.3 | 30.89 / 20.29 | 4.47 / 2.98 | A 2.35, TE_B 4.41 |
| `fmx12t__ebufn_2` | 15.014 | 124.5 | A fall to Z fall, !TE_B | 78.0 | 40.91 / 28.49 | 5.71 / 4.01 | A 3.06, TE_B 5.74 |
| `sky130_fd_sc_hd__ebufn_2` | 11.261 | 229.9 | A fall to Z fall, !TE_B | 122.9 | 34.76 / 23.86 | 0.0256 / 0.0203 | A 1.96, TE_B 4.12 |
| `sky130_fd_sc_hs__ebufn_2`, information | 14.386 | 132.8 | A fall to Z fall, !TE_B | 78.5 | 39.32 / 27.33 | 5.71 / 4.3 | A 2.50, TE_B 5.46 |
| `fmx12t__fa_1` | 50.674 | 476.5 | B fall to COUT fall, A&!CIN | 141.1 | 92.44 / 61.89 | 21 / 17.1 | A 5.44, B 2.92, CIN 3.05 |
| `sky130_fd_sc_hd__fa_1` | 20.019 | 1056.3 | A fall to SUM rise, !B&CIN | 151.8 | 41.08 / 27.60 | 0.0434 / 0.0391 | A 7.16, B 6.23, CIN 4.78 |
| `sky130_fd_sc_hs__fa_1`, information | 28.771 | 407.1 | A fall to SUM rise, !B&CIN | 80.4 | 57.22 / 35.02 | 8.56 / 7.14 | A 9.90, B 9.37, CIN 6.84 |
| `fmx12t__fa_2` | 52.550 | 499.3 | B fall to COUT fall, A&!CIN | 66.6 | 106.71 / 72.21 | 23.9 / 20 | A 5.45, B 2.92, CIN 3.05 |
| `sky130_fd_sc_hd__fa_2` | 22.522 | 940.0 | A fall to SUM rise, B&!CIN | 119.6 | 53.01 / 35.73 | 0.0584 / 0.0488 | A 8.01, B 7.08, CIN 5.27 |
| `sky130_fd_sc_hs__fa_2`, information | 30.370 | 471.7 | A fall to SUM rise, !B&CIN | 69.6 | 68.77 / 43.88 | 11.4 / 10 | A 10.56, B 9.63, CIN 7.31 |
| `fmx12t__ha_1` | 35.659 | 252.3 | A fall to COUT fall, B | 73.6 | 60.44 / 43.20 | 13.7 / 12.7 | A 8.32, B 6.04 |
| `sky130_fd_sc_hd__ha_1` | 12.512 | 511.9 | A fall to SUM fall, !B | 110.6 | 35.53 / 25.68 | 0.0326 / 0.0305 | A 3.15, B 2.97 |
| `sky130_fd_sc_hs__ha_1`, information | 15.984 | 246.3 | B fall to SUM rise, A | 73.4 | 42.42 / 29.92 | 7.94 / 6.96 | A 4.66, B 4.26 |
| `fmx12t__ha_2` | 39.413 | 280.9 | A fall to COUT fall, B | 56.7 | 72.45 / 52.37 | 16.5 / 16.3 | A 8.32, B 6.04 |
| `sky130_fd_sc_hd__ha_2` | 15.014 | 498.5 | B fall to SUM rise, A | 83.6 | 45.04 / 33.27 | 0.0416 / 0.0384 | A 3.52, B 3.34 |
| `sky130_fd_sc_hs__ha_2`, information | 19.181 | 273.9 | B fall to SUM rise, A | 51.5 | 55.61 / 39.48 | 11.4 / 11.1 | A 4.70, B 4.86 |

In the runs of `fmx12t__muxs2_1`, S_N moved 109.6 ps before S as S rose and S_N moved 48.3 ps after S as S fell, as the outputs of the XOR-XNOR do at this slew and load. Each S delay runs from the later of the two rails.

| fmx12t cell | hd partner | Delay ratio | Energy ratio | Area ratio | Delay ratio to hs | Energy ratio to hs |
| --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | `sky130_fd_sc_hd__mux2_1` | 0.338 | 1.232 | 1.500 | 0.694 | 0.965 |
| `fmx12t__muxi2t_1` | `sky130_fd_sc_hd__mux2i_1` | 0.712 | 1.148 | 1.312 | 1.001 | 1.040 |
| `fmx12t__xnx2_1` | `sky130_fd_sc_hd__xor2_1` | 0.694 | 2.008 | 2.786 | 0.982 | 1.923 |
| `fmx12t__muxs2_1` | `sky130_fd_sc_hd__mux2_1` | 0.405 | 1.599 | 2.333 | 0.831 | 1.253 |
| `fmx12t__cmp42_1` | `sky130_fd_sc_hd__fa_1_series` | 0.372 | 1.905 | 2.391 | 0.934 | 1.520 |
| `fmx12t__inv_1` | `sky130_fd_sc_hd__inv_1` | 0.723 | 1.003 | 1.500 | 1.059 | 0.915 |
| `fmx12t__inv_4` | `sky130_fd_sc_hd__inv_4` | 0.726 | 1.028 | 1.500 | 0.997 | 0.930 |
| `fmx12t__buf_1` | `sky130_fd_sc_hd__buf_1` | 0.790 | 0.989 | 2.000 | 1.097 | 0.968 |
| `fmx12t__buf_4` | `sky130_fd_sc_hd__buf_4` | 0.740 | 1.012 | 1.750 | 1.344 | 0.992 |
| `fmx12t__and2_1` | `sky130_fd_sc_hd__and2_1` | 0.553 | 1.006 | 1.500 | 1.098 | 0.984 |
| `fmx12t__and2_2` | `sky130_fd_sc_hd__and2_2` | 0.449 | 0.990 | 1.500 | 1.096 | 0.956 |
| `fmx12t__ebufn_1` | `sky130_fd_sc_hd__ebufn_1` | 0.630 | 1.021 | 1.312 | 1.031 | 0.875 |
| `fmx12t__ebufn_2` | `sky130_fd_sc_hd__ebufn_2` | 0.542 | 1.177 | 1.333 | 0.938 | 1.041 |
| `fmx12t__fa_1` | `sky130_fd_sc_hd__fa_1` | 0.451 | 2.250 | 2.531 | 1.170 | 1.615 |
| `fmx12t__fa_2` | `sky130_fd_sc_hd__fa_2` | 0.531 | 2.013 | 2.333 | 1.059 | 1.552 |
| `fmx12t__ha_1` | `sky130_fd_sc_hd__ha_1` | 0.493 | 1.701 | 2.850 | 1.025 | 1.425 |
| `fmx12t__ha_2` | `sky130_fd_sc_hd__ha_2` | 0.564 | 1.608 | 2.625 | 1.025 | 1.303 |

| fmx12t cell | Load (fF) | Worst delay (ps) | Its arc and side state | hd partner | Partner's worst delay (ps) | Delay ratio |
| --- | --- | --- | --- | --- | --- | --- |
| `fmx12t__inv_4` | 20 | 69.4 | A rise to Y fall | `sky130_fd_sc_hd__inv_4` | 96.9 | 0.717 |
| `fmx12t__buf_4` | 20 | 185.2 | A fall to X fall | `sky130_fd_sc_hd__buf_4` | 233.8 | 0.792 |
| `fmx12t__and2_2` | 10 | 164.7 | B fall to X fall, A | `sky130_fd_sc_hd__and2_2` | 344.2 | 0.479 |
| `fmx12t__ebufn_2` | 10 | 155.6 | A rise to Z rise, !TE_B | `sky130_fd_sc_hd__ebufn_2` | 271.1 | 0.574 |
| `fmx12t__fa_2` | 10 | 519.1 | B fall to COUT fall, A&!CIN | `sky130_fd_sc_hd__fa_2` | 969.8 | 0.535 |
| `fmx12t__ha_2` | 10 | 299.2 | A fall to COUT fall, B | `sky130_fd_sc_hd__ha_2` | 529.4 | 0.565 |

| Tie cell | Area (um2) | Leakage (nW) | HI hold (ohm) | LO hold (ohm) | Area ratio to hd |
| --- | --- | --- | --- | --- | --- |
| `fmx12t__tie_1` | 5.630 | 4.16e-08 | 4133 | 3655 | 1.500 |
| `sky130_fd_sc_hd__conb_1` | 3.754 | 0 | 5.771 | 5.771 |  |
| `sky130_fd_sc_hs__conb_1`, information | 4.795 | 0 | 5.37 | 5.37 |  |

