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
ven   EN  0 dc {vdd}
iload VOUT 0 dc 32m
.control
set num_threads=1
save v(VOUT) v(VIN) v(xdut.vg) v(xdut.bgood) vvin#branch
op
* operating point check (R9): VOUT within 1.5% of 1.8 V, bgood high, bias current in its band
let vo = v(VOUT)
let ibias = -vvin#branch - 32m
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
ac dec 20 100 20Meg
let rej = db(v(VIN)/v(VOUT))
let kg = mag(v(xdut.vg)/v(VIN))
meas ac psr_10k_db find rej at=10k
meas ac psr_2m_db find rej at=2Meg
meas ac k_2m find kg at=2Meg
meas ac psr_min_db min rej from=100 to=10Meg
.endc
.end
