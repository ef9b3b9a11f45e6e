<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__fa_1

```
COUT = (A&B) | (A&CIN) | (B&CIN)
SUM = A^B^CIN
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/fa/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| A | input |  | 5.52 | 5.44 |
| B | input |  | 2.97 | 2.92 |
| CIN | input |  | 3.09 | 3.05 |
| COUT | output | `(A&B) \| (A&CIN) \| (B&CIN)` |  |  |
| SUM | output | `A^B^CIN` |  |  |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__fa_1` | 12.420 | 4.080 | 50.674 | 27 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Worst delay (ps) | 315.8 | 474.8 |
| its arc | B fall to COUT fall | B fall to COUT fall |
| Worst output slew, 20% to 80% (ps) | 60.6 | 83.9 |
| its arc | A rise to SUM rise when !B&!CIN \| B&CIN | A rise to SUM rise when !B&!CIN \| B&CIN |
| Worst internal energy (pJ) | 0.09795 | 0.07893 |
| its arc | A rise to SUM rise when !B&!CIN \| B&CIN | A rise to SUM rise when !B&!CIN \| B&CIN |

![Worst delay against load](fmx12t__fa_1_delay.svg)

The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the tables, at their input slew of 0.04 ns.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | 3.145 | 17.12 |
| Worst state (nW) | 3.858 | 21.04 |
| its inputs | `A&!B&!CIN` | `A&!B&!CIN` |

## Layout

![Layout of fmx12t__fa_1](fmx12t__fa_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__fa_1.lef` | `make core` | the size and supply pins of fmx12t__fa_1 |
| `build/gds/fmx12t__fa_1.gds` | `make core` | the layout picture of fmx12t__fa_1 |
