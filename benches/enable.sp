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
save v(VOUT) vvin#branch
* at most 10,000 steps of 50 ns
tran 50n 500u 0 50n
meas tran vout_off max v(VOUT) from=0 to=200u
let vout_off_v = vout_off
meas tran v_on find v(VOUT) at=399u
if abs(v_on - 1.8) > 0.027
  echo "ERROR: VOUT did not regulate after the first enable; the toggle case cannot be judged"
  quit 3
end
let iin = -vvin#branch
meas tran toggle_inrush_a max iin from=400u to=500u
let toggle_inrush_ma = 1000*toggle_inrush_a
let late = time gt 400u
let bad = late*(abs(v(VOUT) - 1.8) gt 0.027)
let toggle_settle_us = 1e6*(vecmax(time*bad) - 405u)
if vecmax(bad) < 1
  let toggle_settle_us = 0
end
echo "vout_off_v = $&vout_off_v"
echo "toggle_inrush_ma = $&toggle_inrush_ma"
echo "toggle_settle_us = $&toggle_settle_us"
.endc
.end
