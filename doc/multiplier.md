# The multiplier block

The reference design is an 8x8 unsigned Wallace multiplier of 4:2 compressors, organised as in the compression unit thesis (Investigation of a Method to Identify Energy Efficient Organization of Compression Unit in Parallel Tree Multipliers, Chapter 3). The block's code lives in `fulcrum/block/`, apart from the cell code. `tree.py` builds the tree, and `netlist.py` writes it as structural Verilog in four cell maps. `make platform` writes the fmx12t platform of the flow, and `make block` simulates every netlist with all operand pairs, routes the four proof blocks each alone in its own die, simulates every routed netlist again, and times the blocks with OpenSTA.

## Tree

The stage heights follow equations 3.5 and 3.6 of the thesis with four inputs, so 8 rows go to 4 and then 2, and 12 rows go to 6, 4 and 2. The recursion stalls at a height of three, which a stage of full adders takes to two (this happens for sizes such as 5 and 7, not for 8 or 12).

In each stage the rows are taken four at a time, and each set of four rows becomes one row of sums and one row of carries. Rows that are left over pass to the next stage unchanged. Within a set, a chain of compressors starts at the lowest column that holds four bits, with its first CIN tied low, and each COUT feeds the CIN of the compressor one column up. The chain does not stop where the column height drops. A column of three bits gets a compressor with X4 tied low, and a column of two bits gets a full adder on its bits and the incoming COUT, which ends the chain. Columns that no chain reaches get a full adder for three bits and a half adder for two. Without the continued chain, the last COUT of the first set of the 8x8 tree would land in column 8 as a fifth bit (design review finding 1).

The generator checks every column's height against W(j) after every stage, and the width of the final adder against equation 3.3 (2N - stages - 1). The final adder starts with a half adder at the lowest column of two bits, ripples through full-adder bits, and ends in an XOR at column 2N - 1, whose carry out is always zero.

`make tree` prints both sizes beside the 4:2 column of Tables 2 and 4, which `scripts/thesis_tables` copies from the thesis into `tests/fixtures/thesis_tables.txt`. Every figure agrees.

| Figure | 8x8, ours | 8x8, Table 2 | 12x12, ours | 12x12, Table 4 |
| --- | --- | --- | --- | --- |
| stages | 2 | 2 | 3 | 3 |
| 4:2 compressors | 17 | 17 | 49 | 49 |
| (3,2) counters in the tree | 7 | 7 | 12 | 12 |
| (2,2) counters in the tree | 7 | 7 | 15 | 15 |
| final adder bits | 13 | 13 | 20 | 20 |
| (3,2) counters in the final adder | 11 | 11 | 18 | 18 |
| (2,2) counters in the final adder | 1 | 1 | 1 | 1 |

Column heights of the 8x8 tree, column 0 first (also kept in `tests/cases/tree_8x8_heights.txt`):

| After | Heights |
| --- | --- |
| partial products | 1 2 3 4 5 6 7 8 7 6 5 4 3 2 1 0 |
| stage 1 (W = 4) | 1 1 2 2 3 3 4 4 4 4 4 2 2 2 2 0 |
| stage 2 (W = 2) | 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 1 |

The 10x10 tree gives the 4:2 column of Table 3 as well (32, 8 and 13). Sizes whose top column would need a counter, such as 32, are refused with a message, because that counter's carry would land past the product.

## Netlists

