# Characterisation

We characterise every cell on the netlist that `signoff extract` writes for it (`build/extracted/CELL.spice`), because that is the netlist that the sign-off run simulates again. `make lib` runs `python3 -m fulcrum.characterise`, which writes one Liberty file per corner of the specification under `build/lib/`, and `make verilog` adds the specify blocks to the cell models under `build/verilog/`. `make views` copies both over the committed `lib/` and `verilog/`.

A cell is described in `cells/FUNCTION/cell.toml` by its inputs, the function of each output in Liberty syntax, and its drive. The arcs follow from the functions. For example the MUX2 gets one positive-unate arc from each data input, and two arcs from S, one for each sense, with `when` conditions `!A0&A1` and `A0&!A1`.

The tie cell is the one cell without an input. Its outputs have the functions 1 and 0, and its Liberty entry holds the pins, the area and `cell_leakage_power` from its one state, with no arc and no `leakage_power` group, as the kit's `conb_1` has it. Every device of the tie has zero volts across it, so that leakage is ngspice's noise floor (about 1e-7 nW, of either sign).

## Conventions

The Liberty files keep the kit's conventions, so that the comparison with `sky130_fd_sc_hd` is made on equal terms.

| Item | Value |
| --- | --- |
| units | ns, pF, V, mA, nW for leakage, pJ for internal energy |
| delay | 50% of the input to 50% of the output |
| slew | 20% to 80%, derate 1.0 |
| input waveform | straight ramp (its full swing takes slew / 0.6) |
| input slews (ns) | 0.01, 0.04, 0.15, 0.5, 1.5 |
| loads (pF) at drive 1 | 0.0005, 0.002, 0.008, 0.03, 0.1, multiplied by the drive |
| corners | tt_025C_1v80 and ss_100C_1v60, read from the specification. ss_100C_1v60 bounds delay at 100 C only, because at 1.6 V the cells are slower when cooler |

## Transients

For one input, one side state, one slew and one load we run two transients, one in which the input rises and one in which it falls. Every output edge that follows is measured, so one pair of runs serves all outputs. The work is split by cell, corner and input. Each piece is one ngspice process in its own folder under `build/char/`, with one thread, and the pieces run in parallel with the longest first. A progress line is printed as each piece ends.

Each transient starts from the DC state before its edge. An earlier version moved the input up and then down in one transient, and that read some edges fast. The inner node of an AOI22 pull-up (px in the MUX*) floats while its select device is off, and after the first edge it held a level that sped up the second. The falling-S arc of the MUX* at ss then read 456 ps against 475 ps from a start at DC, 4% fast, which is close to the 5% that signoff's arcs check allows. Two transients of half the length cost about the same as one of full length, because the models are loaded once per process. A test compares the falling edge with ngspice's own `.meas` on a deck that starts from DC.

Each edge gets a window of the input ramp plus the cell's settling allowance (1 ns unless `settle_ns` says more) plus six times a rough output slew (20 ps plus 5 ns/pF of load). Every output must lie within 2% of its rail at the start and the end of each window, or the run stops. The largest time step is a fifth of the same rough output slew, and the run sets `chgtol=1e-16` and `trtol=0.3`. We need both because the default settings sampled a fast output edge behind a slow input ramp only every 10 to 20 ps, and the 20% to 80% slew then read up to 20% high. With these settings the slews of the MUX2 lie within 0.6% of a run with a 0.2 ps step.

The kit's combined model library takes about 10 s to load in each ngspice process. We therefore cut the subcircuits of the devices that the netlists use out of the same kit files (`models_fet.spice` and its parameter files) into a temporary folder outside the project, for each run. It loads in about 0.3 s and gives the same waveforms to the last digit.

## Side states

