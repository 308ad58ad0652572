bias_tran: shrivo_bias start-up on en rising, en low (all off), and re-arm on a second en rise
* en: low to 5 us, high 5-60 us, low 60-80 us, high again from 80 us (the re-arm). Client loads as
* in bias_op. t_bgood_us: from en crossing vin/2 to bgood crossing vin/2.
.include cells/shrivo_bias.spice
VDD vin 0 {vdd}
VEN en 0 PWL(0 0 5u 0 5.1u {vdd} 60u {vdd} 60.1u 0 80u 0 80.1u {vdd})
X1 vin 0 en bgood ea buf lim ss shrivo_bias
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