Every map has the same outside. The 16 operand bits each drive eight AND gates through a `buf_4`, and the 16 product bits leave through `ebufn_1` drivers enabled by `oe_n`, as a multiplier does on a shared result bus. `oe_n` drives the sixteen TE_B pins through one `buf_4` of its own, as an operand bit does; unbuffered, the port carried 16 TE_B pins of 3.1 fF (the kit's `ebufn_1`) or 3.2 fF (ours) with their wires, which the constraint's ideal 50 ps input edge hid. Every tied pin has its own tie cell. The flow is told not to buffer the ports.

| Map | Compressor | Final adder | Cells |
| --- | --- | --- | --- |
| `fmx12t` | `fmx12t__cmp42_1` | `ha_1`, then `xnx2_1` and `muxi2t_1` with a sum cell at each bit, then `xnx2_1` | 173 |
| `hd_fa` | two `fa_1` (Fig. 2 of Energy Efficient Implementation of Modified 4:2 Compressor in High Speed Multipliers) | `ha_1`, a ripple of `fa_1`, then `xor2_1` | 163 |
| `hd_mux` | `xor2_1`, `xor2_1`, `xnor2_1`, `xnor2_1`, `mux2_1`, `mux2_1` (the paper's Section III) | `ha_1`, then `xnor2_1`, `mux2i_1` and `xor2_1` or `xnor2_1` at each bit, then `xor2_1` or `xnor2_1` | 258 |
| `hd_fah` | two `fah_1`, the first sum on the second's CI | `ha_1`, a ripple of alternating `fahcon_1` and `fahcin_1`, then `xnor2_1` | 163 |

The tree's full and half adders are `fa_1` and `ha_1` in the first three maps, and `fah_1` and `ha_1` in `hd_fah`. Both multiplexer chains use an inverting cell at every bit and alternate the polarity of the carry, so no inverter sits on the chain. At a bit whose incoming carry is inverted, the generate input needs A inverted, and an `inv_1` beside the chain gives it (five of them in the 8x8 adder).

`hd_fah` is built from the kit's full adders made for speed. Its compressor is two `fah_1`. The first takes X1, X2 and X3. Its sum and the compressor's CIN arrive last, so they take the second adder's two fastest pins: the sum goes on CI and CIN on B, and X4 takes A. In the kit's typical Liberty at the middle of each table, CI and B reach SUM in 358 and 353 ps at worst and A in 387 ps, and CI reaches COUT in 312 ps against 374 and 395 ps from B and A. The tree's full adders are `fah_1` with the tree's CIN, the end of a compressor chain where there is one, on CI. The final adder is a ripple of alternating `fahcon_1`, which takes a true carry on CI and gives COUT_N, and `fahcin_1`, which takes that inverted carry on CIN and gives a true COUT. So no inverter sits on the chain. The 8x8 adder has eleven such bits, six `fahcon_1` and five `fahcin_1`, so the last carry arrives inverted and the top bit is an `xnor2_1`. `netlist.carry_polarity` finds every `fahcon_1` whose CI is not a true carry and every `fahcin_1` whose CIN is not an inverted one, and its tests move a carry in a copy of the netlist each way.

For each fmx12t sum bit the generator chooses between two cells by path timing, from the arcs of `lib/fmx12t__tt_025C_1v80.lib` at the middle of each table:

- `muxtg2_1` with the carry on S and P or P_N (swapped by the carry's polarity) on its data inputs.
- `muxs2_1` with the select pair S and S_N from the X and X_N of the bit's `xnx2_1`, and the carry on either side of the bit's `muxi2t_1` as data. Where P is high the multiplexer's output is the incoming carry inverted, so this sum needs no inverter, and the polarity picks X or X_N.

The choice takes `muxtg2_1` at all 11 bits. Its select arc (191 ps worst) is faster than the `muxs2_1` data path, which waits for the carry multiplexer first, and its data arc (183 ps) is a little faster than the `muxs2_1` select arc (188 ps). So the fmx12t netlist holds no `muxs2_1`, and the test that it uses every row cell is kept as an expected failure with a pending row (`fulcrum:block:muxs2_in_block`). `make block` also writes `mult8_fmx12t_muxs2.v` with a `muxs2_1` at every sum bit. That netlist passes the exhaustive run and the test that every `muxs2_1` takes S and S_N from one `xnx2_1` (design review finding 5), and a copy with one select pair tied gives x in the products.

## Exhaustive simulation

`python3 -m fulcrum.block.products` runs all 65,536 operand pairs through a netlist in Icarus and compares every product with a * b, an x counting as wrong. It then raises `oe_n` and requires every product bit to read z. The hd cells use the kit's Verilog with `FUNCTIONAL` and a unit delay, and the fmx12t cells use the committed models in `verilog/`. `make block` runs it on the five netlists of the generator and, after the flow, on the final netlist of each of the four routed blocks. A wrong product or a bus that is not released fails `make block`. All nine netlists give every product right, and every product bit reads z with `oe_n` high (`make block` in the `.ci/run` at b60f461).

The checker's tests apply two patches to copies of generated netlists. Each patch begins by saying that it is a deliberate test bug. One moves a wire in the `hd_fa` netlist and must give wrong products, and the other ties one select pair of the `muxs2` netlist and must give x. A missing netlist, one that does not compile, a cell without a model and a garbled or partial printout all fail.

## The fmx12t platform

`make platform` (`python3 -m fulcrum.block.platform`) writes `build/platform/fmx12t/`, a platform of OpenROAD-flow-scripts. It copies the technology LEF, the RC setup, the RCX rules and the global routing settings of the flow's stock `sky130hd` platform, and names the stock platform's KLayout technology, so no file of the stock platform is edited. The rest is our own:

- one cell LEF, with the site `unit12t` (0.46 x 4.08 um) first and then every row cell of `signoff/fmx12t.toml` from `build/lef/`;
- the Liberty at tt and ss and the GDS of every cell, from the build;
- routing tracks from the template: li1 on the 0.46 um site columns and the 0.34 um track pitch, met1 at 0.34 um both ways, and the stock platform's tracks on met2 to met5;
- a power grid whose met1 rails follow the cells' 0.48 um rails, one every 4.08 um row (each net every second row, a pitch of 8.16 um), with the stock platform's met4 and met5 straps;
- `fmx12t__tap_1` as the tap, `fmx12t__tie_1` as the tie and the four fill cells.

The writer takes the netlist that will be routed and refuses a cell that it uses without a LEF, a GDS or a Liberty cell at both corners, naming the cell. The tap and fill cells have no Liberty, so the flow leaves them out of the final netlist.

The tap distance comes from LU.2 and LU.3 of `rules/sky130.toml`. A tap's contact sits at the rail of its half of the row, and the diffusion of that half lies within half the row height (2.04 um) of the rail, so along the row a point may lie up to sqrt(15^2 - 2.04^2) = 14.861 um from a tap's centre. Two rows that meet at a rail share its well. OpenROAD's `tapcell` puts a tap every twice its distance in each row, the rows offset by the distance, and the first tap of each row the distance from the row's start (as the DEF of the first route showed). So the farthest point is a row's start, the distance and half a tap from the first tap's centre, and the distance is 14.861 - 0.23 = 14.631 um rounded down to whole sites: 31 sites, 14.26 um. Taps 28.52 um apart in a row leave 28.06 um, room for the widest cell that the template allows (24 um; the compressor is 23.46 um). A first route with a distance of 14.72 um, the reach rounded down without the half tap, left the start of each row 14.95 um from its first tap's centre. `make block` now measures this on the fmx12t block's DEF: it takes the taps of both rows at each rail, and fails if a point of a row lies farther than 14.861 um from the nearest. The routed block's farthest point lies 14.490 um from a tap (`make block` in the `.ci/run` at b60f461). `tests/test_platform.py` recomputes the distance from the rule table, and a table with LU.2 one grid step (0.005 um) below 12.815 um, where the widest cell no longer fits between taps, fails.

The flow warns that every generated cell is `dont_touch` and is left out of its global connection of the power pins, in the hd blocks as in ours. So the cells' power pins are not joined to VDD and VSS in the flow's database; the rails join them in the layout, where the cells' met1 rails lie under the grid's.

## Routed blocks

The four proof blocks are placed and routed by OpenROAD-flow-scripts, each alone in its own die: the timed fmx12t map on the fmx12t platform (`flow/fmx12t.mk`) and the three hd maps on the stock `sky130hd` platform (`flow/hd.mk`). Both include `flow/mult8.mk`, which sets `SYNTH_NETLIST_FILES` to the generator's netlist, makes every cell `dont_touch` (`flow/dont_touch.tcl`), leaves the ports unbuffered and sets 40% core utilisation and seed 1. Each flow runs with two threads on every machine, so a block routes alike everywhere. `flow/mult8.sdc` times the combinational block with a virtual clock, a 50 ps transition on every input and 5 fF on every output.

After each flow, `make block` (`fulcrum/block/flow.py`) checks that:

- the router's DRC report is empty;
- every pin is reached: in the SPEF of the final block, each net's resistors join every pin of the net to its driver, and every net of the generator's netlist with two pins or more, or a port, has wires;
- the final netlist holds every generated cell, of the same type and on the same nets, and no cell that the flow added.

All four blocks pass (`make block` in the `.ci/run` at b60f461).

OpenSTA then reads each block's final netlist and SPEF at each corner, with our Liberty for the fmx12t block (the platform's copy of the build's, the same as `lib/`) and the kit's for the hd blocks. The report must agree with its own worst slack, every driver must be annotated except the tie outputs that the netlist leaves open, and every line of each path must be read. A second report gives the slowest path from `oe_n` to a product bit.

| Block | Corner | Worst path (ns) | Path | oe_n to product (ns) |
| --- | --- | --- | --- | --- |
| `fmx12t` | tt_025C_1v80 | 3.156 | b[0] to p[15], 19 cells | 0.391 to p[4] |
| `fmx12t` | ss_100C_1v60 | 4.683 | b[3] to p[15], 18 cells | 0.555 to p[4] |
| `hd_fa` | tt_025C_1v80 | 6.509 | b[0] to p[15], 18 cells | 0.405 to p[8] |
| `hd_fa` | ss_100C_1v60 | 14.407 | b[0] to p[15], 18 cells | 0.705 to p[8] |
| `hd_mux` | tt_025C_1v80 | 4.363 | b[0] to p[15], 20 cells | 0.401 to p[10] |
| `hd_mux` | ss_100C_1v60 | 8.569 | b[0] to p[15], 20 cells | 0.699 to p[10] |
| `hd_fah` | tt_025C_1v80 | 3.478 | b[0] to p[15], 17 cells | 0.379 to p[0] |
| `hd_fah` | ss_100C_1v60 | 6.610 | b[0] to p[15], 18 cells | 0.657 to p[0] |

The cells along each worst path, from the operand's buffer to the product's driver:

| Block | Corner | Cells |
| --- | --- | --- |
| `fmx12t` | tt | `buf_4`, `and2_1`, two `cmp42_1`, `fa_1`, `xnx2_1`, eleven `muxi2t_1`, `xnx2_1`, `ebufn_1` |
| `fmx12t` | ss | `buf_4`, `and2_1`, `cmp42_1`, `fa_1`, `xnx2_1`, eleven `muxi2t_1`, `xnx2_1`, `ebufn_1` |
| `hd_fa` | both | `buf_4`, `and2_1`, fourteen `fa_1`, `xor2_1`, `ebufn_1` |
| `hd_mux` | both | `buf_4`, `and2_1`, `xor2_1`, `mux2_1`, `xnor2_1`, `fa_1`, `xnor2_1`, eleven `mux2i_1`, `xnor2_1`, `ebufn_1` |
| `hd_fah` | tt | `buf_4`, `and2_1`, four `fah_1`, five `fahcon_1` and four `fahcin_1` alternating, `xnor2_1`, `ebufn_1` |
| `hd_fah` | ss | `buf_4`, `and2_1`, three `fah_1`, six `fahcon_1` and five `fahcin_1` alternating, `xnor2_1`, `ebufn_1` |

| Block | Cells of the generator | Die (um) | Core (um) | Route (s) |
| --- | --- | --- | --- | --- |
| `fmx12t` | 173 | 101.76 x 101.76 | 99.36 x 93.84 | 325 |
| `hd_fa` | 163 | 70.13 x 70.13 | 67.62 x 65.28 | 370 |
| `hd_mux` | 258 | 77.10 x 77.10 | 74.52 x 70.72 | 382 |
| `hd_fah` | 163 | 82.19 x 82.19 | 79.58 x 76.16 | 415 |

The core is the box of the DEF's rows. Each route time is the wall time of one flow, the four running side by side on two cores with two threads each (`make block` in the `.ci/run` at b60f461).

These are from `make block` in the `.ci/run` at b60f461 on 2026-12-21, on a clean clone held to two cores with an empty HOME; a run of the working tree before that commit on eight cores gave the same figures. `hd_fah` is the fastest hd block at both corners, so every ratio is taken against it. `sta.fastest` picks the block with the shortest worst path, and its tests give it three unequal figures in every order of the blocks.

| Corner | Fastest hd block | fmx12t over it, OpenSTA | Mission, `mult8_path_vs_hd` (at most 1.0) | Stretch, `mult8_path_target` (at most 0.5) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | `hd_fah` | 0.907 | met by this ratio | missed |
| ss_100C_1v60 | `hd_fah` | 0.708 | met by this ratio | missed |

This ratio is OpenSTA's, on our Liberty from C-only extraction against the kit's own characterisation, and it is not the binding one. The specification rows take the ratio from the path runs of the `block_timing` bench, which is not built yet, and both rows stay on the pending list until it is. `make block` prints this table with the limits read from the specification.

Half of the fmx12t block's path is its carry chain. At tt the path reaches the chain's first `muxi2t_1` at 1.268 ns, and its eleven stages take 1.613 ns, 0.094 to 0.100 ns where the carry falls and 0.173 to 0.220 ns where it rises. The `hd_fah` path reaches its ripple at 1.602 ns, at the third bit, and its nine `fahcon_1` and `fahcin_1` stages take 1.523 ns, 0.13 and 0.18 ns in turn. So the fmx12t block gains 0.33 ns before the chain and 0.08 ns after it (`xnx2_1` and `ebufn_1` against `xnor2_1` and `ebufn_1`), and loses 0.09 ns in its chain, which is two stages longer. The ratio is lower at ss (0.708) because the kit's full adders slow down more from tt to ss (6.610 / 3.478 = 1.90) than our cells do (4.683 / 3.156 = 1.48). The chain's rising edge is the subject of the carry-chain study that a later issue holds.

The fmx12t block has the largest die. The flow makes a square core of the cells' area over the 40% utilisation, with a 1 um margin on each side. Recomputed from the areas of our Liberty, the 173 cells have 3,980.7 um^2, so the core side is sqrt(3,980.7 / 0.4) = 99.76 um and the die side 101.76 um, as the DEF gives; the rows then fill 99.36 x 93.84 um of it. The same sum gives 82.19 um for `hd_fah` from its 2,572.5 um^2, so the fmx12t block's cells take 1.55 times the area.

The timed fmx12t block's GDS is not judged by the kit's DRC deck. The sign-off's routed check will name `mult8_cells`, the fmx12t block with every row cell, which a later issue builds (pending row `fmx12t:routed`). Its cells, platform and flow are those of the timed block, and the router's own DRC count here is zero.

As a second method, the worst path and the path from `oe_n` at tt of the fastest hd block and of the fmx12t block are summed again from the Liberty tables alone. Each stage's delay is interpolated at the input slew and load that the report gives, with the slowest arc of its input pin whose sense joins the input's edge to the output's. The sums are 3.479 ns against OpenSTA's 3.478 ns and 0.381 against 0.379 ns for `hd_fah`, and 3.159 against 3.156 ns and 0.395 against 0.391 ns for fmx12t (`make block` in the `.ci/run` at b60f461). `make block` fails if a sum is more than 3% from OpenSTA's figure. Before the sum took the arc's sense into account, it gave 3.248 ns for the fmx12t path, because the `xnx2_1` at its end has a positive and a negative arc from B to X_N (0.099 and 0.176 ns) and the sum took the slower.

## Without wires

`make block` also times the generator's four netlists from the Liberty files alone, with no wires: the kit's Liberty for the hd maps and ours for fmx12t. These figures are a forecast and not figures of the specification. Our Liberty comes from C-only extraction and reads about 8% fast, so the fmx12t figures flatter it by about that much.

| Map | Corner | Worst path (ns) | Path | oe_n to product (ns) |
| --- | --- | --- | --- | --- |
| `fmx12t` | tt_025C_1v80 | 2.896 | b[1] to p[15], 18 cells | 0.314 to p[0] |
| `fmx12t` | ss_100C_1v60 | 4.294 | b[3] to p[15], 18 cells | 0.449 to p[0] |
| `hd_fa` | tt_025C_1v80 | 6.371 | b[0] to p[15], 18 cells | 0.339 to p[0] |
| `hd_fa` | ss_100C_1v60 | 14.165 | b[0] to p[15], 18 cells | 0.588 to p[0] |
| `hd_mux` | tt_025C_1v80 | 3.974 | b[0] to p[15], 20 cells | 0.339 to p[0] |
| `hd_mux` | ss_100C_1v60 | 7.827 | b[0] to p[15], 20 cells | 0.588 to p[0] |
| `hd_fah` | tt_025C_1v80 | 3.334 | b[0] to p[15], 17 cells | 0.339 to p[0] |
| `hd_fah` | ss_100C_1v60 | 6.343 | b[0] to p[15], 18 cells | 0.588 to p[0] |

The wires of the routed blocks add 2 to 10% to these paths for the hd blocks and 9% at both corners for the fmx12t block, whose die is the largest. Mixes of the hd maps where they are faster, such as the `hd_mux` tree with the `hd_fah` ripple, are not built (pending row `fulcrum:review:R10`).

## Cell choice on both sides

The fmx12t netlist may use drive-2 cells and picks cells by path timing. The hd netlist must be given the same freedom: its map chooses drives with the same path-timing procedure, from the kit cells of every drive that the fmx12t map may use (for example `fa_2` and `ebufn_2` where the fmx12t map may place `fmx12t__fa_2` and `fmx12t__ebufn_2`), before either block is routed (second review, case R1). Without that, a block with drive-2 cells on its worst path at 4.8 ns against a drive-1 hd block at 5.0 ns gives a ratio of 0.96, where drive-2 kit cells at the same places might reach 4.5 ns and a ratio of 1.07. Both maps are at drive 1 so far (except `buf_4`), and the drive choice is not built.

## Path simulations

The binding ratio comes from ngspice runs of the five worst paths of each block. In those runs every cell's side inputs are held at its slowest sensitising state at that slew and load, found by simulating each state (second review, case R2). `write_path_spice` picks one sensitising state, which need not be the slowest, and a cmp42 input to SUM has eight such states per sense where a kit xor2 has one, so the error would favour fmx12t. The OpenSTA ratio is printed beside the ngspice ratio, and a gap of more than 10% between them is reported as a miss. These runs and the `block_timing` bench are not built yet.
