Shrivo loop bench: phase margin by Tian's injection at fb (loading kept), {iload}, {esr}, {vdd}
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param vdd=3.3 esr=0.05 iload=0.01
.include $ROOT/benches/fixture.spice
vvin  VIN 0 dc {vdd}
ven   EN  0 dc {vdd}
iload VOUT 0 dc {iload}
* current injection at fb
iprb  0 xdut.fb dc 0 ac 0
* start .op in the bias's dead state, so that it is found wherever it is a dc solution (R12)
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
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
op
* take the operating point from a 300 us start where .op lands on the latch's metastable balance
if v(xdut.xss.charged) < v(VIN) - 0.5
  optran 0 0 0 100n 300u 0
  op
end
* where the fallback transient ended before the regulator settled (VOUT or its current off
* regulation), solve again by gmin stepping without the plain iteration, then by a transient
* integrated by gear, which reaches in 300 us the state of a 2 ms trapezoidal one (F30)
let ibias = -vvin#branch - @iload[dc]
let settled = (ibias gt 20u) and (ibias lt 2m) and (abs(v(VOUT) - 1.8) le 0.027)
if settled < 0.5
  optran 0 1 1 100n 300u 0
  op
end
let ibias = -vvin#branch - @iload[dc]
let settled = (ibias gt 20u) and (ibias lt 2m) and (abs(v(VOUT) - 1.8) le 0.027)
if settled < 0.5
  option method=gear
  optran 0 0 0 100n 300u 0
  op
  option method=trap
end
* print op_ok rather than quit, so that a dead regulator fails its row (R9, R12)
let vo = v(VOUT)
let ibias = -vvin#branch - @iload[dc]
let bg = v(xdut.bgood) - v(VIN)
let op_ok = (abs(vo - 1.8) le 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
echo "op_ok = $&op_ok"
* voltage, then current injection
alter @v.xdut.vprb_fb[acmag]=1
ac dec 40 1 100Meg
let vva = v(xdut.fb)
* name the plot: a transient operating point inside ac can leave the plots numbered otherwise
set tianplot = $curplot
alter @v.xdut.vprb_fb[acmag]=0
alter @iprb[acmag]=1
ac dec 40 1 100Meg
let vib = v.xdut.vprb_fb#branch
let tv = -({$tianplot}.vva + 1)/{$tianplot}.vva
let ti = -vib/(1 + vib)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
meas ac gain_dc_db find tdb at=1
* gain margin, where the phase passes -180 degrees
let past = tph lt -180
if vecmax(past) > 0
  let gm_db = -vecmax(tdb*past - 1000*(1 - past))
  echo "gm_db = $&gm_db"
else
  echo "loop phase stays above -180 degrees up to 100 MHz: no gain margin to print"
end
.endc
.end
