shrivo_bias output currents into diode loads
.include cells/shrivo_bias.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
ven en 0 dc {vdd}
xbias vin 0 en bgood ea buf lim ss shrivo_bias
* client loads: diode PMOS behind 0 V probes
vpea ea pea 0
vpbuf buf pbuf 0
vplim lim plim 0
vpss ss pss 0
xlea pea pea vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlbuf pbuf pbuf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xllim plim plim vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlss pss pss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* start the solver in the zero-current state; the .op must still find the running state (R9)
.nodeset v(xbias.pg)={vdd} v(xbias.ng)=0 v(xbias.s)={vdd}
.control
set num_threads=1
op
let ib_ea = -1e6*i(vpea)
let ib_buf = -1e6*i(vpbuf)
let ib_lim = -1e6*i(vplim)
let ib_ss = -1e6*i(vpss)
let op_ok = v(bgood) gt 0.9*v(vin)
echo "op_ok = $&op_ok"
echo "bias_ib_ea_ua = $&ib_ea"
echo "bias_ib_buf_ua = $&ib_buf"
echo "bias_ib_lim_ua = $&ib_lim"
echo "bias_ib_ss_ua = $&ib_ss"
.endc
.end
