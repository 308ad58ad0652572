Shrivo regulator operating point against load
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
iload VOUT 0 dc 1m
.control
set num_threads=1
foreach il 0.1m 1m 10m 20m 30m 32m 40m
  alter iload dc = $il
  op
  let ilim_ua = 1e6*v.xdut.vprb_lim#branch
  echo "iload $il: vout $&v(VOUT) vea $&v(xdut.vea) vg $&v(xdut.vg) ss $&v(xdut.ss) fb $&v(xdut.fb) s $&v(xdut.xilim.s) vt $&v(xdut.xilim.vt) rd $&v(xdut.rd) ilim_ua $&ilim_ua"
end
.endc
.end