Each table entry is the delay of the slowest side state that sensitises the arc at that slew and load, because the slowest state can change across a table (design review finding 6). The slew and the internal energy at that entry come from the same run. With up to four states, every state is simulated at every point. With more, all states are simulated at the four corners and the centre of the grid first, and each state that was slowest at any of those five points is then simulated over the whole grid. The states picked at the five points are written to `build/char/CELL/CORNER/side_states.txt`, one line for each arc, output edge and point. On the compressor, whose arcs have eight states each, the slowest state of an X1 to SUM arc at tt is one state at the smallest slew and another at the largest, so the whole grid is needed for both.

## Select pairs

The MUX* `fmx12t__muxs2_1` has a dual-rail select, and its `cell.toml` says so with two keys: `legal = "S ^ S_N"` (the states the cell may see) and `complement = { S_N = "S" }` (S_N moves only as the complement of S). A single rail moving alone would start or end with S = S_N, where both AOI22 gates of the MUX* are enabled or both are off, and the outputs go to a state that the function does not describe (second review, case R3).

We therefore never move S_N on its own. The piece for S moves both rails, S_N as the complement of S, and the same table goes to the arcs of S and of S_N with the edges exchanged. The capacitance of each rail comes from its own source, and leakage is given for the legal states only. A test moves S alone on the MUX* schematic and checks that the run stops on an unsettled output, while the paired move gives clean edges on both outputs.

The architecture asks for the rails to move with the skew that `fmx12t__xnx2_1` gives them, and the characteriser can do that. A `skew` key names the source cell and its two outputs, the skew is measured on the source's extracted netlist at the middle of its grid (the widest of its input moves and side states), S_N is moved that much later, and each delay is taken from the later rail. Tests check that a late S_N shortens the delay by about its lag while an early one leaves it, and the skew of one xnx2 move against ngspice's own `.meas`.

The MUX* does not set `skew`, for two reasons. An xnx2 gives its two outputs about one gate apart, because one of them is reached through its first-stage gate and the other directly, so with that skew the output often moves on the earlier rail and the delay from the later rail comes out short or even negative. The test `test_xnx2_skew_moves_the_select_arcs_beyond_the_arcs_tolerance` runs the two schematics at tt, 0.15 ns and 8 fF. There the xnx2's X_N leads a rising X by 73 ps and trails a falling one by 39 ps, and with that skew the S to X rise of the MUX* (A0 low, A1 high) drops from 151 ps to 71 ps. signoff's arcs check drives a legal pair on one edge, and it would fail any table that far from its own runs. STA still sees the skew, because each rail has its own arc and the later arrival of S and S_N wins. The skew part of case R3 stays open in `signoff/pending`.

## Three-state outputs

A three-state cell names the condition under which each output floats, for example `three_state = { Z = "TE_B" }` in the `cell.toml` of `fmx12t__ebufn_1`. The data arc from A is then taken only in the states where Z is driven before and after the edge (TE_B low), and TE_B gets an enable arc and a disable arc, as in the kit's Liberty.

| Arc | Edge of TE_B | How it is measured |
| --- | --- | --- |
| `three_state_enable`, negative unate | fall | Z is held through a 1 ohm switch at the rail opposite A until 1 ps before the edge starts, then released. The delay and slew are those of Z leaving that rail, so `cell_rise` comes from A high and `cell_fall` from A low. The signoff arcs check also starts an enabled output at the other rail. |
| `three_state_disable`, positive unate | rise | Z is held at mid-rail through the same switch for the whole run. The delay runs from TE_B's 50% crossing until the current that the driver gives into Z falls to a tenth of its value before the edge. `cell_rise` (0 to Z) comes from A low and `cell_fall` (1 to Z) from A high. The transitions are scalar zeros, as in the kit's libraries, and the arc has no internal energy. |

