* fmx12t__tap_1: ties of the n-well to VPWR and of the substrate to VGND
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
* 1 uA into the n-well and out of the substrate; 1 Gohm to the other rail, so that an open tie reads about 1 Gohm
Ipb 0 vpb dc 1e-6
Inb vnb 0 dc 1e-6
Rpb vpb vgnd 1e9
Rnb vnb vpwr 1e9
Xtap vgnd vnb vpb vpwr fmx12t__tap_1
.control
op
let vpb = abs(v(vpb) - v(vpwr)) / 1e-6
let vnb = abs(v(vgnd) - v(vnb)) / 1e-6
echo "vpb_tie_ohm = $&vpb"
echo "vnb_tie_ohm = $&vnb"
.endc
.end
