shrivo_ea gain and unity-gain frequency
.include cells/shrivo_ea.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vbg bgood 0 dc {vdd}
ib ib 0 1u
vref ref 0 1.2
* ss parked at vin
vss ss vin 0
vfb fb 0 dc 1.2 ac 1
xea vin 0 bgood ib ref ss fb vea shrivo_ea
* load: C_z, C_vea, the follower's gate
* leave R_z out, so that the crossing is gm over C: with it the gain flattens at gm R_z
cz vea vin 25.5p
cvea vea vin 0.3p
cgate vea 0 0.1p
.control
set num_threads=1
save vea fb vvin#branch
dc vfb 1.1 1.3 0.0001
meas dc fb_bal find v(fb) when v(vea) = 1.2
alter vfb dc = $&fb_bal
op
* operating-point check
let iq = -vvin#branch
let vo = v(vea)
let op_ok = 1
if (iq < 20e-6) | (iq > 40e-6)
  let op_ok = 0
end
if abs(vo - 1.2) > 0.05
  let op_ok = 0
end
echo "ea_iq_ua = $&iq"
echo "op_ok = $&op_ok"
ac dec 20 0.01 100meg
let adb = db(v(vea))
meas ac ea_gain_db find adb at = 0.01
meas ac ea_ugf_hz when adb = 0
.endc
.end
