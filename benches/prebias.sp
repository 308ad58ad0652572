Shrivo pre-biased start bench: EN rising with VIN present into 1 uF and the 0.1 mA load, VOUT still at {vpre}, {vdd}, {esr}
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param vdd=3.3 esr=0.05 rload=18k vpre=0.9
.include $ROOT/benches/fixture.spice
.csparam vpre={vpre}
vvin  VIN 0 dc {vdd}
ven   EN  0 pwl(0 0 5u 0 5.1u {vdd})
rload VOUT 0 {rload}
* the charge left on the output: 1 S to vpre while EN is low, let go 100 ns before EN rises, so the
* load's 0.1 mA moves VOUT by 10 uV before the edge; the 18 ms discharge itself is not simulated
vkeep keep 0 pwl(0 1 4.89u 1 4.9u 0)
bkeep VOUT 0 i = (v(VOUT) - {vpre}) * v(keep)
* a 1 TOhm shunt on every node (3.3 pA at most): gmin stepping then converges on the extracted leaves
.option rshunt=1e12
.control
set num_threads=1
* run the fallback transient operating point for 300 us, since its 10 us default ends mid-start
optran 1 1 1 100n 300u 0
save v(VOUT) vvin#branch
* steps of at most 20 ns, as on the start bench, to 70 us: 65 us from EN reads a settling up to the
* limit and beyond
tran 20n 70u 0 20n
meas tran v_edge find v(VOUT) at=5u
let edge_error = abs(v_edge - vpre)
if edge_error > 0.01
  echo "ERROR: VOUT was not at the pre-biased level when EN rose; the case cannot be judged"
  quit 3
end
let iin = -vvin#branch
meas tran inrush_a max iin from=5u to=70u
let prebias_inrush_ma = 1000*inrush_a
* settling from EN's rise at 5 us
let bad = abs(v(VOUT) - 1.8) gt 0.027
let prebias_settle_us = 1e6*(vecmax(time*bad) - 5u)
echo "prebias_settle_us = $&prebias_settle_us"
echo "prebias_inrush_ma = $&prebias_inrush_ma"
.endc
.end
