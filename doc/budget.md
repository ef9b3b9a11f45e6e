# CI budget

CI must finish within 60 minutes on a machine that may have only two cores, so each step is budgeted in CPU minutes against the 120 that two cores give in an hour, with a quarter kept as margin. The table holds the estimates of the architecture and, where a run exists, the measured figure. `.ci/run` and `make check` print each step's elapsed time, so a step that outgrows its budget shows in the log of the landing that broke it.

| Step | Budget (CPU min) | Measured |
| --- | --- | --- |
| installs and tool checks | 2 | 3.9 s wall at b60f461 |
| layouts, LEF, extraction of own and kit cells | 3 | about 50 s wall (the core step less `make lib`) at ec20dea, with 34 kit cells |
| characterisation, all cells, two corners | 35 | the core step took 1,403 s wall at b60f461, all but about 50 s of it `make lib`; 1,507 s wall for `make lib` at ec20dea, about 50 CPU min on a host 1.5 times slower than that of the projection |
| Verilog, datasheets | 2 | under 1 s each |
| five routed blocks (four proof blocks and `mult8_cells`) | 16 | 458 s wall for `make block` at b60f461, about 14 CPU min, for the four proof blocks; `mult8_cells` is not built |
| exhaustive runs and path runs | 6 | about 20 s wall of exhaustive runs within `make block`, nine netlists; no path run yet |
| unit tests | 3 | 109 s wall at b60f461 |
| kit comparison (`make compare`) | 5 | 246 s wall at b60f461 |
| sign-off run, with arcs, kit benches, faults and the routed check | 18 | 501 s wall at b60f461, with five faults and seven kit benches, no routed check yet |
| total | 90 | 2,716 s wall for `make check` at b60f461 |

The rows are those of the architecture's budget. The measured column is wall time on two cores, so a step that keeps both cores busy uses up to twice its figure in CPU time.

## The measuring run

The figures come from `.ci/run` on a fresh clone of main at 9243a4e, with the five central cells (`muxtg2_1`, `muxi2t_1`, `xnx2_1`, `muxs2_1` and `cmp42_1`), the tap and the four fill cells, held to two cores with `taskset -c 0,1` on an eight-core machine, with an empty HOME. It was green, and `make check` took 1,440 s of wall time: 56 s of unit tests, 936 s for the core group, 283 s for the sign-off run and 165 s for `make compare`, against 15 s for the comparison at the previous landing, because of the compressor and its two-adder partner.

The run at 21d09df was made the same way, with the tree generator and the block step added. Its `make check` took 1,435 s: 68 s of unit tests, 839 s for the core group, 134 s for `make block`, 246 s for the sign-off run and 149 s for `make compare`. `make block` writes the four netlists, runs all operand pairs through each, and routes the two hd blocks (162 and 257 cells) side by side with one core each before OpenSTA times them.

The run at 3e0a681 was made the same way, after the first support cells (`inv_1`, `inv_4`, `buf_1`, `buf_4`, `and2_1`, `and2_2` and `tie_1`) were added. Its `make check` took 1,501 s: 76 s of unit tests, 832 s for the core group, 113 s for `make block`, 337 s for the sign-off run and 142 s for `make compare`. The support cells' 16 pieces (25 points each) took under a second apiece and finished within 7 s of each other at the end of `make lib`, and the tie cell has leakage only. The sign-off run grew by the fifth fault and by the arcs of the new cells.

The core group is almost all characterisation. `make lib` ran its 32 pieces in 916 s on the two cores, and the compressor's ten pieces (one for each input and corner) took about 1,800 s of the CPU time, about 180 s each. The sign-off run is longer than at the previous landing (51 s in its CI run) because its arcs check now re-simulates the compressor's arcs (204 more items) and its kit bench runs the compressor and two `fa_1` in series at both corners.

The run at ec20dea was made the same way, after the second set of support cells (`ebufn_1`, `ebufn_2`, `fa_1`, `fa_2`, `ha_1` and `ha_2`) was added. It was green, and `make check` took 2,612 s: 110 s of unit tests, 1,555 s for the core group, 196 s for `make block`, 488 s for the sign-off run and 263 s for `make compare`. Most of the growth is the host. `make budget` on it, held to cores 6 and 7 while another run used two other cores, gave 0.62 s a point for the compressor and 0.12 s for the MUX2, against 0.41 s and 0.07 s on the host of the table below, so this host is about 1.5 times slower. The compressor's ten pieces took about 1,300 s of the 1,507 s that `make lib` ran, and the twelve pieces of the new full and half adders about 200 s more. The run before it on a clean clone, at efc46c9 with stale LEFs of two cells, reached the sign-off run after 1,740 s for the core group, and its sign-off run failed only on those two LEFs.

