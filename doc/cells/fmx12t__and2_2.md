<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__and2_2

```
X = A&B
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/and2/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 3.08 | 3.04 |
| B | input |  | 3.18 | 3.13 |
| X | output | `A&B` |  |  |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__and2_2` | 2.760 | 4.080 | 11.261 | 6 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Worst delay (ps) | 103.2 | 142.7 |
| its arc | B fall to X fall | B fall to X fall |
| Worst output slew, 20% to 80% (ps) | 30.1 | 43.8 |
| its arc | A rise to X rise | B fall to X fall |
| Worst internal energy (pJ) | 0.02419 | 0.01936 |
| its arc | B fall to X fall | B fall to X fall |

![Worst delay against load](fmx12t__and2_2_delay.svg)

The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the tables, at their input slew of 0.04 ns.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | 1.068 | 5.692 |
| Worst state (nW) | 1.072 | 5.702 |
| its inputs | `A&!B` | `A&!B` |

## Layout

![Layout of fmx12t__and2_2](fmx12t__and2_2_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__and2_2.lef` | `make core` | the size and supply pins of fmx12t__and2_2 |
| `build/gds/fmx12t__and2_2.gds` | `make core` | the layout picture of fmx12t__and2_2 |
