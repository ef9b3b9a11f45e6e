# The multiplier block

The reference design is an 8x8 unsigned Wallace multiplier of 4:2 compressors, organised as in the compression unit thesis (Investigation of a Method to Identify Energy Efficient Organization of Compression Unit in Parallel Tree Multipliers, Chapter 3). None of it is built yet, and each part has a row in `signoff/pending`. This page holds the rules that the comparison with `sky130_fd_sc_hd` must keep, so that a gain comes from the cells and not from the method.

## Cell choice on both sides

The fmx12t netlist may use drive-2 cells and picks cells by path timing. The hd netlist must be given the same freedom: its map chooses drives with the same path-timing procedure, from the kit cells of every drive that the fmx12t map may use (for example `fa_2` and `ebufn_2` where the fmx12t map may place `fmx12t__fa_2` and `fmx12t__ebufn_2`), before either block is routed (second review, case R1). Without that, a block with drive-2 cells on its worst path at 4.8 ns against a drive-1 hd block at 5.0 ns gives a ratio of 0.96, where drive-2 kit cells at the same places might reach 4.5 ns and a ratio of 1.07.

## Path simulations

The binding ratio comes from ngspice runs of the five worst paths of each block. In those runs every cell's side inputs are held at its slowest sensitising state at that slew and load, found by simulating each state (second review, case R2). `write_path_spice` picks one sensitising state, which need not be the slowest, and a cmp42 input to SUM has eight such states per sense where a kit xor2 has one, so the error would favour fmx12t. The OpenSTA ratio is printed beside the ngspice ratio, and a gap of more than 10% between them is reported as a miss.
