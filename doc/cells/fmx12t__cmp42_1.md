<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__cmp42_1

```
SUM = X1^X2^X3^X4^CIN
CARRY = ((X1^X2^X3^X4)&CIN) | (!(X1^X2^X3^X4)&X4)
COUT = ((X1^X2)&X3) | (!(X1^X2)&X1)
```

The circuit and the reason for each device size are in the [cell's notes](../../cells/cmp42/README.md).

## Pins

| Pin | Direction | Function | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
| --- | --- | --- | --- | --- |
| CIN | input |  | 3.03 | 2.99 |
| X1 | input |  | 4.89 | 4.82 |
| X2 | input |  | 2.99 | 2.95 |
| X3 | input |  | 6.23 | 6.32 |
| X4 | input |  | 3.00 | 2.95 |
| SUM | output | `X1^X2^X3^X4^CIN` |  |  |
| CARRY | output | `((X1^X2^X3^X4)&CIN) \| (!(X1^X2^X3^X4)&X4)` |  |  |
| COUT | output | `((X1^X2)&X3) \| (!(X1^X2)&X1)` |  |  |

The supply pins are VGND, VNB, VPB and VPWR, as in the LEF.

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__cmp42_1` | 23.460 | 4.080 | 95.717 | 51 |

## Timing and energy

Every figure below is taken at 50 ps input slew and 5 fF load. That point lies between the entries of the Liberty tables, so each value is interpolated bilinearly in slew and load between the four nearest entries, as a timing analyser does. The worst of all arcs is given with its arc. The internal energy is the Liberty `internal_power` of the output edge, which excludes the C V^2 that charges the load.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Worst delay (ps) | 490.4 | 747.0 |
| its arc | X2 fall to SUM rise when !CIN&!X1&!X3&X4 \| !CIN&!X1&X3&!X4 \| !CIN&X1&!X3&!X4 \| !CIN&X1&X3&X4 \| CIN&!X1&!X3&!X4 \| CIN&!X1&X3&X4 \| CIN&X1&!X3&X4 \| CIN&X1&X3&!X4 | X4 fall to SUM rise when !CIN&!X1&!X2&X3 \| !CIN&!X1&X2&!X3 \| !CIN&X1&!X2&!X3 \| !CIN&X1&X2&X3 \| CIN&!X1&!X2&!X3 \| CIN&!X1&X2&X3 \| CIN&X1&!X2&X3 \| CIN&X1&X2&!X3 |
| Worst output slew, 20% to 80% (ps) | 64.2 | 89.8 |
| its arc | X1 rise to COUT rise | X1 rise to COUT rise |
| Worst internal energy (pJ) | 0.1559 | 0.1247 |
| its arc | X2 rise to SUM rise when !CIN&!X1&!X3&!X4 \| !CIN&!X1&X3&X4 \| !CIN&X1&!X3&X4 \| !CIN&X1&X3&!X4 \| CIN&!X1&!X3&X4 \| CIN&!X1&X3&!X4 \| CIN&X1&!X3&!X4 \| CIN&X1&X3&X4 | X2 rise to SUM rise when !CIN&!X1&!X3&!X4 \| !CIN&!X1&X3&X4 \| !CIN&X1&!X3&X4 \| !CIN&X1&X3&!X4 \| CIN&!X1&!X3&X4 \| CIN&!X1&X3&!X4 \| CIN&X1&!X3&!X4 \| CIN&X1&X3&X4 |

![Worst delay against load](fmx12t__cmp42_1_delay.svg)

The plot gives the worst `cell_rise` and the worst `cell_fall` of all arcs at each load of the tables, at their input slew of 0.04 ns.

## Leakage

| Figure | tt_025C_1v80 | ss_100C_1v60 |
| --- | --- | --- |
| Mean of the states, `cell_leakage_power` (nW) | 5.873 | 32.20 |
| Worst state (nW) | 7.033 | 38.61 |
| its inputs | `!CIN&X1&!X2&X3&!X4` | `!CIN&X1&!X2&X3&!X4` |

## Layout

![Layout of fmx12t__cmp42_1](fmx12t__cmp42_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lib/fmx12t__tt_025C_1v80.lib` | `make lib` | pins, timing, energy and leakage at tt_025C_1v80 |
| `build/lib/fmx12t__ss_100C_1v60.lib` | `make lib` | pins, timing, energy and leakage at ss_100C_1v60 |
| `build/lef/fmx12t__cmp42_1.lef` | `make core` | the size and supply pins of fmx12t__cmp42_1 |
| `build/gds/fmx12t__cmp42_1.gds` | `make core` | the layout picture of fmx12t__cmp42_1 |
