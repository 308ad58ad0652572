Shrivo iq bench: no-load quiescent current from VIN, taken from a transient, {vdd}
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
save v(VOUT) v(VIN) v(xdut.bgood) vvin#branch
* no load but the divider; at most 30,000 steps of 10 ns
tran 10n 300u 0 10n
meas tran v_end find v(VOUT) at=299u
meas tran bg_end find v(xdut.bgood) at=299u
meas tran vin_end find v(VIN) at=299u
* operating point check (R9)
if abs(v_end - 1.8) > 0.027
  echo "ERROR: operating point check failed: VOUT is not regulating at no load"
  quit 3
end
if bg_end < vin_end - 0.3
  echo "ERROR: operating point check failed: bgood is low (bias not running)"
  quit 3
end
let iin = -vvin#branch
meas tran iq_a avg iin from=200u to=300u
let iq_ua = 1e6*iq_a
echo "iq_ua = $&iq_ua"
.endc
.end
