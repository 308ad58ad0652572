shrivo_ss clamp current against ss - fb
.include cells/shrivo_ss.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
VFB fb 0 dc 0.5
* the ramp node driven, ss a follower's Vgs below it
VRAMP ramp 0 dc 1.4
* vea below the pre-charge level, so ss is not held
VEA vea 0 dc 1.0
XSS vin 0 bgood ib ref fb vea ss release start rampgate ramp shrivo_ss
.control
set num_threads=1
op
echo "op: r node $&v(xss.r) V, ss $&v(ss) V"
if abs(v(xss.r) - 1.2) > 0.02
  echo "ERROR: the V-to-I does not hold r at ref"
  quit 1
end
dc vramp 1.0 2.2 0.0005
let iss = vramp#branch
let dss = v(ss) - 0.5
* ramp at ss = fb, onset 5 % below it, clamp at zero current
meas dc iramp find iss when dss=0
let ion = 0.95*iramp
meas dc v_on find dss when iss=ion
meas dc v_eq find dss when iss=0
let onset_mv = 1000*v_on
let clamp_mv = 1000*v_eq
let iramp_ua = 1e6*iramp
echo "ramp_ua = $&iramp_ua"
echo "clamp_onset_mv = $&onset_mv"
echo "clamp_mv = $&clamp_mv"
.endc
.end
