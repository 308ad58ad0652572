Shrivo offset bench: V(fb) - V(ref) at 10 mA, code 8, one mismatch sample a run, {vdd}, {esr}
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
iload VOUT 0 dc 10m
* the bias's dead state, so that .op finds it wherever it is a DC solution (R12)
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
* operating point check (R9, R12): judged by a row, so a dead regulator fails and does not crash
let vo = v(VOUT)
let ibias = -vvin#branch - 10m
let bg = v(xdut.bgood) - v(VIN)
let op_ok = (abs(vo - 1.8) le 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
echo "op_ok = $&op_ok"
let offset_mv = 1000*(v(xdut.fb) - v(VREF))
echo "offset_mv = $&offset_mv"
.endc
.end
