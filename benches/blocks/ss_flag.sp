shrivo_ss start flag and pre-charge trip
.include cells/shrivo_ss.spice
VIN vin 0 dc {vdd}
VBG bgood 0 dc {vdd}
IB ib 0 1u
VREF ref 0 1.2
VFB fb 0 dc 0.5
VSS ss 0 dc 0
* vea below vin
VDROP vin vea dc 0
XSS vin 0 bgood ib ref fb vea ss release start shrivo_ss
.control
set num_threads=1
* start flag
dc vss 1.0 1.6 0.001
let half = 0.5*v(vin)
meas dc ss_trip find v(ss) when v(start)=half fall=1
let flag_offset_mv = 1000*(ss_trip - 1.2)
echo "flag_offset_mv = $&flag_offset_mv"
* pre-charge trip, with start high
alter vss dc=0
dc vdrop 0 2.7 0.001
let half = 0.5*v(vin)
let dropv = v(vin) - v(vea)
meas dc drop_trip find dropv when v(xss.det)=half fall=1
let precharge_drop_v = drop_trip
let precharge_vea_v = v(vin)[0] - drop_trip
echo "precharge_vea_v = $&precharge_vea_v"
echo "precharge_drop_v = $&precharge_drop_v"
.endc
.end
