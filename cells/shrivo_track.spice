.subckt shrivo_track vin vg vea release
* M_z
* four series units of the pass device's length, so their threshold is the pass device's; one unit
* reads 15 kOhm at Vsg 1.12 V (32 mA, tt, benches/blocks/track_rz.sp): R_z ~60 kOhm at 32 mA
XMZ1 x vg z1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ2 z1 vg z2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ3 z2 vg z3 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ4 z3 vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_p
* 21 segments w=0.69 l=100 (47.6 kOhm each, tt) = 1.0 MOhm, bounding R_z at light load (R5): the
* vea pole at 0.1 mA is R_p C(vea), ~100 kHz, 3x the ~25 kHz crossing there
XRP1 vin rp1 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP2 rp1 rp2 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP3 rp2 rp3 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP4 rp3 rp4 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP5 rp4 rp5 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP6 rp5 rp6 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP7 rp6 rp7 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP8 rp7 rp8 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP9 rp8 rp9 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP10 rp9 rp10 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP11 rp10 rp11 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP12 rp11 rp12 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP13 rp12 rp13 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP14 rp13 rp14 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP15 rp14 rp15 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP16 rp15 rp16 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP17 rp16 rp17 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP18 rp17 rp18 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP19 rp18 rp19 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP20 rp19 rp20 vin sky130_fd_pr__res_high_po w=0.69 l=100
XRP21 rp20 x vin sky130_fd_pr__res_high_po w=0.69 l=100
* start hold: release low holds x at vin while vea is brought down, so C_z starts at its
* working voltage; W=2 L=0.5 carries C_z's ~30 uA of charging current with millivolts across it
XMH x release vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C_z: 14 x 30x30 um MIM = 25.5 pF, the dominant pole with the amplifier's output resistance;
* top plate on vea, bottom plate on x over a met2 shield at vin (R8), whose ~1.3 pF to vin the
* extraction carries
XCZ vea x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14
* C_vea: 0.3 pF from vea to vin ties vea to vin at 2 MHz, so vg carries the ripple (R7)
XCVEA vea vin sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends shrivo_track
