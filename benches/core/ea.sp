Shrivo core: shrivo_ea alone, DC gain and unity-gain frequency into C_z and the follower's gate
* ref 1.2 V, ss parked at vin; fb found by a DC sweep where vea = 1.2 V (the regulation point).
* Load: C_z (25.5 pF) and C_vea (0.3 pF) to vin, the follower's gate (0.1 pF) to ground. R_z is
* left out so that the crossing is gm over C: with it the gain flattens at gm R_z above the zero.
.include cells/shrivo_ea.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vbg bgood 0 dc {vdd}
ib ib 0 1u
vref ref 0 1.2
vss ss vin 0
vfb fb 0 dc 1.2 ac 1
xea vin 0 bgood ib ref ss fb vea shrivo_ea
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
* operating point: supply current in its 20-40 uA band, vea at the regulation point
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
