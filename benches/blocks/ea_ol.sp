shrivo_ea open loop
.include cells/shrivo_ea.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
* ss parked at vin
VSS ss vin 0
VFB fb 0 dc 1.2 ac 1
XEA vin 0 bgood ib ref ss fb vea shrivo_ea
* follower gate; nothing resistive, since C_z blocks DC
CL vea 0 0.5p
* gm copy: output held at 1.2 V, its AC current is gm
XEA2 vin 0 bgood ib2 ref ss fb vea2 shrivo_ea
IB2 ib2 0 1u
VO2 vea2 0 1.2
.control
set num_threads=1
* operating-point check
op
let itot = -vin#branch / 2
let vt = v(xea.t)
echo "op: supply (one copy) $&itot A, tail node $&vt V, vea $&v(vea)"
if (itot < 20e-6) | (itot > 40e-6)
  echo "ERROR: supply current out of band: $&itot"
  quit 1
end
* swing and balance point
dc vfb 1.0 1.4 0.0001
meas dc fbbal find v(fb) when v(vea) = 1.2
meas dc vea_lo find v(vea) at = 1.1
meas dc vea_hi find v(vea) at = 1.3
let os_mv = (fbbal - 1.2) * 1000
echo "ea_offset_sys_mv = $&os_mv"
echo "ea_vea_min_v = $&vea_lo"
echo "ea_vea_max_v = $&vea_hi"
* balance point: gain, gm and noise
alter vfb dc = $&fbbal
op
let iq = -vin#branch / 2
echo "ea_iq_ua = $&iq"
ac dec 20 1 1g
let adb = db(v(vea))
meas ac ea_gain_db find adb at = 1
meas ac ea_ugf_hz when adb = 0
let gmv = mag(vo2#branch)
meas ac ea_gm_s find gmv at = 1k
let ro_mohm = 10^(ea_gain_db/20) / ea_gm_s / 1e6
echo "ea_ro_mohm = $&ro_mohm"
noise v(vea) vfb dec 10 10 1meg
setplot
setplot previous
display
let n10k = inoise_spectrum[30] * 1e9
let n100 = inoise_spectrum[10] * 1e9
let f10k = frequency[30]
echo "noise read at $&f10k Hz"
echo "ea_in_noise_10k_nv = $&n10k"
echo "ea_in_noise_100_nv = $&n100"
.endc
.end
