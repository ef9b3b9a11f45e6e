<!-- Written by make datasheets (python3 -m fulcrum.datasheet); do not edit. -->
# fmx12t__tap_1

A well tap: it ties the n-well (VPB) to VPWR and the substrate (VNB) to VGND, and has no logic.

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
| `fmx12t__tap_1` | 0.460 | 4.080 | 1.877 | 1 |

Without logic there is no Liberty entry, and so no timing, energy or leakage figures.

## Layout

![Layout of fmx12t__tap_1](fmx12t__tap_1_layout.svg)

The picture shows nwell, diff and tap, poly, licon, li1, mcon and met1, each merged into its outlines, with the pin labels and the cell boundary dashed. The bar is 1 um long.

## Sources

This page is written by `make datasheets` (`python3 -m fulcrum.datasheet`) from these files.

| File | Written by | Gives |
| --- | --- | --- |
| `build/lef/fmx12t__tap_1.lef` | `make core` | the size and supply pins of fmx12t__tap_1 |
| `build/gds/fmx12t__tap_1.gds` | `make core` | the layout picture of fmx12t__tap_1 |
