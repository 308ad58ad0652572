Shrivo regulator limiter nodes down to a 1 Ohm load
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
rload VOUT 0 180
.control
set num_threads=1
foreach r 180 20 10 3 1
  alter rload = $r
  op
  let iout_ma = 1000*v(VOUT)/$r
  let ilim_ua = 1e6*v.xdut.vprb_lim#branch
  echo "rload $r: iout_ma $&iout_ma vout $&v(VOUT) vea $&v(xdut.vea) vg $&v(xdut.vg) ss $&v(xdut.ss) fb $&v(xdut.fb) s $&v(xdut.xilim.s) vt $&v(xdut.xilim.vt) rd $&v(xdut.rd) vc $&v(xdut.xilim.vc) o1 $&v(xdut.xilim.o1) g6 $&v(xdut.xilim.g6) db $&v(xdut.xilim.db) ilim_ua $&ilim_ua ns $&v(xdut.xbias.ns) t2 $&v(xdut.xilim.t2) da $&v(xdut.xilim.da) ea_f2 $&v(xdut.xea.f2) ea_t $&v(xdut.xea.t)"
end
.endc
.end
