Shrivo start-up trace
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
ven   EN  0 pwl(0 0 5u 0 5.1u {vdd})
rload VOUT 0 18k
.control
set num_threads=1
save v(VOUT) vvin#branch v(xdut.ss) v(xdut.release) v(xdut.fb) v(xdut.bgood) v(xdut.vea) v(xdut.vg) v.xdut.vprb_lim#branch v(xdut.start) v(xdut.xtrack.x) v(xdut.xss.det)
tran 10n 100u 0 10n
let iin_ma = -1000*vvin#branch
let ilim_ua = 1e6*v.xdut.vprb_lim#branch
meas tran ipk max iin_ma from=5u to=100u
meas tran tpk when iin_ma=ipk
echo "peak input current $&ipk mA at $&tpk s"
meas tran t_bgood when v(xdut.bgood)=1.5 rise=1
meas tran t_release when v(xdut.release)=1.5 rise=1
meas tran t_start_off when v(xdut.start)=1.5 fall=1
meas tran vea_release find v(xdut.vea) at=t_release
echo "bgood at $&t_bgood s, release at $&t_release s (vea $&vea_release V), start low at $&t_start_off s"
foreach t 5u 5.5u 6u 6.5u 7u 7.5u 8u 9u 10u 12u 15u 20u 30u 40u 45u 50u 60u 99u
  meas tran a find v(xdut.ss) at=$t
  meas tran b find v(xdut.xtrack.x) at=$t
  meas tran c find v(xdut.fb) at=$t
  meas tran d find v(VOUT) at=$t
  meas tran e find iin_ma at=$t
  meas tran f find v(xdut.bgood) at=$t
  meas tran g find v(xdut.vea) at=$t
  meas tran h find ilim_ua at=$t
  meas tran i find v(xdut.release) at=$t
  echo "t $t: ss $&a x $&b fb $&c vout $&d iin_ma $&e bgood $&f vea $&g ilim_ua $&h release $&i"
end
.endc
.end
