* fmx12t__tap_1: leakage between the rails, and the ties of the wells to the rails
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Ipb 0 vpb dc 0
Inb vnb 0 dc 0
Xtap vgnd vnb vpb vpwr fmx12t__tap_1
.control
op
let leak = abs(i(vpwr)) * 1e12
echo "leak_pA = $&leak"
* 1 uA into the n-well and out of the substrate
alter ipb dc = 1e-6
alter inb dc = 1e-6
op
let vpb = abs(v(vpb) - v(vpwr)) / 1e-6
let vnb = abs(v(vgnd) - v(vnb)) / 1e-6
echo "vpb_tie_ohm = $&vpb"
echo "vnb_tie_ohm = $&vnb"
.endc
.end
