<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__ha_1

```
COUT = A&B
SUM = A^B
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/ha/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 8.41 | 8.32 |
| B | input |  | 6.13 | 6.04 |
| COUT | output | `A&B` |  |  |
| SUM | output | `A^B` |  |  |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__ha_1` | 8.740 | 4.080 | 35.659 | 19 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Worst delay (ps) | 176.7 | 251.2 |
| its arc | A fall to COUT fall | A fall to COUT fall |
| Worst output slew, 20% to 80% (ps) | 54.2 | 73.9 |
| its arc | A fall to SUM rise when B | A fall to SUM rise when B |
| Worst internal energy (pJ) | 0.04119 | 0.03520 |
| its arc | B fall to SUM fall when !A | B fall to SUM fall when !A |

![Worst delay against load](fmx12t__ha_1_delay.svg)

The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the tables, at their input slew of 0.04 ns.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | 2.343 | 12.70 |
| Worst state (nW) | 2.547 | 13.67 |
| its inputs | `A&B` | `A&B` |

## Layout

![Layout of fmx12t__ha_1](fmx12t__ha_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__ha_1.lef` | `make core` | the size and supply pins of fmx12t__ha_1 |
| `build/gds/fmx12t__ha_1.gds` | `make core` | the layout picture of fmx12t__ha_1 |
