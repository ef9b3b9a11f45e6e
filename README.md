# fmx12t

fmx12t is a 12-track standard-cell library for the SKY130 process. Its cells are built to make the critical path of a multiplier compression tree fast, and the library is measured on a routed 8x8 Wallace multiplier of 4:2 compressors against the same block built with `sky130_fd_sc_hd`. The rows are 4.08 um high (twelve met1 tracks of 0.34 um) on the site `unit12t` of 0.46 um.

Every layout is drawn by a `klayout.db` script in the cell's folder under `cells/`, from the one rule table `rules/sky130.toml`. No PCell and no kit cell is used.

## Use

```
make          # build the views that exist, then list them and what is still pending
make check    # unit tests, the four build groups in order, and the whole sign-off run
make views    # copy the built LEF, Liberty and Verilog over the committed ones
make compare  # each central cell beside its sky130_fd_sc_hd partner at both corners
make budget   # time the 25-point characterisation batches at ss
make tree     # the 8x8 and 12x12 trees beside the thesis's Tables 2 and 4
make block    # the mult8 netlists, all operand pairs through each, and the three hd blocks routed and timed
```

Both run from a fresh checkout on a machine with the tools listed below. `.ci/run` installs the Python packages of `requirements.txt` and the few Debian packages that the build uses, checks the tools, and calls `make check`.

Built files go to `build/` only. `make views` copies the built LEF, Liberty and Verilog over the committed `lef/`, `lib/` and `verilog/`, and that copy is committed with the change that caused it. The sign-off run compares each pair and fails on a stale committed view.

## Views

| View | Folder | Made by |
| --- | --- | --- |
| LEF, with the site `unit12t` | `lef/` | the layout script of each cell |
| Liberty, tt_025C_1v80 and ss_100C_1v60 | `lib/` | `make lib`, the characteriser, on the netlists of `signoff extract` (see `doc/characterisation.md`) |
| Verilog with specify delays from the tt Liberty | `verilog/` | `make verilog` |
| Datasheet of each cell, with its pins, size, timing, energy, leakage, layout and a delay plot | `doc/cells/` | `make datasheets`, from the built Liberty, LEF and GDS |

The ss_100C_1v60 Liberty is the slow case at 100 C only. At 1.6 V these cells are slower at lower temperatures, so it does not bound the delay of a chip that runs cooler. No cooler slow corner is characterised.

The GDS is built under `build/gds/` and never committed.

## Kit comparison

`make core` also extracts the kit partners of the built cells: the `sky130_fd_sc_hd` cells with `signoff extract`, and the `sky130_fd_sc_hs` cells of the same names with `python3 -m fulcrum.kitextract`, which runs the same Magic extraction on the GDS of the flow's sky130hs platform (`signoff extract` has no hs schematic to work from). `make compare` measures each pair with one deck and prints the tables that `doc/comparison.md` keeps. The sign-off run calls the same module as the command benches `kit_muxtg2`, `kit_muxi2t`, `kit_xnx2`, `kit_muxs2`, `kit_cmp42`, `kit_fa` and `kit_ebufn`, whose delay and energy ratios the specification bounds. The compressor has no single kit partner, so it is measured beside two hd `fa_1` in series, the conventional 4:2 compressor, whose netlist the module wires under `build/compare` from the extracted `fa_1`. To refresh the page, run `python3 -m fulcrum.compare --write doc/comparison.md` after `make core`.

## Cells

| Cell | Function | Size (um) |
| --- | --- | --- |
| `fmx12t__muxtg2_1` | X = S ? A1 : A0, transmission gates with a restoring output | 4.14 x 4.08 |
| `fmx12t__muxi2t_1` | Y = !(S ? A1 : A0), two clocked inverters | 3.22 x 4.08 |
| `fmx12t__xnx2_1` | X = A ^ B and X_N = !(A ^ B) | 5.98 x 4.08 |
| `fmx12t__muxs2_1` | X = S ? A1 : A0 and X_N = !X on the select pair S, S_N (legal while S ^ S_N) | 6.44 x 4.08 |
| `fmx12t__cmp42_1` | modified 4:2 compressor: SUM, CARRY and COUT of X1 to X4 and CIN | 23.46 x 4.08 |
| `fmx12t__inv_1`, `fmx12t__inv_4` | Y = !A | 1.38 and 2.30 x 4.08 |
| `fmx12t__buf_1`, `fmx12t__buf_4` | X = A | 1.84 and 3.22 x 4.08 |
| `fmx12t__and2_1`, `fmx12t__and2_2` | X = A & B | 2.30 and 2.76 x 4.08 |
| `fmx12t__ebufn_1`, `fmx12t__ebufn_2` | Z = A while TE_B is low, high impedance while TE_B is high | 3.22 and 3.68 x 4.08 |
| `fmx12t__fa_1`, `fmx12t__fa_2` | SUM = A ^ B ^ CIN, COUT = majority of A, B and CIN | 12.42 and 12.88 x 4.08 |
| `fmx12t__ha_1`, `fmx12t__ha_2` | SUM = A ^ B, COUT = A & B | 8.74 and 9.66 x 4.08 |
| `fmx12t__tie_1` | HI = 1 and LO = 0, each through its own device | 1.38 x 4.08 |
| `fmx12t__tap_1` | ties the n-well to VPWR and the substrate to VGND | 0.46 x 4.08 |
| `fmx12t__fill_1`, `_2`, `_4`, `_8` | rails and wells only | 0.46 to 3.68 x 4.08 |

Each cell's folder has a README with its circuit and the reason for each device size, and each cell has a datasheet in `doc/cells/`. Each cell of the plan that is not built yet has a row in `signoff/pending`, which `make` and `make check` print.

## Multiplier

The block's code lives in `fulcrum/block/`. `tree.py` builds the Wallace tree of 4:2 compressors of Investigation of a Method to Identify Energy Efficient Organization of Compression Unit in Parallel Tree Multipliers (Chapter 3), and `netlist.py` writes the 8x8 multiplier `mult8` in four cell maps: fmx12t, the conventional hd design of two `fa_1` per compressor, our own structure in hd cells, and the kit's fast full adders (`fah_1` with a ripple of alternating `fahcon_1` and `fahcin_1`). `make platform` writes the fmx12t platform of OpenROAD-flow-scripts to `build/platform/fmx12t/` from the flow's sky130hd platform and our own views. `make block` runs all 65,536 operand pairs through each netlist in Icarus, routes the four blocks (`flow/`), runs every operand pair again through each routed netlist, and times the blocks with OpenSTA at both corners. It prints the fmx12t block's worst path over that of the fastest hd block beside the specification's targets. `doc/multiplier.md` gives the tree beside the thesis, the netlists, the routed blocks and their worst paths.

## Sign-off

The project is signed off by `signoff`, a command installed on the machine, with `signoff run signoff/fmx12t.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason. `signoff/fmx12t.limits.toml` is the specification and an exact copy of a locked file, so it is never edited here.

## Tools

`make check` needs these on PATH: `signoff`, `ngspice`, `magic`, `netgen`, `klayout`, `openroad`, `sta`, `yosys`, `iverilog` and `vvp`, with `PDK_ROOT` holding `sky130A` and `FLOW_HOME` holding OpenROAD-flow-scripts with its sky130hd and sky130hs platforms. Python 3.11 with the packages of `requirements.txt` runs the layout code and the tests.
