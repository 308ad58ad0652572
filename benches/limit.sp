Shrivo limit bench: the load at which the limiter starts to act (onset_ma), the load at which VOUT has fallen 2% (limit_ma), and the current into 1 Ohm (short_ma), {vdd}
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param vdd=3.3 esr=0.05
.include $ROOT/benches/fixture.spice
vvin  VIN 0 dc {vdd}
ven   EN  0 dc {vdd}
* load: v(rc) ohm, 60 to 1 over 3 ms, then held
* ramp the load in a slow transient, since a .dc sweep lost the limiter's onset at ss_hot and ff_hot;
* the load rises 40 mA/ms at 60 mA, and the output capacitor takes ~0.5 mA (1 %) of the load where
* VOUT falls fastest
vrc   rc 0 pwl(0 60 3m 1 4m 1)
vil   VOUT nl 0
bload nl 0 i = v(nl) / v(rc)
* start .op in the bias's dead state, so that it is found wherever it is a dc solution (R12)
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
* start .op with the start latch set, since its metastable balance is a dc solution no start reaches
.nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0
* and with start held low by its keeper, the state of regulation
.nodeset v(xdut.start)=0 v(xdut.xss.keep)={vdd}
* a 1 TOhm shunt on every node (3.3 pA at most): gmin stepping then converges on the extracted leaves
.option rshunt=1e12
.control
set num_threads=1
* run the fallback transient operating point for 300 us, since its 10 us default ends mid-start
optran 1 1 1 100n 300u 0
op
* take the operating point from a 300 us start where .op lands on the latch's metastable balance
if v(xdut.xss.charged) < v(VIN) - 0.5
  optran 0 0 0 100n 300u 0
  op
end
* where the fallback transient ended before the regulator settled (VOUT or its current off
* regulation), solve again by gmin stepping without the plain iteration, then by a transient
* integrated by gear, which reaches in 300 us the state of a 2 ms trapezoidal one (F30)
let ibias = -vvin#branch - vil#branch
let settled = (ibias gt 20u) and (ibias lt 2m) and (abs(v(VOUT) - 1.8) le 0.027)
if settled < 0.5
  optran 0 1 1 100n 300u 0
  op
end
let ibias = -vvin#branch - vil#branch
let settled = (ibias gt 20u) and (ibias lt 2m) and (abs(v(VOUT) - 1.8) le 0.027)
if settled < 0.5
  option method=gear
  optran 0 0 0 100n 300u 0
  op
  option method=trap
end
* operating point check at 30 mA (R9)
let vo = v(VOUT)
let ibias = -vvin#branch - vil#branch
let bg = v(xdut.bgood) - v(VIN)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
let op_ok = (abs(vo - 1.8) lt 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op_ok = $&op_ok"
* load ramp, current from vil
* at most 4,000 steps of 1 us
save v(VOUT) v(VIN) v(xdut.ramp) vil#branch v.xdut.vprb_lim#branch
tran 1u 4m 0 1u
let iout = vil#branch
let iout_ma = 1000*iout
meas tran limit_a find iout when v(VOUT)=1.764 fall=1
let limit_ma = 1000*limit_a
* onset where the ramp node first falls 0.5 V below VIN: the limiter's sink has outgrown the ramp's 0.5 uA,
* which holds the node at VIN until then, so below it the regulator does not see the limiter
let ramp_drop = v(VIN) - v(xdut.ramp)
meas tran onset_a find iout when ramp_drop=0.5 rise=1
let onset_ma = 1000*onset_a
meas tran short_a find iout at=3.99m
let short_ma = 1000*short_a
meas tran vout_short find v(VOUT) at=3.99m
echo "onset_ma = $&onset_ma"
echo "limit_ma = $&limit_ma"
echo "short_ma = $&short_ma"
* the share of the limit that a short carries
let foldback = short_ma/limit_ma
echo "foldback = $&foldback"
.endc
.end
