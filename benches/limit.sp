Shrivo limit bench: the load at which the limiter starts (onset_ma), the load at which VOUT has fallen 2% (limit_ma), and the current into 1 Ohm (short_ma), {vdd}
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
* the load: a resistor whose value is the voltage of vrc, ramped down slowly in time (180 Ohm,
* 10 mA, to 1 Ohm over 9 ms, then held). A slow transient and not a .dc sweep: the sweep needed
* gmin stepping at every point and fell back on ngspice's transient operating point at the
* limiter's onset (ss_hot, ff_hot); a transient follows the circuit from point to point. The
* output capacitor's share, C dVOUT/dt, is ~0.5 mA (1 %) where VOUT falls fastest.
vrc   rc 0 pwl(0 180 9m 1 10m 1)
vil   VOUT nl 0
bload nl 0 i = v(nl) / v(rc)
* start the solver in the bias's dead state, so that a dead start-up is found where it is a solution
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
* the start latch in its set state: .op can otherwise land on the latch's metastable balance
* (charged ~1.4 V, ss half reset), a true but unstable DC solution that no start reaches
.nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0
.control
set num_threads=1
* ngspice falls back on a transient operating point when Newton, gmin and source stepping fail,
* and by default runs it for 10 us, which ends mid-start with the start latch half set: run it
* for 300 us, past the slowest start, so the fallback is the state a start from the rails reaches
optran 1 1 1 100n 300u 0
op
* the start latch's metastable balance is a DC solution too: where .op lands there, take this
* and the following analyses' operating point from a 300 us start from the rails instead
if v(xdut.xss.charged) < v(VIN) - 0.5
  optran 0 0 0 100n 300u 0
  op
end
* operating point at 10 mA (R9): VOUT within 1.5% of 1.8 V, bgood high, bias current in its band
let vo = v(VOUT)
let ibias = -vvin#branch - vil#branch
let bg = v(xdut.bgood) - v(VIN)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
let op_ok = (abs(vo - 1.8) lt 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op_ok = $&op_ok"
* the load ramps from 180 Ohm down to 1 Ohm; its current is read from the 0 V probe vil
* bounded: at most 10,000 steps of 1 us
save v(VOUT) vil#branch v.xdut.vprb_lim#branch
tran 1u 10m 0 1u
let iout = vil#branch
let iout_ma = 1000*iout
meas tran limit_a find iout when v(VOUT)=1.764 fall=1
let limit_ma = 1000*limit_a
* onset: the limiter's first 0.1 uA into vea
let ilim = v.xdut.vprb_lim#branch
meas tran onset_a find iout when ilim=0.1u rise=1
let onset_ma = 1000*onset_a
meas tran short_a find iout at=9.99m
let short_ma = 1000*short_a
meas tran vout_short find v(VOUT) at=9.99m
echo "onset_ma = $&onset_ma"
echo "limit_ma = $&limit_ma"
echo "short_ma = $&short_ma"
.endc
.end
