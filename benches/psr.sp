Shrivo psr bench: supply rejection 20 log10 |v(VIN)/v(VOUT)| at 10 kHz and 2 MHz, {iload}, {vdd}, {esr}
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
.param vdd=3.3 esr=0.05 iload=32m
.include $ROOT/benches/fixture.spice
vvin  VIN 0 dc {vdd} ac 1
* EN and the load take their dc values in .op and .ac, and rise from 0 in the start-up transient
ven   EN  0 dc {vdd} pwl(0 0 5u 0 5.1u {vdd})
iload VOUT 0 dc {iload} pwl(0 0)
* current injection at fb, for 1 + L at 2 MHz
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
save v(VOUT) v(VIN) v(xdut.vg) v(xdut.fb) v(xdut.bgood) v(xdut.xss.charged) vvin#branch v.xdut.vprb_fb#branch
* start from EN low first, since .op finds the running state even where no start reaches it
* at most 9,000 steps of 10 ns
tran 10n 90u 0 10n
meas tran start_vout find v(VOUT) at=89u
meas tran start_bgood find v(xdut.bgood) at=89u
meas tran start_vin find v(VIN) at=89u
let start_ok = (abs(start_vout - 1.8) le 0.027) and (start_bgood gt start_vin - 0.3)
echo "start check: vout $&start_vout V at 89 us, bgood $&start_bgood V"
* hold EN and the load at their dc values, since a transient operating point starts them at time 0
let il = @iload[dc]
alter @ven[pwl] = [ 0 $&start_vin ]
alter @iload[pwl] = [ 0 $&il ]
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
let op_ok = tran1.start_ok and (abs(vo - 1.8) le 0.027) and (bg gt -0.3) and (ibias gt 20u) and (ibias lt 2m)
echo "op check: vout $&vo V, regulator current $&ibias A, bgood - vin $&bg V"
echo "op_ok = $&op_ok"
ac dec 20 100 20Meg
wrdata psr_ac.txt v(VIN) v(VOUT)
let rej = db(v(VIN)/v(VOUT))
let kg = mag(v(xdut.vg)/v(VIN))
let kph = 180/pi*cph(v(xdut.vg)/v(VIN))
meas ac psr_10k_db find rej at=10k
meas ac psr_2m_db find rej at=2Meg
meas ac psr_4m_db find rej at=4Meg
meas ac psr_6m_db find rej at=6Meg
meas ac k_2m find kg at=2Meg
meas ac k_2m_deg find kph at=2Meg
meas ac psr_min_db min rej from=100k to=10Meg
* 1 + L at 2 MHz by Tian's voltage and current injection at fb, with VIN quiet
alter @vvin[acmag]=0
alter @v.xdut.vprb_fb[acmag]=1
ac lin 1 2Meg 2Meg
let vva = v(xdut.fb)
* name the plot: a transient operating point inside ac can leave the plots numbered otherwise
set tianplot = $curplot
alter @v.xdut.vprb_fb[acmag]=0
alter @iprb[acmag]=1
ac lin 1 2Meg 2Meg
let vib = v.xdut.vprb_fb#branch
let tv = -({$tianplot}.vva + 1)/{$tianplot}.vva
let ti = -vib/(1 + vib)
let tl = (tv*ti - 1)/(tv + ti + 2)
let one_plus_l_2m = mag(1 + tl)
let one_plus_l_2m_deg = 180/pi*cph(1 + tl)
echo "one_plus_l_2m = $&one_plus_l_2m"
echo "one_plus_l_2m_deg = $&one_plus_l_2m_deg"
.endc
.end
