shrivo_ss clamp current against ss - fb
.include cells/shrivo_ss.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
VFB fb 0 dc 0.5
VSS ss 0 dc 0.5
* vea below the pre-charge level, so ss is not held
VEA vea 0 dc 1.0
XSS vin 0 bgood ib ref fb vea ss release start shrivo_ss
.control
set num_threads=1
op
let ir = vss#branch
echo "op: r node $&v(xss.r) V, current into the ss source $&ir A"
if abs(v(xss.r) - 1.2) > 0.02
  echo "ERROR: the V-to-I does not hold r at ref"
  quit 1
end
dc vss 0.45 0.65 0.0005
let iss = vss#branch
* ramp at ss = fb, onset 5 % below it, clamp at zero current
meas dc iramp find iss at=0.5
let ion = 0.95*iramp
meas dc v_on find v(ss) when iss=ion
meas dc v_eq find v(ss) when iss=0
let onset_mv = 1000*(v_on - 0.5)
let clamp_mv = 1000*(v_eq - 0.5)
let iramp_ua = 1e6*iramp
echo "ramp_ua = $&iramp_ua"
echo "clamp_onset_mv = $&onset_mv"
echo "clamp_mv = $&clamp_mv"
.endc
.end
