Shrivo regulator into a 1 Ohm short and out of it
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param esr=0.05
.include ../../../benches/fixture.spice
vvin  VIN 0 dc {vdd}
ven   EN  0 dc {vdd}
* load: 10 mA, 1 Ohm from 20 to 120 us
vrc   rc 0 pwl(0 180 20u 180 21u 1 120u 1 121u 180)
vil   VOUT nl 0
bload nl 0 i = v(nl) / v(rc)
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
.control
set num_threads=1
save v(VOUT) vvin#branch vil#branch v.xdut.vprb_lim#branch v(xdut.ss) v(xdut.vea) v(xdut.vg)
* keep the step at 10 ns, which bounds the run to 30,000 steps
tran 10n 300u 0 10n
let iin = -vvin#branch
meas tran short_peak_a max iin from=20u to=120u
meas tran short_end_a find iin at=119u
meas tran release_peak_a max iin from=122u to=300u
meas tran vout_end find v(VOUT) at=299u
let short_peak_ma = 1000*short_peak_a
let short_end_ma = 1000*short_end_a
let release_peak_ma = 1000*release_peak_a
echo "short_peak_ma = $&short_peak_ma"
echo "short_end_ma = $&short_end_ma"
echo "release_peak_ma = $&release_peak_ma"
echo "vout_end = $&vout_end"
.endc
.end
