<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__tie_1

```
HI = 1
LO = 0
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/tie/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| HI | output | `1` |  |  |
| LO | output | `0` |  |  |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__tie_1` | 1.380 | 4.080 | 5.630 | 3 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

The cell has no timing arcs.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | -0.00000007494 | 0.00000004163 |
| Worst state (nW) | -0.00000007494 | 0.00000004163 |
| its inputs | none | none |

## Layout

![Layout of fmx12t__tie_1](fmx12t__tie_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__tie_1.lef` | `make core` | the size and supply pins of fmx12t__tie_1 |
| `build/gds/fmx12t__tie_1.gds` | `make core` | the layout picture of fmx12t__tie_1 |
