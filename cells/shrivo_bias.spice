.subckt shrivo_bias vin gnd en bgood ib_ea ib_buf ib_lim ib_ss
* en inverter
* minimum devices, PMOS twice the NMOS width; drives only MNOFF
XMIN enb en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP enb en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos mirror
* 1 uA at gm/ID 10 (0.168 uA/um, pfet_L4_tt), Vsg ~1.2 V; L=4 for gm/gds ~430
XMP1 pg pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 ng pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nmos pair
* 1 uA at gm/ID 15 (0.12 uA/um, nfet_L4_tt), Vgs ~0.86 V; every output copies this device
XMN1 ng ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K=4 drawn as one W=32 device, so its mismatch area is four times MN1's
XMN2 pg ng ns gnd sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* beta resistor
* 12 units (~4.9 kOhm each) = 59 kOhm, ~60 mV at 1.0 uA; ten units read 1.19 uA at tt, so the
* count was raised in proportion
XR1 ns n1 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR2 n1 n2 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR3 n2 n3 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR4 n3 n4 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR5 n4 n5 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR6 n5 n6 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR7 n6 n7 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR8 n7 n8 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR9 n8 n9 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR10 n9 n10 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR11 n10 n11 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR12 n11 gnd gnd sky130_fd_pr__res_high_po w=0.69 l=10
* off switches
* minimum devices: pg to vin and ng to gnd while en is low, no current once off
XMPOFF pg en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOFF ng enb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up
* sense: a copy of MN1 against the ~0.3 uA pull-up, trips at ~25 % of nominal
XMS2 s ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-up: four W=0.42 L=20 in series, gates at gnd, ~0.3 uA at 3.3 V; nothing while s is at vin
XMU1 u1 gnd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 u2 gnd u1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 u3 gnd u2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 s gnd u3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick: pulls pg down while s is high; L=4 bounds it to tens of uA
XMS3 pg s x3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* open the kick path while en is low, so that the kick never fights MPOFF
XMS4 x3 en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bgood inverter
* minimum devices, PMOS twice the NMOS width; s swings rail to rail
XMBN bgood s gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP bgood s vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output sinks
* each a copy of MN1 with its own mismatch draw, 1 uA at tt
XMOEA ib_ea ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOBUF ib_buf ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOLIM ib_lim ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOSS ib_ss ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends shrivo_bias
