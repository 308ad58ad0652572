Shrivo short-release bench: 10 mA load, 1 Ohm added on VOUT for 50 us, then removed; input current and settling after the release, {vdd}, {esr}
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
* make the 10 mA load a resistor, so that it draws nothing from a shorted output
rload VOUT 0 180
* short: 1 S from 20 to 70 us; the foldback and the soft-start clamp settle within 15 us of the short
vgs   gs 0 pwl(0 0 20u 0 20.01u 1 70u 1 70.01u 0)
bshort VOUT 0 i = v(VOUT) * v(gs)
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
save v(VOUT) vvin#branch v(gs)
* at most 14,500 steps of 10 ns; 75 us after the release reads any settling up to the limit and beyond
tran 10n 145u 0 10n
* operating point check before the short (R9, R12)
meas tran vpre_min min v(VOUT) from=15u to=19.9u
meas tran vpre_max max v(VOUT) from=15u to=19.9u
let op_ok = (abs(vpre_min - 1.8) lt 0.027) * (abs(vpre_max - 1.8) lt 0.027)
let iin = -vvin#branch
* short current before release
let ishort = v(VOUT) * v(gs)
meas tran ishort_a find ishort at=69.9u
let short_ma = 1000*ishort_a
* the short's own peak, for the datasheet: no row limits it
meas tran short_peak_a max iin from=20u to=70u
let short_peak_ma = 1000*short_peak_a
meas tran inrush_a max iin from=70u to=145u
let release_inrush_ma = 1000*inrush_a
* settling from the release at 70 us
let late = time gt 70u
let bad = late*(abs(v(VOUT) - 1.8) gt 0.027)
let release_settle_us = 1e6*(vecmax(time*bad) - 70u)
meas tran v_end find v(VOUT) at=144u
echo "op_ok = $&op_ok"
echo "short_ma = $&short_ma"
echo "short_peak_ma = $&short_peak_ma"
echo "release_inrush_ma = $&release_inrush_ma"
echo "release_settle_us = $&release_settle_us"
.endc
.end
