Shrivo psr bench: supply rejection 20 log10 |v(VIN)/v(VOUT)| at 10 kHz and 2 MHz, 32 mA, {vdd}, {esr}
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
vvin  VIN 0 dc {vdd} ac 1
* EN and the load hold their dc values in .op and .ac, and rise from 0 in the start-up transient
ven   EN  0 dc {vdd} pwl(0 0 5u 0 5.1u {vdd})
iload VOUT 0 dc 32m pwl(0 0)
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
save v(VOUT) v(VIN) v(xdut.vg) v(xdut.bgood) v(xdut.xss.charged) vvin#branch
* start from EN low first: the bias's zero-current state is unstable at DC (its weak-inversion
* loop gain is ~4 at zero current), so .op finds the running state even without a start-up, and
* only a start from the rails shows a start-up that cannot start; at most 9,000 steps of 10 ns
tran 10n 90u 0 10n
meas tran start_vout find v(VOUT) at=89u
meas tran start_bgood find v(xdut.bgood) at=89u
meas tran start_vin find v(VIN) at=89u
let start_ok = (abs(start_vout - 1.8) le 0.027) and (start_bgood gt start_vin - 0.3)
echo "start check: vout $&start_vout V at 89 us, bgood $&start_bgood V"
op
* the start latch's metastable balance is a DC solution too: where .op lands there, take this
* and the following analyses' operating point from a 300 us start from the rails instead
if v(xdut.xss.charged) < v(VIN) - 0.5
  optran 0 0 0 100n 300u 0
  op
end
* operating point check (R9, R12): judged by a row, so a dead regulator fails and does not crash
let vo = v(VOUT)
let ibias = -vvin#branch - 32m
let bg = v(xdut.bgood) - v(VIN)
let op_ok = tran1.start_ok and (abs(vo - 1.8) le 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
echo "op_ok = $&op_ok"
ac dec 20 100 20Meg
let rej = db(v(VIN)/v(VOUT))
let kg = mag(v(xdut.vg)/v(VIN))
meas ac psr_10k_db find rej at=10k
meas ac psr_2m_db find rej at=2Meg
meas ac k_2m find kg at=2Meg
meas ac psr_min_db min rej from=100 to=10Meg
.endc
.end
