shrivo_ilim threshold at VOUT 1.8 V
.include cells/shrivo_ilim.spice
.include cells/shrivo_pass.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vbg bgood 0 dc {vdd}
ib ib 0 1u
vref ref 0 dc 1.2
* the pass array at 10 mA at every corner, the limiter silent: a fixed gate drive drew 8 mA at tt
* and 61 mA at ff_hot, past the load range and into the sink's knee
vvout vout 0 dc 1.8
bvg vg 0 v = v(vin) - 0.9 - 500*(10m - i(vvout))
vvea vea 0 dc 1.0
* the soft-start's ramp mirror, for the limiter's tail and dead zone; the ramp node at VIN and start
* low, as in regulation
xmpr rampgate rampgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
irg rampgate 0 1u
vramp ramp 0 dc {vdd}
vstart start 0 dc 0
* the replica is the pass array's centre finger
xpass vin vg vout rd shrivo_pass
xilim vin 0 bgood ib ref vout rd vea ramp start rampgate shrivo_ilim
.control
set num_threads=1
op
let vt = v(xilim.vt)
let iload_ma = 1000*i(vvout)
echo "ilim_load_ma = $&iload_ma"
* silent: no more than 0.1 uA into vea, nor out of the ramp node
let into_vea = i(vvea)
let from_ramp = -i(vramp)
let op_ok = (into_vea lt 0.1u) and (from_ramp lt 0.1u)
echo "op_ok = $&op_ok"
echo "ilim_threshold_v = $&vt"
let into_vea_ua = 1e6*into_vea
echo "ilim_into_vea_ua = $&into_vea_ua"
.endc
.end
