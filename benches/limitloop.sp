Shrivo limitloop bench: phase margins of the limit loop (Tian's injection between the limiter's sink and ss) and of the main loop (at fb) while limiting into {rload}, {vdd}, {esr}
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param vdd=3.3 esr=0.05 rload=10
.include $ROOT/benches/fixture.spice
vvin  VIN 0 dc {vdd}
ven   EN  0 dc {vdd}
rload VOUT 0 {rload}
* current injections at the ramp node and fb
iprl  0 xdut.ramp dc 0 ac 0
iprf  0 xdut.fb dc 0 ac 0
* start .op in the bias's dead state, so that it is found wherever it is a dc solution (R12)
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
* start .op with the start latch set, since its metastable balance is a dc solution no start reaches
.nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0
* and with the first-start latch clear, as after any start
.nodeset v(xdut.xilim.first)=0 v(xdut.xilim.firstb)={vdd}
* a 1 TOhm shunt on every node (3.3 pA at most): gmin stepping then converges on the extracted leaves
.option rshunt=1e12
.control
set num_threads=1
* run the fallback transient operating point for 300 us, since its 10 us default ends mid-start
optran 1 1 1 100n 300u 0
op
* take the operating point from a 300 us start where .op lands on the latch's metastable balance
if v(xdut.xss.charged) < v(VIN) - 0.5
  optran 0 0 0 100n 300u 0
  op
end
* operating point check while limiting
let vo = v(VOUT)
let ilim = -v.xdut.vprb_lim#branch
let bg = v(xdut.bgood) - v(VIN)
let ssv = v(xdut.ss)
echo "op check: vout $&vo V, limiter's sink on ss $&ilim A, ss $&ssv V, bgood - vin $&bg V"
let op_ok = (vo lt 1.764) and (ilim gt 0.1u) and (bg gt -0.3)
echo "op_ok = $&op_ok"
* the limiter's state: A2's input error, zero by design where its sink equals the ramp's current
let sense_error_mv = 1000*(v(xdut.xilim.s) - v(xdut.xilim.vta))
echo "sense_error_mv = $&sense_error_mv"
* limit loop: voltage, then current injection at vprb_lim
* swept only 100 Hz-20 MHz, around where the limit loop crosses (R23)
alter @v.xdut.vprb_lim[acmag]=1
ac dec 20 100 20Meg
let vva = v(xdut.ramp)
alter @v.xdut.vprb_lim[acmag]=0
alter @iprl[acmag]=1
ac dec 20 100 20Meg
alter @iprl[acmag]=0
let vib = v.xdut.vprb_lim#branch
let tv = -(ac1.vva + 1)/ac1.vva
let ti = -vib/(1 + vib)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
meas ac gain_100hz_db find tdb at=100
* main loop: voltage, then current injection at vprb_fb
* swept to 100 MHz, so that its phase reaches -180 deg inside the sweep
alter @v.xdut.vprb_fb[acmag]=1
ac dec 20 100 100Meg
let vfb = v(xdut.fb)
alter @v.xdut.vprb_fb[acmag]=0
alter @iprf[acmag]=1
ac dec 20 100 100Meg
let ifb = v.xdut.vprb_fb#branch
let mv = -(ac3.vfb + 1)/ac3.vfb
let mi = -ifb/(1 + ifb)
let tm = (mv*mi - 1)/(mv + mi + 2)
let mdb = db(tm)
let mph = 180/pi*cph(tm)
let fm = real(frequency)
let main_peak_db = vecmax(mdb)
echo "main_peak_db = $&main_peak_db"
* phase margin at the last 0 dB crossing; where the limit loop holds the main loop's gain just
* under 0 dB, read the phase at the gain's peak instead, the margin of the nearest approach
if main_peak_db ge 0
  meas ac f_main_hz when mdb=0 fall=last
else
  let at_peak = mdb ge main_peak_db
  let f_main_hz = vecmax(fm*at_peak)
end
meas ac ph_main find mph at=f_main_hz
let main_pm_deg = 180 + ph_main
echo "main_pm_deg = $&main_pm_deg"
* gain margin where the phase first falls through -180 deg
meas ac f_main_180_hz when mph=-180 fall=1
meas ac g_main_180_db find mdb at=f_main_180_hz
let main_gm_db = -g_main_180_db
echo "main_gm_db = $&main_gm_db"
.endc
.end
