.subckt shrivo_ilim vin gnd bgood ib ref vout rd vea ramp start rampgate

* bias
* ib diode, the limiter's pmos unit: 1 uA in W=4 L=4 (gm/ID ~12, pfet_L4), 16 um2 for its copies' match
XMPB ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA copy into the nmos diode
XMPB2 nb ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos diode, two of the nmos unit W=2 L=4 (0.5 uA each, gm/ID ~18, nfet_L4)
XMNB nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica's drain hold
* the replica finger sits in the pass array (shrivo_pass); rd is its drain
* bleed: 0.5 uA (the unit at twice its length) keeps the drain defined at no load
XMBL rd ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos drain hold into s: A1 sets its gate so that rd = vout, and below vout ~1.1 V it is fully on
* and rd rests at s; 1-10 uA/um at 10-100 uA, vc = s + Vgs 0.9-1.9 V, inside A1's range
XMNC rd vc s gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sense resistor: seven units in parallel, 6.80 kOhm (tt); the limit scales as 1/R like the ramp
XRS1 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRS2 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRS3 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRS4 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRS5 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRS6 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRS7 s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
* A1: holds rd at vout for vout above ~1.1 V
* tail: 1 uA, two nmos units
XMT1 t1 nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, rd on the diode side so that vc rises with rd: 0.5 uA a side, gm/ID 15 (nfet_L2)
XM1 a1 rd t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 vc vout t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror: 0.5 uA at gm/ID 10 (pfet_L2)
XMP1 a1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP2 vc a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* pull-up: 0.1 uA (W/L a tenth of the unit's). Below vout ~1.1 V the pair's tail starves, and this
* turns XMNC fully on, so rd rests at s instead of floating
XMPU vc ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A1 compensation: Miller from vc to rd, gm(M2) ~8 uS into 1 pF, 1.3 MHz; two units in series
* move the right-half-plane zero to the left (1/gm of XMNC is below 95 kOhm from 1 uA up)
XCC vc cc sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRZ1 cc rz1 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XRZ2 rz1 rd gnd sky130_fd_pr__res_high_po w=0.69 l=100

* threshold with foldback
* units of w=0.35 l=150 (150 kOhm, tt): 10 from ref, 6 to gnd, 45 from vout, so
* vt = (ref / 10 + vout / 45) / (1/10 + 1/6 + 1/45): 0.554 V at vout 1.8 V, 0.415 V at vout 0, a
* foldback to 0.75. 0.65 of 8, 4 and 22 units left a released short at ss_hot on the foldback line,
* where the sink's knee slowed its ramp past 60 us; 0.43 uA from ref, 0.18 uA from vout
* clamp: a follower from vin, one nmos unit, holds rb1 above ~0 V, so vt stays at its short-circuit
* value. Without it an ideal current load that pulls vout below ground folds vt to 0 and the
* regulator held off is a dc solution (VOUT -10.8 V from .op at tt with 1 mA); a diode to ground
* (-0.7 V) still let vt fall below a 40 mA load's limit, and .op at ss_hot fell back on a transient
XMCL vin nb rb1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRA1 ref ra1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA2 ra1 ra2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA3 ra2 ra3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA4 ra3 vclamp gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA5 vclamp ra5 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA6 ra5 ra6 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA7 ra6 ra7 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA8 ra7 ra8 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA9 ra8 ra9 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRA10 ra9 vt gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRC1 vt rc1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRC2 rc1 rc2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRC3 rc2 rc3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRC4 rc3 rc4 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRC5 rc4 rc5 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRC6 rc5 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB1 vout rb1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB2 rb1 rb2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB3 rb2 rb3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB4 rb3 rb4 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB5 rb4 rb5 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB6 rb5 rb6 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB7 rb6 rb7 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB8 rb7 rb8 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB9 rb8 rb9 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB10 rb9 rb10 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB11 rb10 rb11 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB12 rb11 rb12 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB13 rb12 rb13 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB14 rb13 rb14 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB15 rb14 rb15 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB16 rb15 rb16 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB17 rb16 rb17 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB18 rb17 rb18 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB19 rb18 rb19 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB20 rb19 rb20 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB21 rb20 rb21 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB22 rb21 rb22 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB23 rb22 rb23 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB24 rb23 rb24 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB25 rb24 rb25 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB26 rb25 rb26 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB27 rb26 rb27 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB28 rb27 rb28 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB29 rb28 rb29 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB30 rb29 rb30 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB31 rb30 rb31 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB32 rb31 rb32 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB33 rb32 rb33 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB34 rb33 rb34 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB35 rb34 rb35 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB36 rb35 rb36 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB37 rb36 rb37 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB38 rb37 rb38 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB39 rb38 rb39 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB40 rb39 rb40 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB41 rb40 rb41 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB42 rb41 rb42 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB43 rb42 rb43 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB44 rb43 rb44 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB45 rb44 vt gnd sky130_fd_pr__res_high_po w=0.35 l=150

* A2, sense against the threshold, a sink on the ramp node
* tail: six of the soft-start ramp's units, 3.0 uA; with the dead zone's one unit and the sink's
* 2:1 mirror, the pair is balanced (1.5 uA a side) exactly where the sink equals the ramp's 0.5 uA,
* at every corner, since every one of these currents is a ramp unit
XMPT2 t2 rampgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: 0.75 uA a finger in W=4 L=8, gm/ID ~7 (0.37 uA/um as pfet_L4): the sink's gain at the limit
* is ~2.5 uS, so the limit loop's gain above the output pole (the capacitor's current in the
* sense) stays near 0 dB and it crosses below the main loop; 64 um2 a side, ~1.5 mV of Vgs sigma
* each; n-well on t2
XMPA da s t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPV db vta t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense-side diode, three fingers at the vt side's density, for equal Vsd across the pair
XMN4D da da gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dead zone: one ramp unit (0.5 uA) through an nmos mirror; the vt side's first 0.5 uA goes here
XMZP nz rampgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMZD nz nz gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNZ db nz gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink mirror 2:1, 0.5 uA a finger at gm/ID ~9 (nfet_L4 at 0.25 uA/um), 32 um2 a finger for a
* ratio within ~2 %; the ramp node sits >= ~0.8 V, so the sink stays saturated
XMN4 db db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 ramp db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first start: threshold four ref units higher
* from bgood's rise until start first falls, A2 reads ra6 instead of vt: 1.47 vt at VOUT 1.8 V and
* 1.42 vt(1.8 V) at VOUT 1.2 V. The sink's knee is ~0.2 V of A2's input wide, since its gain is held
* down for the limit loop's margin: with two units it took ~0.1 uA of the ramp's 0.5 in a start
* into 45 Ohm at ss_hot. A short in regulation and its release keep vt
XMSV vta firstb vt gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR vta first ra6 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first latch: set while bgood is low, cleared once start is low
XFBP bgoodb bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFBN bgoodb bgood gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFSP startb start vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFSN startb start gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first = NOR(startb, firstb), firstb = NOR(bgoodb, first)
XL1P1 l1 startb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1P2 first firstb l1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1N1 first startb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1N2 first firstb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P1 l2 bgoodb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2P2 firstb first l2 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N1 firstb bgoodb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2N2 firstb first gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast clamp
* tail: 2 uA, two units; 17.5 uA over the dead zone against the amplifier's 12 uA
XMPTC clamp_tail ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, s against vclamp (1.70 vt at vout 1.8 V, 2.1 vt in a short): 1 uA a side at balance
XMQS gnd s clamp_tail clamp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQT clamp_drain vclamp clamp_tail clamp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dead zone: 0.25 uA (the nmos unit at twice its length) takes the vclamp side's leakage at 125 C
XMNZC clamp_drain nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror 1:1 into g6, up to 1.75 uA; the fast clamp alone drives the output mirror
XMNCD clamp_drain clamp_drain gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCO g6 clamp_drain gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirror
* 1:10 at gm/ID 10 (0.87 uA/um, pfet_L1); draw MP7 as ten fingers of MP6, since one W=30 device
* read 60 mV more Vth and gave 7.7x. MP7 stays saturated for vea up to vin - 0.3 V
XMP6 g6 g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 vea g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* safe state: g6 to vin, MP7 off; sinks MNCO's <= 1.75 uA
XMPSW g6 bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrivo_ilim
