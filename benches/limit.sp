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
vil   VOUT nl 0
rload nl 0 180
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
* load resistor from 180 Ohm (10 mA) down to 1 Ohm in 1 Ohm steps (1.5 mA near the limit, interpolated); the load current is read from the 0 V probe vil
dc rload 180 1 -1
let iout = vil#branch
let iout_ma = 1000*iout
meas dc limit_a find iout when v(VOUT)=1.764 fall=1
let limit_ma = 1000*limit_a
meas dc short_a find iout at=1
let short_ma = 1000*short_a
meas dc vout_short find v(VOUT) at=1
echo "limit_ma = $&limit_ma"
echo "short_ma = $&short_ma"
.endc
.end
