shrivo_track R_z and C_z at 32 mA
.include cells/shrivo_track.spice
.include cells/shrivo_pass.spice
.param vdd=3.3
vvin vin 0 dc {vdd}
vg vg 0 dc 2.2
* the replica's drain on vout, where the limiter holds it
xp vin vg vout vout shrivo_pass
vout vout 0 1.8
xtr vin vg vea vin shrivo_track
vea vea 0 dc 1.2 ac 1
.control
set num_threads=1
save vin vg vout#branch vea#branch
* vg for 32 mA at the corner
dc vg 1.5 3.0 0.001
let ipass = vout#branch
meas dc vg_32m find v(vg) when ipass = 32m
alter vg dc = $&vg_32m
op
let ipass = vout#branch
let vsg = v(vin) - v(vg)
let op_ok = 1
if abs(ipass - 32m) > 1m
  let op_ok = 0
end
echo "track_vsg_v = $&vsg"
echo "op_ok = $&op_ok"
* Z = 1/(j w C_z) + R_z at 10 kHz
ac lin 1 10k 10k
let z = -1 / vea#branch
let rz = real(z) / 1000
let cz = -1e12 / (2 * pi * 1e4 * imag(z))
echo "track_rz_kohm = $&rz"
echo "track_cz_pf = $&cz"
.endc
.end
