<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__ebufn_1

```
Z = A
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/ebufn/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 2.37 | 2.33 |
| TE_B | input |  | 3.24 | 3.20 |
| Z | output | `A`, high impedance while `TE_B` | 2.83 | 2.97 |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__ebufn_1` | 3.220 | 4.080 | 13.138 | 7 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

A disable time runs from the enable pin's 50% crossing until the output's driver, held at mid-rail, gives a tenth of its former current. It is not an output edge, so it stays out of the worst delay and the plot.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Worst delay (ps) | 119.2 | 166.0 |
| its arc | A rise to Z rise | A rise to Z rise |
| Worst output slew, 20% to 80% (ps) | 101.1 | 134.0 |
| its arc | TE_B fall to Z rise (enable) | A rise to Z rise |
| Worst internal energy (pJ) | 0.01996 | 0.01623 |
| its arc | TE_B fall to Z fall (enable) | TE_B fall to Z fall (enable) |
| Worst disable time (ps) | 37.7 | 56.3 |
| its arc | TE_B rise, Z 0 to off (disable) | TE_B rise, Z 0 to off (disable) |

![Worst delay against load](fmx12t__ebufn_1_delay.svg)

The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the tables, at their input slew of 0.04 ns.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | 0.3464 | 1.959 |
| Worst state (nW) | 0.5401 | 2.867 |
| its inputs | `!A&!TE_B` | `!A&!TE_B` |

## Layout

![Layout of fmx12t__ebufn_1](fmx12t__ebufn_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__ebufn_1.lef` | `make core` | the size and supply pins of fmx12t__ebufn_1 |
| `build/gds/fmx12t__ebufn_1.gds` | `make core` | the layout picture of fmx12t__ebufn_1 |
