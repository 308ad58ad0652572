shrivo_track R_z and C_z against the pass current
.include cells/shrivo_track.spice
.include cells/shrivo_pass.spice
VIN vin 0 dc {vdd}
VG vg 0 dc 2.2
* the replica's drain on vout, where the limiter holds it
XP vin vg vout vout shrivo_pass
VOUT vout 0 1.8
XTR vin vg vea vin shrivo_track
VEA vea 0 dc 1.2 ac 1
.control
set num_threads=1
foreach v 2.60 2.53 2.42 2.33 2.28 2.20 2.16
  alter vg dc = $v
  op
  let ipass = vout#branch
  * Z = 1/(j w C_z) + R_z at 10 kHz
  ac lin 1 10k 10k
  let z = -1 / vea#branch
  let rz = real(z)
  let cz = -1 / (2 * pi * 1e4 * imag(z))
  echo "track vg=$v : ipass_a = $&ipass rz_ohm = $&rz cz_f = $&cz"
  destroy
end
.endc
.end
