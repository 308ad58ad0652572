shrivo_bias operating point from the dead state
.include cells/shrivo_bias.spice
VDD vin 0 {vdd}
VEN en 0 {vdd}
X1 vin 0 en bgood ea buf lim ss shrivo_bias
* client loads: diode PMOS behind 0 V probes
VPEA ea pea 0
VPBUF buf pbuf 0
VPLIM lim plim 0
VPSS ss pss 0
XLEA pea pea vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLBUF pbuf pbuf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLLIM plim plim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSS pss pss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* start the solver in the zero-current state; the .op must still find the running state (R9)
.nodeset v(x1.pg)={vdd} v(x1.ng)=0 v(x1.s)={vdd}
.control
set num_threads=1
op
let ib_ea_ua = -1e6*i(VPEA)
let ib_buf_ua = -1e6*i(VPBUF)
let ib_lim_ua = -1e6*i(VPLIM)
let ib_ss_ua = -1e6*i(VPSS)
* bias cell's own current
let iq_ua = -1e6*i(VDD) - ib_ea_ua - ib_buf_ua - ib_lim_ua - ib_ss_ua
let bgood_v = v(bgood)
let s_v = v(x1.s)
let vr_mv = 1e3*v(x1.ns)
* operating-point check
if (bgood_v < 0.9*v(vin)) | (ib_ea_ua < 0.5) | (ib_ea_ua > 2)
  echo "ERROR: bias not in its running state"
  print bgood_v ib_ea_ua
  quit 1
end
print ib_ea_ua ib_buf_ua ib_lim_ua ib_ss_ua iq_ua bgood_v s_v vr_mv
* en low
alter VEN dc=0
op
let off_ib_na = -1e9*(i(VPEA)+i(VPBUF)+i(VPLIM)+i(VPSS))
let off_itot_na = -1e9*i(VDD)
let off_bgood_v = v(bgood)
print off_ib_na off_itot_na off_bgood_v
.endc
.end
