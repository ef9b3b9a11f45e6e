# CI budget

CI must finish within 60 minutes on a machine that may have only two cores, so each step is budgeted in CPU minutes against the 120 that two cores give in an hour, with a quarter kept as margin. The table holds the estimates of the architecture and, where a run exists, the measured figure. `.ci/run` and `make check` print each step's elapsed time, so a step that outgrows its budget shows in the log of the landing that broke it.

| Step | Budget (CPU min) | Measured |
| --- | --- | --- |
| installs and tool checks | 3 | 3.5 s wall |
| layouts, LEF, extraction of own and kit cells | 4 | about 20 s wall (own cells only, the core step less `make lib`) |
| characterisation, all cells, two corners | 35 | 103 s wall, 3.3 CPU min (the four central cells); about 44 CPU min projected for the library |
| Verilog, datasheets | 2 | under 1 s (Verilog only) |
| three routed blocks | 15 | not built |
| block checks and path simulations | 5 | not built |
| unit tests | 3 | 25.7 s wall |
| sign-off run, with the kit benches and the faults | 23 | 68 s wall, 2.0 CPU min |
| total | 90 | 218 s wall for `.ci/run` |

## The measuring run

The figures come from `.ci/run` on a fresh clone of main with the four central cells (`muxtg2_1`, `muxi2t_1`, `xnx2_1` and `muxs2_1`), the tap and the four fill cells, held to two cores with `taskset -c 0,1` on an eight-core machine, with an empty HOME. `make check` took 214 s of wall time: 26 s of unit tests, 121 s for the core group and 67 s for the sign-off run. In the same clone, under the same two cores, `make lib` then took 103 s of wall time and 198 s of CPU time, and a separate `signoff run signoff/fmx12t.toml` took 68 s of wall time and 120 s of CPU time.

That sign-off run judged every check but routed. Its arcs check (517 items at both corners) took 41 s, alongside logic, abutment and drc, and the three planted faults 24 s. The routed block and the kit benches did not run, so the sign-off figure will grow with them.

## Characterisation batches

`make budget` extracts the kit's `sky130_fd_sc_hd__fa_1` and times one ngspice process that runs 25 grid points of one side state at ss_100C_1v60, as the characteriser runs them. Two kit fa_1 cells in series stand in for the compressor, at its size of 56 devices. On two cores, in the measuring clone of the run above, after each point became two transients from DC, it gave these figures.

| Netlist | Devices | CPU for 25 points | Per point |
| --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | 12 | 3.6 s | 0.14 s |
| two `sky130_fd_sc_hd__fa_1` in series | 56 | 19.7 s | 0.79 s |

With one transient for both edges the same batches had taken 0.08 s and 0.88 s a point. Two transients from DC cost the MUX2 more, because each adds an operating point and a start-up, while the compressor-sized batch, whose time goes into its long settling windows, got a little cheaper. The four central cells together run 1,100 points at two corners in 198 s of CPU, 0.18 s a point, because the three cells whose outputs are driven through two devices in series settle with 2 ns rather than 1 ns. The compressor-sized batch runs with a settling allowance of 3 ns rather than 1 ns, because the sum takes about 1 ns to follow its first input at ss.

Two levers are already in. Each ngspice process loads only the two device models that the library uses, which takes about 0.3 s instead of 10 s for the kit's whole combined library. A finer charge tolerance (`chgtol=1e-16`, `trtol=0.3`) lets the largest step be a fifth of the expected output slew rather than a fifteenth, which made a point about 2.5 times faster at the same accuracy.

## Projection for the library

The projection counts the points (side state, slew and load) of each planned cell from its function (the four central cells are measured), with the side-state rule of the characteriser (all states everywhere up to four states, otherwise five sample points and then the slowest states over the grid), and prices each point by device count between the two measured batches (0.14 s at 12 devices, 0.79 s at 56). The second stage of the compressor is taken as about 400 points, because its count depends on which states turn out slowest.

| Cells | Points per corner | Per point | CPU per corner |
| --- | --- | --- | --- |
| `muxtg2_1`, `muxi2t_1`, `xnx2_1`, `muxs2_1` (measured) | 550 | 0.18 s | 99 s |
| `cmp42_1` (880 first stage, about 400 second) | 1,300 | 0.70 s | 910 s |
| `fa_1`, `fa_2` | 600 | 0.38 s | 228 s |
| `ha_1`, `inv`, `buf`, `and2` and `ebufn` at both drives | 500 | 0.14 s | 70 s |
| total | 2,950 | | 1,307 s |

At two corners this comes to about 44 CPU minutes against the budget of 35, and the compressor alone is more than two thirds of it. This is a miss, and it is listed in `signoff/pending`. The compressor's arcs to SUM and CARRY have eight side states each, and the side inputs that its COUT does not depend on (X4 and CIN) multiply the states of the COUT arcs by four. The levers left, in order, are a settling allowance fitted to each cell, fewer second-stage states where two states give the same table within a picosecond, and a longer budget for characterisation taken from the routed blocks' share if they come in under 15.
