<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__fill_1, fmx12t__fill_2, fmx12t__fill_4 and fmx12t__fill_8

Fill cells carry the rails and the wells across a gap in a row, and have no logic.

## Pins

| Pin | Direction | Use |
| --- | --- | --- |
| VGND | inout | ground |
| VNB | inout | ground |
| VPB | inout | power |
| VPWR | inout | power |

## Size

| Cell | Width (um) | Height (um) | Area (um2) | Sites of 0.46 um |
| --- | --- | --- | --- | --- |
| `fmx12t__fill_1` | 0.460 | 4.080 | 1.877 | 1 |
| `fmx12t__fill_2` | 0.920 | 4.080 | 3.754 | 2 |
| `fmx12t__fill_4` | 1.840 | 4.080 | 7.507 | 4 |
| `fmx12t__fill_8` | 3.680 | 4.080 | 15.014 | 8 |

Without logic there is no Liberty entry, and so no timing, energy or leakage figures.

## Layout

![Layout of fmx12t__fill_1](fmx12t__fill_1_layout.svg)

![Layout of fmx12t__fill_2](fmx12t__fill_2_layout.svg)

![Layout of fmx12t__fill_4](fmx12t__fill_4_layout.svg)

![Layout of fmx12t__fill_8](fmx12t__fill_8_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lef/fmx12t__fill_1.lef` | `make core` | the size and supply pins of fmx12t__fill_1 |
| `build/gds/fmx12t__fill_1.gds` | `make core` | the layout picture of fmx12t__fill_1 |
| `build/lef/fmx12t__fill_2.lef` | `make core` | the size and supply pins of fmx12t__fill_2 |
| `build/gds/fmx12t__fill_2.gds` | `make core` | the layout picture of fmx12t__fill_2 |
| `build/lef/fmx12t__fill_4.lef` | `make core` | the size and supply pins of fmx12t__fill_4 |
| `build/gds/fmx12t__fill_4.gds` | `make core` | the layout picture of fmx12t__fill_4 |
| `build/lef/fmx12t__fill_8.lef` | `make core` | the size and supply pins of fmx12t__fill_8 |
| `build/gds/fmx12t__fill_8.gds` | `make core` | the layout picture of fmx12t__fill_8 |
