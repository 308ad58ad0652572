Shrivo noise bench: output noise 10 Hz-100 kHz at 32 mA with a noiseless reference, and its largest contributors, {vdd}, {esr}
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
iload VOUT 0 dc 32m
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
let ibias = -vvin#branch - 32m
let settled = (ibias gt 20u) and (ibias lt 2m) and (abs(v(VOUT) - 1.8) le 0.027)
if settled < 0.5
  optran 0 1 1 100n 300u 0
  op
end
let ibias = -vvin#branch - 32m
let settled = (ibias gt 20u) and (ibias lt 2m) and (abs(v(VOUT) - 1.8) le 0.027)
if settled < 0.5
  option method=gear
  optran 0 0 0 100n 300u 0
  op
  option method=trap
end
* print op_ok rather than quit, so that a dead regulator fails its row (R9, R12)
let vo = v(VOUT)
let ibias = -vvin#branch - 32m
let bg = v(xdut.bgood) - v(VIN)
let op_ok = (abs(vo - 1.8) le 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
echo "op_ok = $&op_ok"
* keep the default sparse solver, since KLU breaks .noise
alter @vref[acmag]=1
noise v(VOUT) vref dec 20 10 100k
* read the plots by order, not by name: ngspice numbers them by what ran before
let noise_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
