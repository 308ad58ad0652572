ss_clamp: shrivo_ss alone: the current it gives ss against ss - fb (ramp less the clamp's sink)
* fb held at 0.5 V, ref 1.2 V; ss forced by a source whose current is read. The ramp current is
* the value at ss = fb; the clamp's onset is where the current falls 5 % below it, and its
* equilibrium (where ss waits for fb) is where the current crosses zero.
.include cells/shrivo_ss.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
VFB fb 0 dc 0.5
VSS ss 0 dc 0.5
* vea well below the pre-charge level, so the cell is past its pre-charge (ss not held)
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
