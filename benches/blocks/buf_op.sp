shrivo_buf driving shrivo_pass at no load, 32 mA and 40 mA
.include cells/shrivo_buf.spice
.include cells/shrivo_pass.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VEA vea 0 dc 1.2 ac 1
XBUF vin 0 bgood ib vea vg shrivo_buf
* the replica's drain on vout, where the limiter holds it
XP vin vg vout vout shrivo_pass
VOUT vout 0 1.8
.control
set num_threads=1
save vg vea vin vout#branch vin#branch @m.xbuf.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbuf.xmf.msky130_fd_pr__pfet_g5v0d10v5[gm]
* vea swept for the pass current, as the loop would set it
dc vea 0.2 2.4 0.002
let ip = vout#branch
let iff = @m.xbuf.xmf.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmf = @m.xbuf.xmf.msky130_fd_pr__pfet_g5v0d10v5[gm]
let vsgf = v(vg) - v(vea)
meas dc vea32 find v(vea) when ip = 32e-3
meas dc vea40 find v(vea) when ip = 40e-3
meas dc vea0 find v(vea) when ip = 5e-6
meas dc buf_if_noload_ua find iff when ip = 5e-6
meas dc buf_if_32m_ua find iff when ip = 32e-3
meas dc buf_gm_noload_s find gmf when ip = 5e-6
meas dc buf_gm_32m_s find gmf when ip = 32e-3
meas dc buf_vsg_40m_v find vsgf when ip = 40e-3
meas dc buf_vg_40m_v find v(vg) when ip = 40e-3
* safe state
alter vbg dc = 0
alter ib dc = 0
alter vea dc = $&v(vin)
op
let vgoff = v(vin) - v(vg)
echo "buf_vin_minus_vg_bgood_low_v = $&vgoff"
.endc
.end
