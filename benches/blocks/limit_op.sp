shrivo_ilim operating point at the limit onset, ss_hot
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
vvin  VIN 0 dc {vdd}
ven   EN  0 dc {vdd}
* load: the onset at ss_hot, where the limiter sources 0.1 uA into vea. A resistor, since an
* ideal current load has a second .op with VOUT below ground (F22)
vil   VOUT nl 0
rload nl 0 31.13
.nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0
.nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0
* and with start held low by its keeper, the state of regulation
.nodeset v(xdut.start)=0 v(xdut.xss.keep)={vdd}
.control
set num_threads=1
* a tight tolerance, since 1 mV at A2's input moves the output ~40 nA
option reltol=1e-6
optran 1 1 1 100n 300u 0
op
if v(xdut.xss.charged) < v(VIN) - 0.5
  optran 0 0 0 100n 300u 0
  op
end
let load_ma = 1e3*vil#branch
let ilim_na = 1e9*v.xdut.vprb_lim#branch
let vout = v(VOUT)
echo "load_ma = $&load_ma"
echo "ilim_na = $&ilim_na"
echo "vout = $&vout"
* operating-point check: regulating, the limiter at its onset
if (abs(vout - 1.8) > 0.027) | (ilim_na < 50) | (ilim_na > 200)
  echo "ERROR: not at the limit onset"
  quit 1
