* fmx12t tap and fill cells: leakage between the rails, wells biased as in a row
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Xtap vgnd vgnd vpwr vpwr fmx12t__tap_1
X1 vgnd vgnd vpwr vpwr fmx12t__fill_1
X2 vgnd vgnd vpwr vpwr fmx12t__fill_2
X4 vgnd vgnd vpwr vpwr fmx12t__fill_4
X8 vgnd vgnd vpwr vpwr fmx12t__fill_8
.control
op
let leak = abs(i(vpwr)) * 1e12
echo "leak_pA = $&leak"
.endc
.end
