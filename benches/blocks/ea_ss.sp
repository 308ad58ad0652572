shrivo_ea balance with ss the lower input
.include cells/shrivo_ea.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
* ss mid-ramp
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
* start offset: ss - fb where vea crosses its 1.1 V level during the ramp
meas dc fbbal find v(fb) when v(vea) = 1.1
let ea_ss_offset_mv = (0.5 - fbbal) * 1000
echo "ea_ss_offset_mv = $&ea_ss_offset_mv"
.endc
.end
