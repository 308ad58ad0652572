shrivo_pass replica ratio at 40 mA and into a short
.include cells/shrivo_pass.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vvg vg 0 dc 2.0
vvout vout 0 dc 1.8
* the limiter holds the replica's drain at vout
vrd rd 0 dc 1.8
xpass vin vg vout rd shrivo_pass
.control
set num_threads=1
save vg vvout#branch vrd#branch
* vg for 40 mA, then for 90 mA with vout and rd at 0.1 V
dc vvg 0 3.6 0.002
meas dc pass_vg_40m_v find v(vg) when vvout#branch = 40m
alter vvg dc = $&pass_vg_40m_v
op
* each analysis makes a new plot: keep this point's figures as variables
let ratio = vvout#branch / vrd#branch
let ok = abs(vvout#branch - 40m) lt 0.4m
set ratio_40m = $&ratio
set ok_40m = $&ok
alter vvout dc = 0.1
alter vrd dc = 0.1
dc vvg 0 3.6 0.002
meas dc pass_vg_short_v find v(vg) when vvout#branch = 90m
alter vvg dc = $&pass_vg_short_v
op
let ratio_short = vvout#branch / vrd#branch
let op_ok = $ok_40m * (abs(vvout#branch - 90m) lt 0.9m)
echo "op_ok = $&op_ok"
echo "pass_ratio_40m = $ratio_40m"
echo "pass_ratio_short = $&ratio_short"
.endc
.end
