# CI budget

CI must finish within 60 minutes on a machine that may have only two cores, so each step is budgeted in CPU minutes against the 120 that two cores give in an hour, with a quarter kept as margin. The table holds the estimates of the architecture and, where a run exists, the measured figure. `.ci/run` and `make check` print each step's elapsed time, so a step that outgrows its budget shows in the log of the landing that broke it.

| Step | Budget (CPU min) | Measured |
| --- | --- | --- |
| installs and tool checks | 3 | 2.2 s wall |
| layouts, LEF, extraction of own and kit cells | 4 | about 13 s wall (the core step less `make lib`), of which 4.2 s for the eight kit cells |
| characterisation, all cells, two corners | 35 | 64 s wall, 2.1 CPU min (the four central cells); about 28 CPU min projected for the library on this host, 44 on the host of the previous run |
| Verilog, datasheets | 2 | under 1 s each |
| three routed blocks | 15 | not built |
| block checks and path simulations | 5 | not built |
| unit tests | 3 | 24.9 s wall |
| sign-off run, with the kit benches and the faults | 23 | 58 s wall, 1.7 CPU min |
| total | 90 | 169 s wall for `.ci/run` |

## The measuring run

The figures come from `.ci/run` on a fresh clone of main at b5372f9, with the four central cells (`muxtg2_1`, `muxi2t_1`, `xnx2_1` and `muxs2_1`), the tap and the four fill cells, held to two cores with `taskset -c 0,1` on an eight-core machine, with an empty HOME. `make check` took 167 s of wall time: 25 s of unit tests, 77 s for the core group, 52 s for the sign-off run and 13 s for `make compare`. In the same clone, under the same two cores, `make lib` then took 64 s of wall time and 126 s of CPU time, `make compare` 17 s and 24 s of CPU time, and a separate `signoff run signoff/fmx12t.toml` 58 s of wall time and 103 s of CPU time.

That sign-off run judged every check but routed. The spec check, with the four kit benches at both corners, took 34 s, alongside arcs (517 items at both corners, 41 s), logic, abutment and drc, and the three planted faults 16 s. Each kit bench runs one cell and its partner in a few ngspice processes, and they load the models from signoff's own header, which includes the kit's model files directly and loads in about 0.3 s.

This host is faster than the one of the previous measuring run, at aec3b66, where `make lib` took 103 s of wall time and 198 s of CPU time for the same four cells. The batches below were timed on both, and the projection gives both.

## Characterisation batches

`make budget` extracts the kit's `sky130_fd_sc_hd__fa_1` and times one ngspice process that runs 25 grid points of one side state at ss_100C_1v60, as the characteriser runs them. Two kit fa_1 cells in series stand in for the compressor, at its size of 56 devices. The figures are from two cores in the measuring clone of each run.

| Netlist | Devices | Per point at b5372f9 | Per point at aec3b66 |
| --- | --- | --- | --- |
| `fmx12t__muxtg2_1` | 12 | 0.08 s | 0.14 s |
| two `sky130_fd_sc_hd__fa_1` in series | 56 | 0.51 s | 0.79 s |

With one transient for both edges the same batches had taken 0.08 s and 0.88 s a point on the older host. Two transients from DC cost the MUX2 more, because each adds an operating point and a start-up, while the compressor-sized batch, whose time goes into its long settling windows, got a little cheaper. The four central cells together run 1,100 points at two corners in 126 s of CPU here, 0.11 s a point, because the three cells whose outputs are driven through two devices in series settle with 2 ns rather than 1 ns. The compressor-sized batch runs with a settling allowance of 3 ns rather than 1 ns, because the sum takes about 1 ns to follow its first input at ss.

Two levers are already in. Each ngspice process loads only the two device models that the library uses, which takes about 0.3 s instead of 6 to 10 s for the kit's combined library through `.lib`. A finer charge tolerance (`chgtol=1e-16`, `trtol=0.3`) lets the largest step be a fifth of the expected output slew rather than a fifteenth, which made a point about 2.5 times faster at the same accuracy.

## Projection for the library

The projection counts the points (side state, slew and load) of each planned cell from its function (the four central cells are measured), with the side-state rule of the characteriser (all states everywhere up to four states, otherwise five sample points and then the slowest states over the grid), and prices each point by device count between the two measured batches. The second stage of the compressor is taken as about 400 points, because its count depends on which states turn out slowest.

| Cells | Points per corner | Per point here | CPU per corner here | Per point at aec3b66 | CPU per corner at aec3b66 |
| --- | --- | --- | --- | --- | --- |
| `muxtg2_1`, `muxi2t_1`, `xnx2_1`, `muxs2_1` (measured) | 550 | 0.11 s | 63 s | 0.18 s | 99 s |
| `cmp42_1` (880 first stage, about 400 second) | 1,300 | 0.45 s | 585 s | 0.70 s | 910 s |
| `fa_1`, `fa_2` | 600 | 0.23 s | 138 s | 0.38 s | 228 s |
| `ha_1`, `inv`, `buf`, `and2` and `ebufn` at both drives | 500 | 0.08 s | 40 s | 0.14 s | 70 s |
| total | 2,950 | | 826 s | | 1,307 s |

At two corners this comes to about 28 CPU minutes on this host and 44 on the older one, against the budget of 35, and the compressor alone is more than two thirds of it. The budget does not name a host, so the miss on the slower one stays listed in `signoff/pending`. The compressor's arcs to SUM and CARRY have eight side states each, and the side inputs that its COUT does not depend on (X4 and CIN) multiply the states of the COUT arcs by four. The levers left, in order, are a settling allowance fitted to each cell, fewer second-stage states where two states give the same table within a picosecond, and a longer budget for characterisation taken from the routed blocks' share if they come in under 15.
