* shrivo_track: pole-zero tracking branch of the Shrivo loop (R5, R7, R8; issue 4 case 1).
* Ports: vin vg vea release
* Order: VIN - (M_z || R_p) - node x - C_z - vea (R8). C_z's bottom plate (c1) is on x, over a
*   metal shield tied to VIN; its plate parasitic (x to vin) comes from the extracted layout.
* R_z = M_z || R_p sets the zero 1/(2 pi R_z C_z) and, with C(vea), the vea pole at every load:
*   M_z : 4 units W=4 L=0.5 in series (the pass device's length, so its threshold is the pass
*         device's; source vin, gate vg, Vds = 0): probed at tt (benches/blocks/track_rz.sp),
*         one unit is 15 kOhm at Vsg 1.12 V (32 mA), so 4 units give R_z ~60 kOhm at 32 mA.
*   R_p : 21 x res_high_po w=0.69 l=100 (47.6 kOhm each at tt) = 1.0 MOhm: bounds R_z at light
*         load (R5); the low end of 1-1.5 MOhm because the vea pole at 0.1 mA is R_p C(vea)
*         (~1.6 pF -> ~100 kHz) and must stay >= 3x the ~25 kHz UGF there.
*   C_z : 14 x MIM 30x30 um (1.82 pF each at tt) = 25.5 pF, the dominant pole with R_o.
*   C_vea: defined capacitance vea-vin (R7), 0.3 pF MIM (12 x 12 um), counted in the vea pole;
*         it ties vea to vin at 2 MHz, so vg carries the ripple (k) and Vsg(pass) does not.
* No DC current (C_z blocks it).
.subckt shrivo_track vin vg vea release
* M_z: 4 series units of W=4 L=0.5 (15 kOhm each at Vsg 1.12 V tt), n-well at vin
XMZ1 x vg z1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ2 z1 vg z2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ3 z2 vg z3 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZ4 z3 vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_p: 21 segments w=0.69 l=100 (47.6 kOhm each, tt) = 1.0 MOhm, body on the vin shield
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
* C_z: 14 x 30x30 um MIM = 25.5 pF; c0 (top) on vea, c1 (bottom plate) on x
XCZ vea x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
* C_vea: defined vea-to-vin capacitance for 2 MHz rejection (R7), 0.3 pF, in the vea pole budget
XCVEA vea vin sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends shrivo_track
