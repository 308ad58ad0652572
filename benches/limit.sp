Shrivo limit bench: the load current at which VOUT has fallen 2% (limit_ma), and the current into 1 Ohm (short_ma), {vdd}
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
.control
set num_threads=1
op
* operating point check (R9): VOUT within 1.5% of 1.8 V, bgood high, bias current in its band
let vo = v(VOUT)
let ibias = -vvin#branch - vil#branch
let bg = v(xdut.bgood) - v(VIN)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
if abs(vo - 1.8) > 0.027
  echo "ERROR: operating point check failed: VOUT is not regulating"
  quit 3
end
if bg < -0.3
  echo "ERROR: operating point check failed: bgood is low (bias not running)"
  quit 3
end
if ibias < 20u
  echo "ERROR: operating point check failed: regulator current out of its band"
  quit 3
end
if ibias > 2m
  echo "ERROR: operating point check failed: regulator current out of its band"
  quit 3
end
* the load ramps from 180 Ohm down to 1 Ohm; its current is read from the 0 V probe vil
* bounded: at most 10,000 steps of 1 us
save v(VOUT) vil#branch v(rc)
tran 1u 10m 0 1u
let iout = vil#branch
let iout_ma = 1000*iout
meas tran limit_a find iout when v(VOUT)=1.764 fall=1
let limit_ma = 1000*limit_a
meas tran short_a find iout at=9.99m
let short_ma = 1000*short_a
meas tran vout_short find v(VOUT) at=9.99m
echo "limit_ma = $&limit_ma"
echo "short_ma = $&short_ma"
.endc
.end
