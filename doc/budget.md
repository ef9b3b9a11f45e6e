# CI budget

CI must finish within 60 minutes on a machine that may have only two cores, so each step is budgeted in CPU minutes against the 120 that two cores give in an hour, with a quarter kept as margin. The table holds the estimates of the architecture and, where a run exists, the measured figure. `.ci/run` and `make check` print each step's elapsed time, so a step that outgrows its budget shows in the log of the landing that broke it.

| Step | Budget (CPU min) | Measured |
| --- | --- | --- |
| installs and tool checks | 3 | 3 s wall |
| layouts, LEF, extraction of own and kit cells | 4 | 6.8 s wall (own cells only) |
| characterisation, all cells, two corners | 35 | not built |
| Verilog, datasheets | 2 | not built |
| three routed blocks | 15 | not built |
| block checks and path simulations | 5 | not built |
| unit tests | 3 | 1.6 s wall |
| sign-off run, with the kit benches and the faults | 23 | 27.5 s wall, 0.8 CPU min |
| total | 90 | 39 s wall, 1.0 CPU min |

## The measuring run

The figures come from `.ci/run` on a fresh clone of main with the first six cells (`fmx12t__muxtg2_1`, `fmx12t__tap_1` and the four fill cells), held to two cores with `taskset -c 0,1` on an eight-core machine, with an empty HOME. The whole run took 39 s of wall time and 55.7 s of user time. A separate `signoff run signoff/fmx12t.toml` under the same two cores took 28.2 s of wall time, 45.9 s of user time and 4.0 s of system time.

In that sign-off run every check but routed, liberty and arcs ran: drc and abutment with KLayout and Magic's full rules (15 s and 21 s, overlapping), lvs, pex and lef (about 7 s each), original (5 s), the tap and rail benches at both corners (21 s, with logic), and the two planted faults (5 s). The routed block, the Liberty checks and the kit benches did not run, so the sign-off figure will grow with them.

The 25-point characterisation batch of a compressor-sized netlist at ss has not been timed, because the characteriser does not exist yet. That measurement and the characterisation step are pending rows, and the table's characterisation budget stays an estimate until then.
