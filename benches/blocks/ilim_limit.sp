shrivo_ilim static limit with a behavioural loop
.include cells/shrivo_pass.spice
.include cells/shrivo_ilim.spice
.param rl=180
Vvin vin 0 {vdd}
Vref ref 0 1.2
Vbg bgood 0 {vdd}
* bias stand-in
Iib ib 0 1u
* limiter supply probe
Vlq vin vinl 0
Xlim vinl 0 bgood ib ref vout rd vea_l shrivo_ilim
* limiter output probe
Vp vea_l vea 0
Xpass vin vg vout rd shrivo_pass
* amplifier stand-in: 0.1 mS, +-20 uA, 30 MOhm and 25 pF to vin; its sink fades below 0.25 V
Efb fb 0 vout 0 0.6666667
Bea vin vea I = max(-20u*max(0, min(1, (v(vea)-0.15)/0.1)), min(20u, 1e-4*(v(fb)-1.2)))
Rea vea vin 30Meg
Cea vea vin 25p
* follower stand-in
Bfol vgi 0 V = min(v(vea)+1.0, v(vin))
Rfol vgi vg 2k
Cout vout co 1u
Resr co 0 50m
Rload vout 0 {rl}
.option itl1=500 itl2=200 gmin=1e-12
.control
set num_threads=1
save vout vea vg rd xlim.s xlim.vc vp#branch vlq#branch
* operating-point check at 10 mA
op
let vnom = v(vout)
let vlow = 0.98*vnom
set vn = "$&vlow"
let ilq = vp#branch*1e6
print vnom
echo "vout_10ma = $&vnom"
echo "ilim_ua_10ma = $&ilq"
let vrd = v(rd)
echo "vrd_10ma = $&vrd"
if abs(vnom - 1.8) > 0.027
  echo "ERROR: vout not within 1.5% of 1.8 V at 10 mA"
  quit 1
end
if ilq > 2
  echo "ERROR: limiter active at 10 mA"
  quit 1
end
* quiescent current
alter Rload resistance = 1e9
op
let iq = vlq#branch*1e6
echo "iq_ua = $&iq"
* limit
dc Rload 60 5 -0.05
display
meas dc rlim find res-sweep when v(vout)=$vn fall=1
let lim = $vn/rlim*1000
echo "limit_ma = $&lim"
alter Rload resistance = 1
op
let ish = v(vout)*1000
let ilqs = vp#branch*1e6
let vrds = v(rd)
let vcs = v(xlim.vc)
echo "short_ma = $&ish"
echo "ilim_ua_short = $&ilqs"
echo "vrd_short = $&vrds"
echo "vc_short = $&vcs"
.endc
.end
