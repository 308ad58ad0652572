.subckt shrivo_ilim vin gnd bgood ib ref vg vout vea

* bias
* ib diode: 1 uA at gm/ID 10 (0.31 uA/um, pfet_L2), Vsg ~1.18 V
XMPB ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:1 copy into the NMOS diode
XMPB2 nb ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* nmos diode: 1 uA at gm/ID 10 (0.81 uA/um, nfet_L2), Vgs ~0.96 V
XMNB nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* replica and its drain
* replica: one more pass finger, its own instance for its own mismatch draw
XMR rd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* bleed: 0.5 uA (MPB at twice its length) keeps gm(MC) >= 10 uS at no load, rd pole >= 50 MHz
XMBL rd ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode: two pass fingers, 2.5 uA/um at 70 uA, Vsg 1.14 V (tt) to 1.29 V (ss_cold)
XMC s vc rd rd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* sense resistor: one unit, 5.2 kOhm; the limit scales as 1/R, like the soft-start ramp
XRS s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=10
* A1 tail: 1 uA copy of MNB
XMT1 t1 nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* A1 pair, vout against rd: 0.5 uA a side at gm/ID 15 (0.24 uA/um, nfet_L2)
XM1 a1 vout t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 o1 rd t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A1 mirror: 0.5 uA at gm/ID 10 (0.31 uA/um, pfet_L2)
XMP1 a1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP2 o1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* A1 compensation: gm(M2) ~7 uS into 0.5 pF, 2.2 MHz, below the vc and rd poles
XC1 o1 gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* follower o1 to vc: 0.5 uA at gm/ID 16 (0.5 uA/um, nfet_L1); its ~1 V drop lets vc reach 0 V
* while A1's tail stays above 0.2 V
XMNF vin o1 vc gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower sink: 0.5 uA (MNB at twice its length)
XMNS vc nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98

* thresholds from VREF
* 16 equal segments (~150 kOhm each), 0.5 uA: vt at 5/16 VREF, the clamp's rt7 at 9/16 VREF
XRT1 ref rt1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT2 rt1 rt2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT3 rt2 rt3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT4 rt3 rt4 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT5 rt4 rt5 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT6 rt5 rt6 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT7 rt6 rt7 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT8 rt7 rt8 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT9 rt8 rt9 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT10 rt9 rt10 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT11 rt10 vt gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB1 vt rb1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB2 rb1 rb2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB3 rb2 rb3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB4 rb3 rb4 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB5 rb4 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=150

* limit loop lag
* R_f: 10 units w=0.69 l=100 (47.6 kOhm each, tt) = 476 kOhm; no DC current (A2's gate)
XRF1 s f1 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF2 f1 f2 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF3 f2 f3 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF4 f3 f4 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF5 f4 f5 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF6 f5 f6 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF7 f6 f7 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF8 f7 f8 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF9 f8 f9 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRF10 f9 filtered gnd sky130_fd_pr__res_high_po w=0.69 l=100
* C_f: 2 MIM 30 x 30 um (1.82 pF each, tt) = 3.64 pF, bottom plate on gnd: p_f 92 kHz
XCF filtered gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* A2, filtered sense against vt
* tail: 2 uA, 15 uA full scale through the 1:10 output, above the amplifier's 12 uA sink; draw
* it as two fingers of MPB, since a single W=6 device read 1.45 uA for 1.7 (narrow-width Vth)
XMPT2 t2 ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pair: 1 uA a side at balance, gm/ID 15 (0.26 uA/um, pfet_L1); n-well on t2
XMPA da filtered t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPV db vt t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense-side diode, for equal Vsd across the pair
XMN4D da da gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vt-side mirror 1:1, up to 2 uA at gm/ID 10 (0.8 uA/um, nfet_L2)
XMN4 db db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dead zone: 0.5 uA (MNB at twice its length) takes the vt side's first quarter of the tail, so
* the weak-inversion leakage at 125 C does not reach vea
XMNZ db nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN5 g6 db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast clamp
* tail: 2 uA in two fingers of MPB, 17.5 uA over the dead zone against the amplifier's 12 uA
XMPTC clamp_tail ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pair, s against rt7: A2's devices, 1 uA a side at balance
XMQS gnd s clamp_tail clamp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQT clamp_drain rt7 clamp_tail clamp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dead zone: 0.25 uA (MNB at four times its length) takes the rt7 side's leakage at 125 C
XMNZC clamp_drain nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* mirror 1:1 into g6, up to 1.75 uA
XMNCD clamp_drain clamp_drain gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCO g6 clamp_drain gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirror
* 1:10 at gm/ID 10 (0.87 uA/um, pfet_L1); draw MP7 as ten fingers of MP6, since one W=30 device
* read 60 mV more Vth and gave 7.7x. MP7 stays saturated for vea up to vin - 0.3 V
XMP6 g6 g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 vea g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* safe state: g6 to vin, MP7 off; sinks MN5's and MNCO's <= 4 uA
XMPSW g6 bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrivo_ilim