The run of `make block` at 2da379b was made on a fresh clone with an empty HOME, held to two cores, after the third hd block (`hd_fah`) was added. It took 380 s of wall time and 664 s of user CPU, against 196 s at ec20dea for two blocks. The three flows run side by side with two threads each, and `hd_fa`, `hd_mux` and `hd_fah` took 322, 260 and 351 s. The `hd_fah` flow is the longest: its global and detailed routing steps took 102 and 100 s of CPU, against 63 and 67 s for `hd_fa` and 37 and 47 s for `hd_mux`, and the router's pin access on the kit's fast adders was 99 s of the first (from the flow's step logs). The same routes with one thread each, on the working tree before that commit, took 425 s. So the routed blocks use about 11 of their 15 CPU minutes before the fmx12t block is added, and the fourth route will pass the row unless it is about half as long as these.

The `.ci/run` at 78fb970, on a fresh clone held to two cores with an empty HOME, was green, and `make check` took 2,816 s: 108 s of unit tests, 1,416 s for the core group, 392 s for `make block`, 583 s for the sign-off run and 317 s for `make compare`.

The `.ci/run` at b60f461 was made the same way, after the fmx12t platform and the routed timed `mult8` were added. It was green, and `make check` took 2,716 s: 109 s of unit tests, 1,403 s for the core group, 458 s for `make block`, 501 s for the sign-off run and 246 s for `make compare`. The sign-off run and the comparison were shorter than at 78fb970 with the same work, which points to a less loaded host. `make block` now routes four blocks side by side with two threads each, and the flows took 325 s (fmx12t), 370 s (`hd_fa`), 382 s (`hd_mux`) and 415 s (`hd_fah`) of wall time. Alone on two threads of an eight-core host, in its first route (with a tap distance of 14.72 um), the fmx12t flow took 102 s of wall time and 122 s of user CPU. `make block` on that host, on the working tree before b60f461, took 229 s of wall time and 13.6 CPU minutes (user and system) for all of its work, the four flows, the nine exhaustive runs and OpenSTA. So the four proof blocks use about 14 of the 16 CPU minutes of the five routed blocks' row, and `mult8_cells` will pass the row unless it routes in about 2 CPU minutes; the row must grow, or the budget of a step that comes in under its row must move to it, when that block is added.

The `.ci/run` at 780ef75, made the same way with the same work after a second read of the block's code, was green, but `make check` took 3,467 s of its 3,600: 140 s of unit tests, 1,803 s for the core group, 493 s for `make block`, 691 s for the sign-off run and 339 s for `make compare`. The core group took 400 s more than at b60f461 with no change to it, so the host's speed varies by about a quarter from run to run, and at its slow end `.ci/run` has about two minutes of margin. Characterisation is the step to shrink first (pending row `fulcrum:budget:characterisation`).

## The compressor

The compressor was also characterised alone, one corner at a time, with `python3 -m fulcrum.characterise` held to two cores.

| Corner | Points | Wall | CPU | CPU per point |
| --- | --- | --- | --- | --- |
| ss_100C_1v60 | 1,540 | 441 s | 784 s | 0.51 s |
| tt_025C_1v80 | 1,560 | 548 s | 945 s | 0.61 s |

Each arc of the compressor has eight side states, so the characteriser runs all sixteen states of each input at the four corners and the centre of the grid (80 points) and then every state that was slowest at one of them over the whole grid. That second stage is the larger part. It runs between 8 and 14 of the 16 states of each input over the grid (at tt, 8 for X4 and 14 for X2), because the slowest state differs between SUM, CARRY and COUT, between their rising and falling edges, and between small and large slews. A settling allowance of 1.0 ns instead of 1.5 ns was tried at ss and saved no CPU time, so the allowance stays at 1.5 ns.

`make budget` times one ngspice process that runs 25 grid points of one side state at ss_100C_1v60, as the characteriser runs them. On this host, held to cores 6 and 7, the MUX2 took 0.07 s a point and the compressor 0.41 s a point.

## Projection for the library

The projection counts the points of each planned cell from its function, with the side-state rule of the characteriser, and prices each point by the measured runs. The five central cells and the first support cells are measured.

| Cells | Points per corner | CPU per corner |
| --- | --- | --- |
| `muxtg2_1`, `muxi2t_1`, `xnx2_1`, `muxs2_1` (measured) | 550 | 63 s |
| `cmp42_1` (measured) | 1,550 | 784 s at ss, 945 s at tt |
| `fa_1`, `fa_2` | 600 | 138 s |
| `inv`, `buf` and `and2` at both drives (measured) | 200 | under 10 s |
| `ha_1` and `ebufn` at both drives | 300 | 25 s |
| total | 3,200 | about 1,020 s at ss, about 1,180 s at tt |

At two corners this comes to about 37 CPU minutes on this host, against the budget of 35, and the compressor is more than three quarters of it. On the host of the run at aec3b66, which was about 1.6 times slower, it would be about 59. So the compressor's characterisation is the step that must change. Its second stage should run a state over the whole grid only where that state is the slowest of its arc at a sampled point by more than the arcs check's tolerance, rather than every state that is slowest at any point for any output edge. The other levers, in order, are a settling allowance fitted to each cell and a budget for characterisation taken from the routed blocks' share if they come in under 15. The fast corner is not added until one of these makes room for it.
