# The multiplier block

The reference design is an 8x8 unsigned Wallace multiplier of 4:2 compressors, organised as in the compression unit thesis (Investigation of a Method to Identify Energy Efficient Organization of Compression Unit in Parallel Tree Multipliers, Chapter 3). `fulcrum/tree.py` builds the tree, `fulcrum/netlist.py` writes it as structural Verilog in four cell maps, and `make block` simulates every netlist with all operand pairs and routes the three `sky130_fd_sc_hd` blocks. The fmx12t block is not routed yet. Every cell of its map has a layout and a Liberty, and the fmx12t platform of the flow is not built.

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

`python3 -m fulcrum.products` runs all 65,536 operand pairs through a netlist in Icarus and compares every product with a * b, an x counting as wrong. It then raises `oe_n` and requires every product bit to read z. The hd cells use the kit's Verilog with `FUNCTIONAL` and a unit delay, and the fmx12t cells use the committed models in `verilog/`, or the functional models in `cells/FUNCTION/` for cells that are not drawn yet. All five netlists give every product right (`make block` at 2da379b, 2026-12-21).

The checker's tests apply two patches to copies of generated netlists. Each patch begins by saying that it is a deliberate test bug. One moves a wire in the `hd_fa` netlist and must give wrong products, and the other ties one select pair of the `muxs2` netlist and must give x. A missing netlist, one that does not compile, a cell without a model and a garbled or partial printout all fail.

## Routed hd blocks

The three hd maps are placed and routed by OpenROAD-flow-scripts on the stock `sky130hd` platform (`flow/hd.mk`), with `SYNTH_NETLIST_FILES` set to the generator's netlist, every cell `dont_touch`, ports left unbuffered, 40% core utilisation and seed 1. Each flow runs with two threads on every machine, so a block routes alike everywhere. `flow/mult8.sdc` times the combinational block with a virtual clock, a 50 ps transition on every input and 5 fF on every output. `make block` checks that the router left no violation and that the final netlist still holds every generated cell as written (the flow added none to any block).

OpenSTA then reads each block's final netlist and SPEF with the kit's Liberty at each corner. The report must agree with its own worst slack, and every driver must be annotated except the tie outputs that the netlist leaves open. A second report gives the slowest path from `oe_n` to a product bit.

| Block | Corner | Worst path (ns) | Path | oe_n to product (ns) |
| --- | --- | --- | --- | --- |
| `hd_fa` | tt_025C_1v80 | 6.509 | b[0] to p[15], 18 cells | 0.405 to p[8] |
| `hd_fa` | ss_100C_1v60 | 14.407 | b[0] to p[15], 18 cells | 0.705 to p[8] |
| `hd_mux` | tt_025C_1v80 | 4.363 | b[0] to p[15], 20 cells | 0.401 to p[10] |
| `hd_mux` | ss_100C_1v60 | 8.569 | b[0] to p[15], 20 cells | 0.699 to p[10] |
| `hd_fah` | tt_025C_1v80 | 3.478 | b[0] to p[15], 17 cells | 0.379 to p[0] |
| `hd_fah` | ss_100C_1v60 | 6.610 | b[0] to p[15], 18 cells | 0.657 to p[0] |

| Block | Cells | Die (um) |
| --- | --- | --- |
| `hd_fa` | 163 | 70.13 x 70.13 |
| `hd_mux` | 258 | 77.10 x 77.10 |
| `hd_fah` | 163 | 82.19 x 82.19 |

These are from `make block` at 2da379b on 2026-12-21 in a clean clone, held to two cores. `hd_fah` is the fastest hd block at both corners, 20% faster than `hd_mux` at tt and 23% at ss, so every ratio of the fmx12t block is taken against it. `block.fastest` picks the block with the shortest worst path, and its tests give it three unequal figures in every order of the blocks. The `hd_fa` path runs through three full-adder sums in the tree and eleven carries of the ripple, about 0.39 ns each at tt. Each `mux2i_1` of the `hd_mux` chain takes 0.14 to 0.30 ns. The `hd_fah` path enters its ripple at the third bit, and from there its `fahcon_1` and `fahcin_1` stages take 0.13 and 0.18 ns in turn. `hd_fah` has the largest die, because `fah_1`, `fahcon_1` and `fahcin_1` each have 1.69 times the area of `fa_1`.

The die comes from the flow's floorplan: a square core whose area is the cells' area over the 40% utilisation, with a 1 um margin on each side. Recomputed for `hd_fah` from the areas of the kit's Liberty, its 163 cells have 2,572.5 um^2, so the core side is sqrt(2,572.5 / 0.4) = 80.19 um and the die side 82.19 um, as the DEF gives. The same sum gives 70.13 and 77.10 um for the other two.

As a second method, the `hd_fah` block's worst path and its path from `oe_n` at tt are summed again from the kit's tables alone. Each stage's delay is interpolated at the input slew and load that the report gives, with the slowest arc of its input pin. The sums are 3.479 ns against OpenSTA's 3.478 ns, and 0.381 ns against 0.379 ns, and `make block` fails if a sum is more than 3% from OpenSTA's figure.

## Without wires

`make block` also times the generator's four netlists from the Liberty files alone, with no wires: the kit's Liberty for the hd maps and ours (`lib/`) for fmx12t. These figures are a forecast for the fmx12t block, which is not routed yet. They are not figures of the specification. Our Liberty comes from C-only extraction and reads about 8% fast, so the fmx12t figures flatter it by about that much.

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

The wires of the routed hd blocks add 2 to 10% to these paths. Mixes of the hd maps where they are faster, such as the `hd_mux` tree with the `hd_fah` ripple, are not built (pending row `fulcrum:review:R10`).

## Cell choice on both sides

The fmx12t netlist may use drive-2 cells and picks cells by path timing. The hd netlist must be given the same freedom: its map chooses drives with the same path-timing procedure, from the kit cells of every drive that the fmx12t map may use (for example `fa_2` and `ebufn_2` where the fmx12t map may place `fmx12t__fa_2` and `fmx12t__ebufn_2`), before either block is routed (second review, case R1). Without that, a block with drive-2 cells on its worst path at 4.8 ns against a drive-1 hd block at 5.0 ns gives a ratio of 0.96, where drive-2 kit cells at the same places might reach 4.5 ns and a ratio of 1.07. Both maps are at drive 1 so far (except `buf_4`), and the drive choice is not built.

## Path simulations

The binding ratio comes from ngspice runs of the five worst paths of each block. In those runs every cell's side inputs are held at its slowest sensitising state at that slew and load, found by simulating each state (second review, case R2). `write_path_spice` picks one sensitising state, which need not be the slowest, and a cmp42 input to SUM has eight such states per sense where a kit xor2 has one, so the error would favour fmx12t. The OpenSTA ratio is printed beside the ngspice ratio, and a gap of more than 10% between them is reported as a miss. These runs and the `block_timing` bench are not built yet.
