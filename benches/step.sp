Shrivo step bench: undershoot and overshoot on a 1 to 32 mA load step with 100 ns edges, {esr}, {vdd}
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
iload VOUT 0 pwl(0 1m 20u 1m 20.1u 32m 80u 32m 80.1u 1m)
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
save v(VOUT) vvin#branch
* at most 12,000 steps of 10 ns
tran 10n 140u 0 10n
wrdata step_tran.txt v(VOUT)
meas tran v_before find v(VOUT) at=19.9u
meas tran v_low min v(VOUT) from=20u to=79u
meas tran v_high max v(VOUT) from=80u to=139u
meas tran v_end find v(VOUT) at=139u
* operating point check before the step: VOUT regulating and settled, current in its band (R9, R12)
meas tran vpre_min min v(VOUT) from=15u to=19.9u
meas tran vpre_max max v(VOUT) from=15u to=19.9u
let ireg = -vvin#branch - 1m
meas tran ireg_before avg ireg from=15u to=19.9u
let drift = vpre_max - vpre_min
let op_ok = (abs(v_before - 1.8) le 0.027) and (drift lt 0.1m) and (ireg_before gt 20u) and (ireg_before lt 2m)
echo "op check: vout $&v_before V, change over 15-19.9 us $&drift V, regulator current $&ireg_before A"
echo "op_ok = $&op_ok"
let undershoot_mv = 1000*(v_before - v_low)
let overshoot_mv = 1000*(v_high - v_end)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
