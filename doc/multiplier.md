# The multiplier block

The reference design is an 8x8 unsigned Wallace multiplier of 4:2 compressors, organised as in the compression unit thesis (Investigation of a Method to Identify Energy Efficient Organization of Compression Unit in Parallel Tree Multipliers, Chapter 3). `fulcrum/tree.py` builds the tree, `fulcrum/netlist.py` writes it as structural Verilog in three cell maps, and `make block` simulates every netlist with all operand pairs and routes the two `sky130_fd_sc_hd` blocks. The fmx12t block is not routed yet. Every cell of its map now has a layout and a Liberty, and the fmx12t platform of the flow is not built.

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

Every map has the same outside. The 16 operand bits each drive eight AND gates through a `buf_4`, and the 16 product bits leave through `ebufn_1` drivers enabled by `oe_n`, as a multiplier does on a shared result bus. Every tied pin has its own tie cell. The flow is told not to buffer the ports.

| Map | Compressor | Final adder | Cells |
| --- | --- | --- | --- |
| `fmx12t` | `fmx12t__cmp42_1` | `ha_1`, then `xnx2_1` and `muxi2t_1` with a sum cell at each bit, then `xnx2_1` | 172 |
| `hd_fa` | two `fa_1` (Fig. 2 of Energy Efficient Implementation of Modified 4:2 Compressor in High Speed Multipliers) | `ha_1`, a ripple of `fa_1`, then `xor2_1` | 162 |
| `hd_mux` | `xor2_1`, `xor2_1`, `xnor2_1`, `xnor2_1`, `mux2_1`, `mux2_1` (the paper's Section III) | `ha_1`, then `xnor2_1`, `mux2i_1` and `xor2_1` or `xnor2_1` at each bit, then `xor2_1` or `xnor2_1` | 257 |

The tree's full and half adders are `fa_1` and `ha_1` in every map. Both multiplexer chains use an inverting cell at every bit and alternate the polarity of the carry, so no inverter sits on the chain. At a bit whose incoming carry is inverted, the generate input needs A inverted, and an `inv_1` beside the chain gives it (five of them in the 8x8 adder).

For each fmx12t sum bit the generator chooses between two cells by path timing, from the arcs of `lib/fmx12t__tt_025C_1v80.lib` at the middle of each table:

- `muxtg2_1` with the carry on S and P or P_N (swapped by the carry's polarity) on its data inputs.
- `muxs2_1` with the select pair S and S_N from the X and X_N of the bit's `xnx2_1`, and the carry on either side of the bit's `muxi2t_1` as data. Where P is high the multiplexer's output is the incoming carry inverted, so this sum needs no inverter, and the polarity picks X or X_N.

The choice takes `muxtg2_1` at all 11 bits. Its select arc (191 ps worst) is faster than the `muxs2_1` data path, which waits for the carry multiplexer first, and its data arc (183 ps) is a little faster than the `muxs2_1` select arc (188 ps). So the fmx12t netlist holds no `muxs2_1`, and the test that it uses every row cell is kept as an expected failure with a pending row (`fulcrum:block:muxs2_in_block`). `make block` also writes `mult8_fmx12t_muxs2.v` with a `muxs2_1` at every sum bit. That netlist passes the exhaustive run and the test that every `muxs2_1` takes S and S_N from one `xnx2_1` (design review finding 5), and a copy with one select pair tied gives x in the products.

## Exhaustive simulation

`python3 -m fulcrum.products` runs all 65,536 operand pairs through a netlist in Icarus and compares every product with a * b, an x counting as wrong. It then raises `oe_n` and requires every product bit to read z. The hd cells use the kit's Verilog with `FUNCTIONAL` and a unit delay, and the fmx12t cells use the committed models in `verilog/`, or the functional models in `cells/FUNCTION/` for cells that are not drawn yet. All four netlists give every product right (`make block` at f310b2a, 2026-12-20).

The checker's tests apply two patches to copies of generated netlists. Each patch begins by saying that it is a deliberate test bug. One moves a wire in the `hd_fa` netlist and must give wrong products, and the other ties one select pair of the `muxs2` netlist and must give x. A missing netlist, one that does not compile, a cell without a model and a garbled or partial printout all fail.

## Routed hd blocks

Both hd maps are placed and routed by OpenROAD-flow-scripts on the stock `sky130hd` platform (`flow/hd.mk`), with `SYNTH_NETLIST_FILES` set to the generator's netlist, every cell `dont_touch`, ports left unbuffered, 40% core utilisation and seed 1. `flow/mult8.sdc` times the combinational block with a virtual clock, a 50 ps transition on every input and 5 fF on every output. `make block` checks that the router left no violation and that the final netlist still holds every generated cell as written (the flow added none to either block).

OpenSTA then reads each block's final netlist and SPEF with the kit's Liberty at each corner. The report must agree with its own worst slack, and every driver must be annotated except the tie outputs that the netlist leaves open.

| Block | Corner | Worst path (ns) | Path |
| --- | --- | --- | --- |
| `hd_fa` | tt_025C_1v80 | 6.497 | b[0] to p[15], 18 cells |
| `hd_fa` | ss_100C_1v60 | 14.384 | b[0] to p[15], 18 cells |
| `hd_mux` | tt_025C_1v80 | 4.358 | b[0] to p[15], 20 cells |
| `hd_mux` | ss_100C_1v60 | 8.603 | b[0] to p[15], 19 cells |

These are from `make block` at f310b2a on 2026-12-20, held to two cores. `hd_mux` is the faster hd block at both corners, so it is the reference that the fmx12t block must beat. The `hd_fa` path runs through three full-adder sums in the tree and eleven carries of the ripple, about 0.39 ns each at tt, where each `mux2i_1` of the `hd_mux` chain takes 0.14 to 0.23 ns.

As a second method, the `hd_fa` path at tt is summed again from the kit's tables alone. Each stage's delay is interpolated at the input slew and load that the report gives, with the slowest arc of its input pin. That sum is 6.503 ns against OpenSTA's 6.497 ns, and `make block` fails if the two are more than 3% apart.

## Cell choice on both sides

The fmx12t netlist may use drive-2 cells and picks cells by path timing. The hd netlist must be given the same freedom: its map chooses drives with the same path-timing procedure, from the kit cells of every drive that the fmx12t map may use (for example `fa_2` and `ebufn_2` where the fmx12t map may place `fmx12t__fa_2` and `fmx12t__ebufn_2`), before either block is routed (second review, case R1). Without that, a block with drive-2 cells on its worst path at 4.8 ns against a drive-1 hd block at 5.0 ns gives a ratio of 0.96, where drive-2 kit cells at the same places might reach 4.5 ns and a ratio of 1.07. Both maps are at drive 1 so far (except `buf_4`), and the drive choice is not built.

## Path simulations

The binding ratio comes from ngspice runs of the five worst paths of each block. In those runs every cell's side inputs are held at its slowest sensitising state at that slew and load, found by simulating each state (second review, case R2). `write_path_spice` picks one sensitising state, which need not be the slowest, and a cmp42 input to SUM has eight such states per sense where a kit xor2 has one, so the error would favour fmx12t. The OpenSTA ratio is printed beside the ngspice ratio, and a gap of more than 10% between them is reported as a miss. These runs and the `block_timing` bench are not built yet.
