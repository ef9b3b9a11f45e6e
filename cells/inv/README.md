# fmx12t__inv_1 and fmx12t__inv_4

Y = !A. `fmx12t__inv_1` is one NMOS and one PMOS. `fmx12t__inv_4` is four fingers of the same two devices, folded so that each finger shares both of its contacts with a neighbour. The rails take the outer and middle contact columns and Y the two between them, so the cell has no diffusion that belongs to one finger alone.

| Devices | W (um), NMOS / PMOS | Reason |
| --- | --- | --- |
| XMN, XMP (inv_1) | 0.42 / 1.14 | the pfet carries far less current per um than the lvt nfet, so the PMOS takes the widest width of the template and the NMOS the narrowest lvt width, which brings the rising and falling edges close together |
| XMN0 to XMN3, XMP0 to XMP3 (inv_4) | 0.42 / 1.14 each | four fingers of inv_1, so the drive is four times that of inv_1 and every finger stays within the template's diffusion heights |

## Layout

The poly of every gate meets in a bar as tall as a poly contact at the lower pad row. The A contact sits on that bar over a rail column, where no li1 crosses the middle of the cell, and A's pin is on the track above it. In inv_4 the Y columns are joined in li1 on the track below the PMOS rail contacts, and Y's pin is on that line. The contact pitch is 0.43 um throughout, the least that licon.11 allows with a contact between two gates.

## Figures

| Cell | Area (um2) | Worst delay at tt_025C_1v80 (ps) | Worst delay at ss_100C_1v60 (ps) |
| --- | --- | --- | --- |
| `fmx12t__inv_1` | 5.630 | 54.2 (A falling to Y rising) | 72.9 (A rising to Y falling) |
| `fmx12t__inv_4` | 9.384 | 31.8 (A falling to Y rising) | 41.4 (A rising to Y falling) |

The delays are at a 50 ps input slew and a 5 fF load, from `python3 -m fulcrum.characterise --point 0.05 0.005` on the extracted netlists at 3c297a6. Read at the same point from the Liberty of `make lib` at 3c297a6, inv_1's rising output takes 53.4 ps and its falling output 48.1 ps at tt, so the two edges lie within 11% of each other. At ss the falling edge is the slower one (72.5 ps against 64.9 ps).