A test times the disable of the buffer schematic a second way, with Z held by an ideal source and ngspice's own `.meas` on the driver's current. At tt, 50 ps and 5 fF it gives 35.38 ps (0 to Z) and 39.23 ps (1 to Z) against the characteriser's 35.36 ps and 39.22 ps. The disable time can come out negative at slow input slews, because the enable device facing the pin turns off before TE_B reaches 50%. The kit's own tables for `ebufn_1` show the same. The capacitance of Z is measured with the driver off (TE_B high). A source ramps Z from rail to rail in 0.1 ns in each input state where Z floats, and the charge that it delivers over the swing gives `rise_capacitance` and `fall_capacitance`, averaged over those states. Two tests check it on a schematic of the buffer with drain areas (`tests/cases/char/ebufn.spice`). Adding 20 fF to Z adds 20 fF to the figure within 1%, and the figure lies within 25% of a second simulation, the small-signal capacitance of Z at mid-rail from an AC run. At tt the charge gives 2.65 fF and the AC run 3.08 fF (the mean of A low and A high), 14% apart, from the runs of those two tests. The same two methods on the extracted netlists at cf16bc5 give 2.83 fF against 3.17 fF for `fmx12t__ebufn_1` and 4.72 fF against 5.40 fF for `fmx12t__ebufn_2` (11% and 13% apart), with the decks of the second test pointed at `build/extracted/`. The small-signal figure is the higher in every case. One likely part of the gap is the inner node of the stack that the conducting data device joins to Z, which follows Z only part of the way over a full swing, but that was not measured. The specify block takes the enable arc's delays for the path from TE_B, and the disable arc has no path of its own.

## One point

`python3 -m fulcrum.characterise --point 0.05 0.005 [CELL ...]` runs each cell at that one input slew (ns) and load (pF) at every corner, with the same side-state rule, and prints the slowest arc of each cell. It writes no Liberty. This is how the delays at 50 ps and 5 fF in the closing notes and the budget page are taken.

## Other figures

| Figure | How it is measured |
| --- | --- |
| pin capacitance | charge drawn from the input's source over the edge's window, over the swing, at the middle slew and the smallest load, averaged over the side states; `capacitance` is the mean of rise and fall |
| internal energy | supply charge over the window times VDD, less the mean leakage current times the window, less C V^2 of each output load that the supply charges; shared equally among the outputs that switch |
| leakage | VDD times the DC supply current (VPWR and VPB) for every input state, with `cell_leakage_power` the mean |

A test checks the energy against C V^2 of 50 fF inside an inverter cell (`tests/test_characterise.py`), which gives 174 fJ against 162 fJ from C V^2 alone (the devices add their own drain and gate charge). The sign-off run re-simulates delays, slews, capacitance, leakage and energy. In the sign-off run after each edge was started from DC, its `arcs` check found every delay and slew of the four central cells within 0.5% of its own ngspice runs at both corners (452 items). With one transient for both edges, the same check had found gaps of up to 4.05% on the MUX* and 4.0% on the XOR-XNOR.

## Errors

A missing or garbled netlist, an ngspice error, a transient that stops short of its end, an output that does not settle, and an edge that does not happen each stop the run with a message that names the cell, corner, arc and grid point, for example `fmx12t__muxtg2_1 ss_100C_1v60 A1->X (A1 fall) at slew 0.5 ns, load 0.1 pF, side state !A0&S: the transient stopped at 6e-09 s of 8.715e-09 s (no convergence)`. There is no time limit.

## Verilog timing

The specify block of each model has one path for each Liberty arc, with the `when` condition as a state-dependent path. Its delays are the cell_rise and cell_fall entries at the middle of the tt tables (slew 0.15 ns, load 0.008 pF at drive 1), rounded to 1 ps inside the table's range. Note that Icarus applies specify delays only with `-gspecify`.

## Not built yet

The following parts of the plan are not in the characteriser yet, and each has a row in `signoff/pending`.

- The minimum-delay Liberty with the fastest side state at every point, which the hold check of the registered block reads (second review, case R4).

Input pins carry no internal energy of their own yet, so a data input that toggles while its output holds (A1 of the MUX2 while S is low) adds no power in a power analysis.
