VIN's share at the regulator's nodes at 2 MHz, 32 mA, 50 mOhm
.include cells/shrivo_bias.spice
.include cells/shrivo_ss.spice
.include cells/shrivo_ea.spice
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
.include cells/shrivo_track.spice
.include cells/shrivo_ilim.spice
.include cells/shrivo_fb.spice
.include cells/shrivo_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 shrivo_ldo
vref  VREF  0 dc 1.2
vtr0  TRIM0 0 dc 0
vtr1  TRIM1 0 dc 0
vtr2  TRIM2 0 dc 0
vtr3  TRIM3 0 dc {vdd}
cout  VOUT  vesr 1u
resr  vesr  0 0.05
vvin  VIN 0 dc {vdd} ac 1
ven   EN  0 dc {vdd}
iload VOUT 0 dc 32m
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
.nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0
* and with start held low by its keeper, the state of regulation
.nodeset v(xdut.start)=0 v(xdut.xss.keep)={vdd}
.control
set num_threads=1
op
let vo = v(VOUT)
let op_ok = (abs(vo - 1.8) le 0.027) and (v(xdut.xss.charged) gt v(VIN) - 0.5)
echo "op check: vout $&vo V"
echo "op_ok = $&op_ok"
ac lin 1 2Meg 2Meg
* magnitude and phase in degrees of each node over VIN
foreach n VOUT xdut.fb xdut.xfb.tap8 xdut.vea xdut.vg xdut.start xdut.ss xdut.xea.t xdut.xea.f1 xdut.ib_ea xdut.ib_buf
  let share = v($n)/v(VIN)
  let share_mag = mag(share)
  let share_deg = 180/pi*cph(share)
  echo "$n: $&share_mag $&share_deg"
end
let psr_2m_db = db(v(VIN)/v(VOUT))
echo "psr_2m_db = $&psr_2m_db"
.endc
.end
