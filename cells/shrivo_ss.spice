.subckt shrivo_ss vin gnd bgood ib ref fb vea ss release start rampgate ramp
* bias: the 1 uA sink from shrivo_bias held by the shared PMOS unit (W=4 L=2, gm/ID 10.8)
XMB ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA copy of the unit into the NMOS bias diode
XMB1 vbn ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS bias diode: 1 uA in W=4 L=2 (0.25 uA/um, gm/ID 15, nfet_L2_tt)
XMNB vbn vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* V-to-I: OTA (NMOS pair, PMOS mirror) and follower MX; r is forced to ref
* OTA tail: half the diode, 0.5 uA
XMOT ot vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: 0.25 uA a side in W=8 L=2 (0.03 uA/um, weak inversion, gm/ID ~19); Vgs ~0.95 V at
* ss_cold leaves the tail ~0.2 V above ground with ref at 1.2 V
XMOA oa ref ot gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOB og r ot gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS mirror load, 0.25 uA in W=1 L=2 (gm/ID ~10): diode on the ref side, output og on the r side
* (r below ref raises og, and with it r)
XMOP1 oa oa vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 og oa vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* compensation: og is the dominant pole, gm(OTA) ~5 uS / 1 pF -> 0.8 MHz; the r node
* (67 kOhm x ~0.2 pF) sits above 10 MHz
XCO og gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* follower: 1 uA at gm/ID ~15 (nfet_L1, W=4 L=1); og = 1.2 V + Vgs(with body) ~2.4 V at ss_cold,
* below vin - 0.2 V at 3.0 V in
XMX rampgate og r gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_ss: 25 x res_high_po w=0.69 l=100 (47.6 kOhm each at tt) = 1.19 MOhm: 1.0 uA at 1.2 V
XR1 r r1 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR2 r1 r2 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR3 r2 r3 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR4 r3 r4 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR5 r4 r5 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR6 r5 r6 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR7 r6 r7 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR8 r7 r8 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR9 r8 r9 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR10 r9 r10 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR11 r10 r11 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR12 r11 r12 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR13 r12 r13 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR14 r13 r14 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR15 r14 r15 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR16 r15 r16 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR17 r16 r17 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR18 r17 r18 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR19 r18 r19 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR20 r19 r20 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR21 r20 r21 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR22 r21 r22 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR23 r22 r23 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR24 r23 r24 gnd sky130_fd_pr__res_high_po w=0.69 l=100
XR25 r24 gnd gnd sky130_fd_pr__res_high_po w=0.69 l=100
* ramp mirror: MPR two units (1 uA, the diode), MPO one unit (0.5 uA into the ramp node), W=6 L=16
* each (0.33 uA/um as pfet_L4, gm/ID ~7): 96 um2 a unit, ~1.2 mV of Vth sigma, so the ramp's
* current is within ~1 % of its drawn ratio (L=4 read ~3 %, the largest share of the start's spread
* at ss_hot); the limiter's tail and dead zone are copies of this unit
XMPR rampgate rampgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPO ramp rampgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ramp capacitor: 7 MIM units of 30 x 25 um, 10.6 pF. ss follows the ramp node through the
* follower's body effect at ~0.77 of its slope, so T = 2 R_ss C_ss / 0.77 = 33 us at tt for ss to
* reach ref; 30 x 26 left the extracted start at ss_hot 3 us slower than the schematic's and a
* released short there at 61 us. R C over the corners (res_high_po w=0.69 l=100, MIM 30 x 30, read
* at each corner): ss_hot 1.33x, ss_cold 1.22x, ff_hot 0.81x, ff_cold 0.74x of tt
XC ramp gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=7 mult=7
* clamp: ss <= fb + ~45 mV
* tail: one unit, 1 uA
XMCT ct ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ss and fb devices: equal, W=8 L=2 (0.06 uA/um at 0.5 uA); ss drains to ground, fb into d
XMCA gnd ss ct ct sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB d fb ct ct sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ref device: four of the same fingers, so with fb = ref the fb side carries 1/5 of the tail
XMCC gnd ref ct ct sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dead zone: 0.7 uA sink on d (0.7 of the NMOS diode's W=4): the fb side's first 0.7 uA goes here.
* At 0.6 the clamp's balance (~45 mV, ~14 mV sigma) sat near 0 on some dies, and with ss
* following fb the clamp then sank the ramp
XMNZ d vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
* the excess into the diode MND, mirrored 1:10 into ss by MNS (twenty fingers, MND two of the
* same); 0.05 uA over the dead zone sinks the whole ramp. Two diode fingers, not one, double d's
* pole (its 22 gates and ~0.1 pF of wire): at 1:20 it lagged the main loop while the clamp holds ss
* in a limit (doc/failures.md A3); at 1:5 the softer clamp let a released short draw 96 mA
XMND d d gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS ramp d gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset while bgood is low (R3) and until the pre-charge is done
* bgood inverter, minimum devices (static level, no speed need)
XIP bgb bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN bgb bgood gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset: brings the ramp node's 10.6 pF from 3.6 V to z within the 5 us EN toggle (~1 mA when on)
XMR ramp hold z gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ss held at fb, not at ground: the amplifier then stays balanced during the pre-charge with VOUT
* pre-biased, where ss at 0 made it drive vea up against the pull-down and on some dies at ss_cold
* held the replica short of its trip
XMR2 ss hold fb gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ss follows the ramp node a Vgs lower
* follower: the ramp capacitor then sits >= ~0.9 V, where the clamp's and the limiter's sinks stay
* saturated even with VOUT shorted; 0.5 uA in W=4 L=1 (gm/ID ~18, nfet_L1)
XMFL vin ramp ss gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB ss vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset level of the ramp node: the ramp's 0.5 uA in four follower widths with the source at gnd,
* the follower's Vgs at 0.125 uA; its bias sink gives that much at ss ~0.3 UT, so ss starts at
* ~8 mV instead of the ~45 mV that a one-width copy left, a step that kicked VOUT at release
XMZD z z gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pre-charge (R10): replica stack
* one pass finger (W=14 L=0.5, source and well at vin) as a diode: 0.5 uA is the pass device at 0.5 mA
XMRP n1 n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* follower copy, gate on vea, n-well at its source: 0.5 uA in W=2 is the follower's 25 uA in W=48
XMRF rs vea n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack switch, an NMOS because rs sits ~0.8 V above ground; closed while start is high, open in
* regulation, where the stack would pass tens of uA with vea at ~1 V. Not opened by the latch: a
* trip that ended as the latch began to flip left it half set (ff_cold), the pull-down half on
XMRS rs start rq gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica current diode and its two copies (W=1 L=1, 0.5-1 uA/um)
XMRD rq rq gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRK k rq gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRT det rq gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre-charge: pull-down, 40 x (1 uA - replica current)
* 1 uA unit into k, switched off at the top (source at vin) once charged
XMIS ia charged vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI k ib ia vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* k diode: what the replica leaves of the 1 uA; the pull-down is 40 of its fingers (40 uA: 1.8 V of
* vea over C_z's 26 pF in ~1.5 us); servo crossing ~1 MHz, the k pole (~0.15 pF) ~8 MHz
XMKD k k gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD pd k gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable switch, on from bgood until charged; L=4 makes it the pull-down's ceiling, 31-60 uA over
* the corners (nfet_L4 at Vgs = vin): the bias overshoots several times at bgood, and 40 x that
* dragged x down through C_z faster than the hold switch could supply it
XMEN vea enable pd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor: 0.5 uA into k after the pre-charge and while start is high
XMIS2 floortop chargedb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIS3 floorsource startb floortop vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 k ib floorsource vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN2 floordrain charged pd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vea's side switched by start: with pd on vea in regulation its forty drains (~50 fF to ground)
* took 1.3 dB off the 2 MHz rejection at ff_cold
XMEN3 vea start floordrain gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre-charge: trip at 0.5 uA of replica current (det falls)
* 0.5 uA: the unit at twice its length
XMDS det ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* det pulled to vin while bgood is low: the bias is off then and det would float
XMDU det bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip inverter
XTP trip det vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN trip det gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pre-charge latch, reset-dominant: charged = NOR(bgb, chargedb), chargedb = NOR(trip, charged)
XL1P1 l1 bgb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1P2 charged chargedb l1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1N1 charged bgb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1N2 charged chargedb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P1 l2 trip vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2P2 chargedb charged l2 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N1 chargedb trip gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2N2 chargedb charged gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable = NOR(bgb, charged)
XE1P1 e1 bgb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1P2 enable charged e1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N1 enable bgb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1N2 enable charged gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold = not charged: the ss reset
XHP hold charged vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN hold charged gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release = not hold, to shrivo_track's hold switch: x is released with ss
XRP release hold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN release hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start flag (R11): start high while ss < ref + ~0.1 V
* tail: one unit, 1 uA
XMFT ft ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair in weak inversion (<= 0.25 uA/um), wells at the tail: ss side four fingers, ref side one
XMFA fa ss ft ft sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB fo ref ft ft sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:2 mirror of the ss side into fo: fo rises once I(ref) > 2 I(ss), ss > ref + nUT ln 8
XMFD fa fa gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFM fo fa gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain stage: fo reaches only ~ref + Vsg, so it switches an NMOS against 0.5 uA, not an inverter
XMFS fs ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN fs fo gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fs pulled to vin while bgood is low (bias off): the NMOS halves stay on, harmless then
XMFU fs bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters; the second drives shrivo_fb's eight NMOS gate lines
XSP1 startb fs vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 startb fs gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 start startb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 start startb sf gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start falls through a ~50 nA sink (1/40 of the NMOS bias diode's W/L): the tree's NMOS gates
* couple into the taps, and a fast fall dips fb by ~30 mV at the end of the start
XSNC sf vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start keeper: once start is below the inverter's ~1.5 V, where the tree's NMOS halves are off,
* hold it at ground. The 50 nA sink alone left it at ~0.7 MOhm, and the gate lines it feeds
* carried 14 % of vin's 2 MHz ripple into the taps
XKP keep start vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN keep start gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: ~20 kOhm on, and weak against XSP2 so that a new start still rises
XKH start keep gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends shrivo_ss
