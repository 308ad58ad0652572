shrivo_bias start-up, en low and re-arm
.include cells/shrivo_bias.spice
VDD vin 0 {vdd}
* en high at 5 us, low at 60 us, high again at 80 us
VEN en 0 PWL(0 0 5u 0 5.1u {vdd} 60u {vdd} 60.1u 0 80u 0 80.1u {vdd})
X1 vin 0 en bgood ea buf lim ss shrivo_bias
* client loads
VPEA ea pea 0
VPBUF buf pbuf 0
VPLIM lim plim 0
VPSS ss pss 0
XLEA pea pea vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLBUF pbuf pbuf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLLIM plim plim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLSS pss pss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ic v(x1.pg)={vdd} v(x1.ng)=0
.control
set num_threads=1
save v(en) v(bgood) v(vin) i(VPEA) i(VDD)
tran 20n 120u uic
let ib = -1e6*i(VPEA)
meas tran ten when v(en)=1.65 rise=1
meas tran tbg when v(bgood)=1.65 rise=1
meas tran ib_ea_ua find ib at=55u
meas tran iq_tot_ua avg i(VDD) from=40u to=55u
meas tran off_ib_na find ib at=79u
meas tran off_bgood_v find v(bgood) at=79u
meas tran ten2 when v(en)=1.65 rise=2
meas tran tbg2 when v(bgood)=1.65 rise=2
meas tran ib_ea2_ua find ib at=118u
let t_bgood_us = 1e6*(tbg - ten)
let t_bgood2_us = 1e6*(tbg2 - ten2)
let iq_total_ua = -iq_tot_ua*1e6
let off_ib_na_ = off_ib_na*1e3
print t_bgood_us ib_ea_ua iq_total_ua off_ib_na_ off_bgood_v t_bgood2_us ib_ea2_ua
.endc
.end
