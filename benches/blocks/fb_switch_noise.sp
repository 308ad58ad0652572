thermal noise of one closed trim-tree switch
VDD vin 0 {vdd}
VA a 0 1.2 ac 1
* run temperature, for 4kT
BTK tk 0 V=temper
* each switch between two 1.2 V sources, read through a 0 V probe and a 1 V/A CCVS
* nmos, gate at vin
XN a vin bn 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
VBN bn pn 0
VPN pn 0 1.2
HN on 0 VBN 1
* pmos, gate at gnd, own n-well
XP a 0 bp a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
VBP bp pp 0
VPP pp 0 1.2
HP op 0 VBP 1
* transmission gate
XTN a vin bt 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP a 0 bt a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
VBT bt pt 0
VPT pt 0 1.2
HT ot 0 VBT 1
.control
set num_threads=1
op
let gn = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gp = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gtg = @m.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let kt4 = 4*boltz*(v(tk)+273.15)
* operating-point check
let idc = abs(i(VBN)) + abs(i(VBP)) + abs(i(VBT))
if idc > 1e-9
  echo "ERROR: DC current through a switch"
  quit 1
end
let ron_n_ohm = 1/gn
let ron_p_ohm = 1/gp
let ron_tg_ohm = 1/gtg
let in_expect_n_pa = 1e12*sqrt(kt4*gn)
let in_expect_p_pa = 1e12*sqrt(kt4*gp)
let in_expect_tg_pa = 1e12*sqrt(kt4*gtg)
print ron_n_ohm ron_p_ohm ron_tg_ohm
print in_expect_n_pa in_expect_p_pa in_expect_tg_pa
* 1 MHz, against sqrt(4kT/R_on); ptspersum 1 keeps each generator's share, .id the channel's
noise v(on) VA lin 2 1e6 1.01e6 1
setplot noise1
let in_sim_n_pa = 1e12*onoise_spectrum[0]
let n_id_pa = 1e12*onoise.m.xn.msky130_fd_pr__nfet_g5v0d10v5.id[0]
let n_rd_pa = 1e12*onoise.m.xn.msky130_fd_pr__nfet_g5v0d10v5.rd[0]
let n_rs_pa = 1e12*onoise.m.xn.msky130_fd_pr__nfet_g5v0d10v5.rs[0]
let n_psd_ratio = (in_sim_n_pa/op1.in_expect_n_pa)^2
print in_sim_n_pa n_id_pa n_rd_pa n_rs_pa n_psd_ratio
noise v(op) VA lin 2 1e6 1.01e6 1
setplot noise3
let in_sim_p_pa = 1e12*onoise_spectrum[0]
let p_id_pa = 1e12*onoise.m.xp.msky130_fd_pr__pfet_g5v0d10v5.id[0]
let p_psd_ratio = (in_sim_p_pa/op1.in_expect_p_pa)^2
print in_sim_p_pa p_id_pa p_psd_ratio
noise v(ot) VA lin 2 1e6 1.01e6 1
setplot noise5
let in_sim_tg_pa = 1e12*onoise_spectrum[0]
let tn_id_pa = 1e12*onoise.m.xtn.msky130_fd_pr__nfet_g5v0d10v5.id[0]
let tp_id_pa = 1e12*onoise.m.xtp.msky130_fd_pr__pfet_g5v0d10v5.id[0]
let tg_psd_ratio = (in_sim_tg_pa/op1.in_expect_tg_pa)^2
print in_sim_tg_pa tn_id_pa tp_id_pa tg_psd_ratio
.endc
.end
