shrivo_fb at code 8 with VIN ripple
.include cells/shrivo_fb.spice
.param vdd=3.3
vvin vin 0 dc {vdd} ac 1
vvout vout 0 dc 1.8 ac 0
* start low, as in regulation: the PMOS halves alone carry the taps
vstart start 0 dc 0
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
xfb vin 0 vout start t0 t1 t2 vin fb shrivo_fb
* amplifier input pair, estimate
cea fb 0 0.45p
.control
set num_threads=1
op
let idiv_ua = -1e6*i(vvout)
let ratio = v(fb)/v(vout)
let op_ok = (idiv_ua ge 3) and (idiv_ua le 6) and (abs(ratio - 2/3) le 0.003)
echo "op_ok = $&op_ok"
echo "fb_ratio = $&ratio"
ac lin 3 1meg 3meg
meas ac fb_vin_share_2m find vm(fb) at=2meg
.endc
.end
