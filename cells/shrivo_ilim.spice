.subckt shrivo_ilim vin gnd bgood ib ref vg vout vea

* bias
* MPB: the 1 uA ib diode, pfet L=2 gm/ID 10 at 0.31 uA/um -> W=3; Vsg ~1.18 V
XMPB ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MPB2: 1:1 copy into the NMOS diode
XMPB2 nb ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MNB: 1 uA, nfet L=2 gm/ID 10 at 0.81 uA/um -> W=1.2; Vgs ~0.96 V
XMNB nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* replica and its drain
* The replica's drain rd is held at the higher of vout and Vsg(MC) ~1.15 V: in a short A1 rails,
* vc rests at 0 V and the replica stays saturated, so it still senses I_load/1000.
* MR: one more finger of the pass device (W=14 L=0.5), own instance for its own mismatch draw
XMR rd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* MBL: 0.5 uA bleed (MPB at twice its length): gm(MC) >= 10 uS at no load, rd pole >= 50 MHz
XMBL rd ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MC: cascode, two W=14 L=0.5 fingers: 2.5 uA/um at 70 uA, Vsg 1.14 V (tt) to 1.29 V (ss cold)
XMC s vc rd rd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* RS: one unit w=0.69 l=10, 5.2 kOhm; the limit scales as 1/R, like the soft-start ramp
XRS s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=10
* MT1: A1 tail, 1 uA copy of MNB
XMT1 t1 nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* M1 (vout) / M2 (rd): 0.5 uA each, nfet L=2 gm/ID 15 at 0.24 uA/um -> W=2
XM1 a1 vout t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 o1 rd t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP1 (diode) / MP2: 0.5 uA, pfet L=2 gm/ID 10 at 0.31 uA/um -> W=1.6
XMP1 a1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP2 o1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* C1: A1's dominant pole, gm(M2) ~7 uS / 0.5 pF -> 2.2 MHz, below the vc and rd poles
XC1 o1 gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MNF: follower o1 -> vc, 0.5 uA, nfet L=1 gm/ID 16 at 0.5 uA/um -> W=1; drops ~1 V so vc
* reaches 0 V while A1's tail stays above 0.2 V
XMNF vin o1 vc gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNS: follower sink, 0.5 uA (MNB at twice its length)
XMNS vc nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98

* thresholds from VREF
* 16 equal segments w=0.35 l=150 (~150 kOhm), 0.5 uA from ref: vt = 5/16 VREF = 0.375 V, the
* clamp's tap rt7 = 9/16 VREF = 0.5625 V (1.5 vt). The threshold sits between two rows that move
* together: the onset at ss_hot (>= 44 mA) and the current into 1 Ohm at ff_cold, which a release
* from a short starts at (<= 100 mA); their ratio is 2.23 against the 2.27 the rows allow. 4/14 put
* the onset at 39.9 mA, 5/15 the release at 105.4 mA.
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

* lag: the limit loop's own pole
* Without it the loop gain (43.8 dB, pole ~4 kHz) flattens at 12-13 dB from the tracking zero
* 1/(2 pi R_z C_z) ~150 kHz to ~2 MHz, where vea is R_z and the gain is G_lim R_z gm(pass), and
* it crossed at 8.6 MHz among the vg and g6 poles. R_f C_f puts a pole p_f below that zero: the
* gain falls at -20 dB/decade to f_c ~ 4.5 p_f ~ 0.4 MHz, where the phase is
* -90 - atan(f_c/p_f) + atan(f_c/z) - ~15 (poles from 2 MHz) ~ -112 deg. The DC gain, and with it
* the knee of the limit, is unchanged. The sense node follows the load and never rails, so the
* lag slews nothing, but it still delays a step by ~0.3 R_f C_f (0.5 us): the clamp covers shorts.
* R_f: 10 units w=0.69 l=100 (47.6 kOhm each at tt) = 476 kOhm; no DC current (A2's gate)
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
* C_f: 2 x MIM 30x30 um (1.82 pF each at tt) = 3.64 pF, bottom plate on gnd: p_f = 92 kHz
XCF filtered gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* A2: filtered sense against vt
* MPT2: tail 2 uA, two fingers of MPB; sets the 15 uA full scale (10 x (2 - 0.5) uA), above the
* amplifier's 12 uA sink. A single W=6 device read 1.45 uA for 1.7 (narrow-width Vth shift)
XMPT2 t2 ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MPA (filtered) / MPV (vt): 1 uA each at balance, pfet L=1 gm/ID 15 at 0.26 uA/um -> W=4; n-well on t2
XMPA da filtered t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPV db vt t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN4D: diode on the sense side, gives the pair equal Vsd
XMN4D da da gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN4 (diode) / MN5: 1:1 of the vt side, up to 2 uA, nfet L=2 gm/ID 10 at 0.8 uA/um
XMN4 db db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNZ: dead zone, 0.5 uA (MNB at twice its length): the vt side's first quarter of the tail goes
* here, not to vea. Without it the weak-inversion tail leaked 2-4 uA into vea at 30-40 mA at
* 125 C, which the amplifier sank only with a 16-29 mV input error.
XMNZ db nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN5 g6 db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast clamp for hard shorts
* Unfiltered s against rt7 (1.6 vt). While limiting s sits near vt, 0.24 V below rt7, and the
* clamp's dead zone takes its leakage, so it adds no unfiltered path to the loop; in a short s
* runs far past the lagging node and the clamp pulls g6 at once. Without it a 1 Ohm short at
* ff_cold drew 280 mA for 0.7 us while C_f charged.
* MPTC: tail 2 uA, two fingers of MPB: 17.5 uA over the dead zone, more than the amplifier's
* 12 uA sink (with 1 uA the short's peak was 221 mA)
XMPTC clamp_tail ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MQS (s) / MQT (rt7): A2's devices, 1 uA each at balance
XMQS gnd s clamp_tail clamp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQT clamp_drain rt7 clamp_tail clamp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNZC: dead zone, 0.25 uA (MNB at four times its length). At 125 C the rt7 side still carried
* 24 nA (2 %) with s at vt, which through MP7 made 40 % of the limiter's output there.
XMNZC clamp_drain nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* MNCD (diode) / MNCO: 1:1 into g6, up to 1.75 uA
XMNCD clamp_drain clamp_drain gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCO g6 clamp_drain gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirror into vea
* MP6 (diode) / MP7: 1:10, pfet L=1 gm/ID 10 at 0.87 uA/um -> W=2; MP7 is ten fingers of MP6.
* A single W=30 device read 60 mV more Vth than the W=2 diode and gave 7.7x, which let 820 mA
* into 1 Ohm at ff_cold. MP7 stays saturated for vea up to vin - 0.3 V.
XMP6 g6 g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 vea g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPSW: bgood low pulls g6 to vin, MP7 off; sinks MN5's and MNCO's <= 4 uA
XMPSW g6 bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrivo_ilim