end
let s_mv = 1e3*v(xdut.xilim.s)
let vt_mv = 1e3*v(xdut.xilim.vt)
let rd_mv = 1e3*v(xdut.rd)
echo "s_mv = $&s_mv"
echo "vt_mv = $&vt_mv"
echo "rd_mv = $&rd_mv"
* current, gm/ID and gm of each device in the mismatch table
let xmr_ua = 1e6*abs(@m.xdut.xpass.xmr.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmr_gm_us = 1e6*@m.xdut.xpass.xmr.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmr_gm_id = xmr_gm_us/xmr_ua
echo "xmr_ua = $&xmr_ua"
echo "xmr_gm_id = $&xmr_gm_id"
let xmpa_ua = 1e6*abs(@m.xdut.xilim.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmpa_gm_us = 1e6*@m.xdut.xilim.xmpa.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmpa_gm_id = xmpa_gm_us/xmpa_ua
echo "xmpa_ua = $&xmpa_ua"
echo "xmpa_gm_id = $&xmpa_gm_id"
echo "xmpa_gm_us = $&xmpa_gm_us"
let xmpv_ua = 1e6*abs(@m.xdut.xilim.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmpv_gm_us = 1e6*@m.xdut.xilim.xmpv.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmpv_gm_id = xmpv_gm_us/xmpv_ua
echo "xmpv_ua = $&xmpv_ua"
echo "xmpv_gm_id = $&xmpv_gm_id"
echo "xmpv_gm_us = $&xmpv_gm_us"
let xmpt2_ua = 1e6*abs(@m.xdut.xilim.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmpt2_gm_us = 1e6*@m.xdut.xilim.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmpt2_gm_id = xmpt2_gm_us/xmpt2_ua
echo "xmpt2_ua = $&xmpt2_ua"
echo "xmpt2_gm_id = $&xmpt2_gm_id"
let xmpb_ua = 1e6*abs(@m.xdut.xilim.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmpb_gm_us = 1e6*@m.xdut.xilim.xmpb.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmpb_gm_id = xmpb_gm_us/xmpb_ua
echo "xmpb_ua = $&xmpb_ua"
echo "xmpb_gm_id = $&xmpb_gm_id"
let xmpb2_ua = 1e6*abs(@m.xdut.xilim.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmpb2_gm_us = 1e6*@m.xdut.xilim.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmpb2_gm_id = xmpb2_gm_us/xmpb2_ua
echo "xmpb2_ua = $&xmpb2_ua"
echo "xmpb2_gm_id = $&xmpb2_gm_id"
let xmbl_ua = 1e6*abs(@m.xdut.xilim.xmbl.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmbl_gm_us = 1e6*@m.xdut.xilim.xmbl.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmbl_gm_id = xmbl_gm_us/xmbl_ua
echo "xmbl_ua = $&xmbl_ua"
echo "xmbl_gm_id = $&xmbl_gm_id"
let xmp1_ua = 1e6*abs(@m.xdut.xilim.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmp1_gm_us = 1e6*@m.xdut.xilim.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmp1_gm_id = xmp1_gm_us/xmp1_ua
echo "xmp1_ua = $&xmp1_ua"
echo "xmp1_gm_id = $&xmp1_gm_id"
let xmp2_ua = 1e6*abs(@m.xdut.xilim.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmp2_gm_us = 1e6*@m.xdut.xilim.xmp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmp2_gm_id = xmp2_gm_us/xmp2_ua
echo "xmp2_ua = $&xmp2_ua"
echo "xmp2_gm_id = $&xmp2_gm_id"
let xmpu_ua = 1e6*abs(@m.xdut.xilim.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmpu_gm_us = 1e6*@m.xdut.xilim.xmpu.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmpu_gm_id = xmpu_gm_us/xmpu_ua
echo "xmpu_ua = $&xmpu_ua"
echo "xmpu_gm_id = $&xmpu_gm_id"
let xmp6_ua = 1e6*abs(@m.xdut.xilim.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmp6_gm_us = 1e6*@m.xdut.xilim.xmp6.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmp6_gm_id = xmp6_gm_us/xmp6_ua
echo "xmp6_ua = $&xmp6_ua"
echo "xmp6_gm_id = $&xmp6_gm_id"
let xmp7_ua = 1e6*abs(@m.xdut.xilim.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id])
let xmp7_gm_us = 1e6*@m.xdut.xilim.xmp7.msky130_fd_pr__pfet_g5v0d10v5[gm]
let xmp7_gm_id = xmp7_gm_us/xmp7_ua
echo "xmp7_ua = $&xmp7_ua"
echo "xmp7_gm_id = $&xmp7_gm_id"
let xmnz_ua = 1e6*abs(@m.xdut.xilim.xmnz.msky130_fd_pr__nfet_g5v0d10v5[id])
let xmnz_gm_us = 1e6*@m.xdut.xilim.xmnz.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xmnz_gm_id = xmnz_gm_us/xmnz_ua
echo "xmnz_ua = $&xmnz_ua"
echo "xmnz_gm_id = $&xmnz_gm_id"
let xmnb_ua = 1e6*abs(@m.xdut.xilim.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id])
let xmnb_gm_us = 1e6*@m.xdut.xilim.xmnb.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xmnb_gm_id = xmnb_gm_us/xmnb_ua
echo "xmnb_ua = $&xmnb_ua"
echo "xmnb_gm_id = $&xmnb_gm_id"
let xmt1_ua = 1e6*abs(@m.xdut.xilim.xmt1.msky130_fd_pr__nfet_g5v0d10v5[id])
let xmt1_gm_us = 1e6*@m.xdut.xilim.xmt1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xmt1_gm_id = xmt1_gm_us/xmt1_ua
echo "xmt1_ua = $&xmt1_ua"
echo "xmt1_gm_id = $&xmt1_gm_id"
let xm1_ua = 1e6*abs(@m.xdut.xilim.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])
let xm1_gm_us = 1e6*@m.xdut.xilim.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xm1_gm_id = xm1_gm_us/xm1_ua
echo "xm1_ua = $&xm1_ua"
echo "xm1_gm_id = $&xm1_gm_id"
echo "xm1_gm_us = $&xm1_gm_us"
let xm2_ua = 1e6*abs(@m.xdut.xilim.xm2.msky130_fd_pr__nfet_g5v0d10v5[id])
let xm2_gm_us = 1e6*@m.xdut.xilim.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xm2_gm_id = xm2_gm_us/xm2_ua
echo "xm2_ua = $&xm2_ua"
echo "xm2_gm_id = $&xm2_gm_id"
echo "xm2_gm_us = $&xm2_gm_us"
let xmn4_ua = 1e6*abs(@m.xdut.xilim.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id])
let xmn4_gm_us = 1e6*@m.xdut.xilim.xmn4.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xmn4_gm_id = xmn4_gm_us/xmn4_ua
echo "xmn4_ua = $&xmn4_ua"
echo "xmn4_gm_id = $&xmn4_gm_id"
let xmn5_ua = 1e6*abs(@m.xdut.xilim.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id])
let xmn5_gm_us = 1e6*@m.xdut.xilim.xmn5.msky130_fd_pr__nfet_g5v0d10v5[gm]
let xmn5_gm_id = xmn5_gm_us/xmn5_ua
echo "xmn5_ua = $&xmn5_ua"
echo "xmn5_gm_id = $&xmn5_gm_id"
let xmp_gm_id = @m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "xmp_gm_id = $&xmp_gm_id"
* the replica's d ln I / d Vds, which carries A1's offset
let xmr_gds_id = @m.xdut.xpass.xmr.msky130_fd_pr__pfet_g5v0d10v5[gds]/abs(@m.xdut.xpass.xmr.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "xmr_gds_id = $&xmr_gds_id"
.endc
.end
