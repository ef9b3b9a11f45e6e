<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__xnx2_1

```
X = A^B
X_N = !(A^B)
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/xnx2/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 10.11 | 9.97 |
| B | input |  | 11.42 | 11.27 |
| X | output | `A^B` |  |  |
| X_N | output | `!(A^B)` |  |  |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__xnx2_1` | 5.980 | 4.080 | 24.398 | 13 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Worst delay (ps) | 136.7 | 187.8 |
| its arc | B fall to X rise when A | A rise to X rise when !B |
| Worst output slew, 20% to 80% (ps) | 134.2 | 176.4 |
| its arc | A fall to X_N rise when !B | A fall to X_N rise when !B |
| Worst internal energy (pJ) | 0.02464 | 0.02123 |
| its arc | B fall to X rise when A | B fall to X rise when A |

![Worst delay against load](fmx12t__xnx2_1_delay.svg)

The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the tables, at their input slew of 0.04 ns.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | 1.100 | 6.479 |
| Worst state (nW) | 1.621 | 8.609 |
| its inputs | `A&!B` | `A&!B` |

## Layout

![Layout of fmx12t__xnx2_1](fmx12t__xnx2_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__xnx2_1.lef` | `make core` | the size and supply pins of fmx12t__xnx2_1 |
| `build/gds/fmx12t__xnx2_1.gds` | `make core` | the layout picture of fmx12t__xnx2_1 |
