shrivo_buf vg pole at 32 mA
.include cells/shrivo_buf.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vbg bgood 0 dc {vdd}
ib ib 0 1u
vea vea 0 dc 1.2 ac 1
xbuf vin 0 bgood ib vea vg shrivo_buf
* pass gate
cgate vg 0 14p
.control
set num_threads=1
save vin vg vea vvin#branch
dc vea 0.2 2.4 0.001
* read the follower as supply less ib: ngspice takes a node named gnd as ground, in a subcircuit too
let ifol = -vvin#branch - 1u
* 57 uA: 25 uA from the source and the sense finger's share at 32 mA
meas dc vea_57u find v(vea) when ifol = 57u
alter vea dc = $&vea_57u
op
let ifol = -vvin#branch - 1u
let vsg = v(vin) - v(vg)
let op_ok = 1
if abs(ifol - 57u) > 2u
  let op_ok = 0
end
echo "buf_follower_ua = $&ifol"
echo "buf_vsg_v = $&vsg"
echo "op_ok = $&op_ok"
ac dec 40 1k 1g
let gdb = db(v(vg))
meas ac g0 find gdb at = 1k
let g3 = g0 - 3
meas ac buf_vg_pole_hz when gdb = g3
.endc
.end
