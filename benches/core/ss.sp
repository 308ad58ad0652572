shrivo_ss ramp current into the ramp node
.include cells/shrivo_ss.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vbg bgood 0 dc {vdd}
ib ib 0 1u
vref ref 0 dc 1.2
vfb fb 0 dc 1.2
vvea vea 0 dc 1.0
* the ramp node held mid-ramp, ss a follower's Vgs below it and below fb, so that the clamp is off
vramp ramp 0 dc 1.4
xss vin 0 bgood ib ref fb vea ss release start rampgate ramp shrivo_ss
* the pre-charge latch set, as after the pre-charge, so that the reset is off
.nodeset v(xss.charged)={vdd} v(xss.chargedb)=0
.control
set num_threads=1
op
let ramp = 1e6*i(vramp)
let op_ok = (v(xss.charged) gt 0.9*v(vin)) and (v(release) gt 0.9*v(vin)) and (v(start) gt 0.9*v(vin))
echo "op_ok = $&op_ok"
echo "ss_ramp_ua = $&ramp"
.endc
.end
