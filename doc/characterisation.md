# Characterisation

The characteriser is not written yet. Its rules are set down here so that the first version keeps them; each rule that has no test yet has a row in `signoff/pending`.

It reads the netlist that `signoff extract` writes for each cell, the device models of `libs.tech/combined/sky130.lib.spice`, and the cell's description of pins, function and arcs. It writes one Liberty file per corner (`tt_025C_1v80` and `ss_100C_1v60`) under `build/lib/`, with the kit's conventions: ns and pF, delay at 50%, slew from 20% to 80%, and a straight input ramp.

## Side states

Each table entry is the delay of the slowest side state that sensitises the arc at that slew and load, because the slowest state can change across a table (design review finding 6). With up to four states every state is simulated at every point. With more, all states are simulated at the four corners and the centre of the grid, and every state that is slowest at any of those five points is then simulated over the whole grid.

The fastest state is kept as well, in a minimum-delay Liberty for each corner. Hold checks of registered blocks read that view, because a table of slowest states makes hold slack optimistic (second review, case R4). For example an arc of 200 ps in its slowest state and 120 ps in its fastest, where hold needs 150 ps, shows 50 ps of slack against the slow table and a 30 ps violation in the fast state. The hold check of the registered multiplier uses the minimum-delay view at every corner, the fast corner included.

## Inputs that switch together

Inputs that the sign-off configuration pairs with `legal` never move alone. The select pair of `fmx12t__muxs2_1` (`legal = "S ^ S_N"`) is driven as complements, with the skew between them that `fmx12t__xnx2_1` gives at the same corner, and the delay is measured from the later of the two rails. That delay is written to the arcs of both S and S_N (second review, case R3). Moving one rail alone would start or end in the illegal state S = S_N, where both branches of the MUX* conduct, so the measured delay would read short or the edge would be missing. The kit comparison bench and the path simulations of the block drive the pair the same way.
