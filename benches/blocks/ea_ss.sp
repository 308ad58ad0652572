ea_ss: shrivo_ea alone during the start: its balance point with ss (not ref) the lower input
* ref 1.2 V, ss held at 0.5 V (mid-ramp); fb swept; the amplifier's start offset is ss - fb where
* vea crosses 1.1 V (its level while the ramp charges the 1 uF).
.include cells/shrivo_ea.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
VSS ss 0 0.5
VFB fb 0 dc 0.5
XEA vin 0 bgood ib ref ss fb vea shrivo_ea
CL vea 0 0.5p
.control
set num_threads=1
op
let itot = -vin#branch
echo "op: supply $&itot A, tail node $&v(xea.t) V"
if (itot < 20e-6) | (itot > 40e-6)
  echo "ERROR: supply current out of band: $&itot"
  quit 1
end
dc vfb 0.35 0.55 0.0002
meas dc fbbal find v(fb) when v(vea) = 1.1
let ea_ss_offset_mv = (0.5 - fbbal) * 1000
echo "ea_ss_offset_mv = $&ea_ss_offset_mv"
.endc
.end
