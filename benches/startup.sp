Shrivo startup bench: EN rising with VIN present into 1 uF and the 0.1 mA load, {vdd}, {esr}
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param vdd=3.3 esr=0.05 rload=18k
.include $ROOT/benches/fixture.spice
vvin  VIN 0 dc {vdd}
ven   EN  0 pwl(0 0 5u 0 5.1u {vdd})
* make the load a resistor (0.1 mA at 18k), so that it draws nothing from a discharged output
rload VOUT 0 {rload}
* a 1 TOhm shunt on every node (3.3 pA at most): gmin stepping then converges on the extracted leaves
.option rshunt=1e12
.control
set num_threads=1
* run the fallback transient operating point for 300 us, since its 10 us default ends mid-start
optran 1 1 1 100n 300u 0
save v(VOUT) vvin#branch v.xdut.vprb_lim#branch
* steps of at most 20 ns to 90 us: 85 us from EN reads a settling up to the limit and beyond, and the
* sample sets fit CI's time (R23)
tran 20n 90u 0 20n
meas tran v_pre find v(VOUT) at=4.9u
if v_pre > 0.1
  echo "ERROR: VOUT was not off before EN rose; the start-up case cannot be judged"
  quit 3
end
let iin = -vvin#branch
wrdata startup_tran.txt v(VOUT) iin
meas tran inrush_a max iin from=5u to=90u
let inrush_ma = 1000*inrush_a
* settling from EN's rise at 5 us
let bad = abs(v(VOUT) - 1.8) gt 0.027
let settle_us = 1e6*(vecmax(time*bad) - 5u)
meas tran v_end find v(VOUT) at=89u
* the limiter's sink on ss
let ilim = abs(v.xdut.vprb_lim#branch)
meas tran ilim_peak max ilim from=5u to=90u
let limiter_engaged = ilim_peak gt 0.1u
let limiter_peak_ua = 1e6*ilim_peak
echo "settle_us = $&settle_us"
echo "inrush_ma = $&inrush_ma"
echo "limiter_engaged = $&limiter_engaged"
echo "limiter_peak_ua = $&limiter_peak_ua"
.endc
.end
