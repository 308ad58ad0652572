Shrivo enable bench (R3): EN low 200 us with VIN present, then on; later EN low for 5 us with VOUT charged, {vdd}, {esr}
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
* EN: on at 200 us, off 400-405 us
ven   EN  0 pwl(0 0 200u 0 200.1u {vdd} 400u {vdd} 400.1u 0 405u 0 405.1u {vdd})
rload VOUT 0 18k
* a 1 TOhm shunt on every node (3.3 pA at most): gmin stepping then converges on the extracted leaves
.option rshunt=1e12
.control
set num_threads=1
* run the fallback transient operating point for 300 us, since its 10 us default ends mid-start
optran 1 1 1 100n 300u 0
* gear damps the trapezoidal rule's ringing from step to step, which moved the toggle's pulse by a third at tt
option method=gear
save v(VOUT) vvin#branch
* at most 25,000 steps of 20 ns, some 17 across the toggle's pulse at ff_cold
tran 10n 500u 0 20n
meas tran vout_off max v(VOUT) from=0 to=200u
let vout_off_v = vout_off
meas tran v_on find v(VOUT) at=399u
if abs(v_on - 1.8) > 0.027
  echo "ERROR: VOUT did not regulate after the first enable; the toggle case cannot be judged"
  quit 3
end
let late = time gt 400u
let bad = late*(abs(v(VOUT) - 1.8) gt 0.027)
let toggle_settle_us = 1e6*(vecmax(time*bad) - 405u)
if vecmax(bad) < 1
  let toggle_settle_us = 0
end
echo "vout_off_v = $&vout_off_v"
echo "toggle_settle_us = $&toggle_settle_us"
* toggle inrush, the peak 200 ns mean
* take the mean from the charge: a peak read at single time points moved 0.4% between two builds of one extraction
let charge = integ(-vvin#branch)
* linearize resamples at the 10 ns print step and makes its plot current, so this comes last
linearize charge
let samples = length(charge)
let window = 20
let after = time[window,samples-1] ge 400.2u
let toggle_inrush_ma = 1000*vecmax(after*(charge[window,samples-1] - charge[0,samples-1-window]))/200n
echo "toggle_inrush_ma = $&toggle_inrush_ma"
.endc
.end
