Shrivo limitloop bench: phase margin of the current-limit loop while limiting into {rload}, Tian's injection between the limiter and vea, {vdd}, {esr}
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
* Tian's current injection into the vea side of the probe xdut.vprb_lim (limiter output -> vea)
iprb  0 xdut.vea dc 0 ac 0
.control
set num_threads=1
op
* operating point check (R9): the limiter must be limiting -- VOUT below 1.764 V (2% low), the
* limiter sourcing current into vea, bgood high
let vo = v(VOUT)
let ilim = -v.xdut.vprb_lim#branch
let bg = v(xdut.bgood) - v(VIN)
echo "op check: vout $&vo V, limiter output $&ilim A, bgood - vin $&bg V"
if vo > 1.764
  echo "ERROR: operating point check failed: the regulator is not limiting"
  quit 3
end
if bg < -0.3
  echo "ERROR: operating point check failed: bgood is low (bias not running)"
  quit 3
end
if abs(ilim) < 1u
  echo "ERROR: operating point check failed: the limiter carries no current"
  quit 3
end
alter @v.xdut.vprb_lim[acmag]=1
ac dec 40 1 100Meg
let vva = v(xdut.vea)
alter @v.xdut.vprb_lim[acmag]=0
alter @iprb[acmag]=1
ac dec 40 1 100Meg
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
meas ac gain_dc_db find tdb at=1
.endc
.end
