* shrivo_ilim: current limiter of the Shrivo regulator (fixes review finding R4).
* Ports: vin gnd bgood ib ref vg vout vea
*   vin   supply 3.0-3.6 V          gnd  ground
*   bgood VIN-domain logic: low (0 V) holds the limiter off (no current into vea)
*   ib    1.0 uA sink from shrivo_bias; this cell holds the diode PMOS at ib and mirrors from it
*   ref   1.2 V reference; a 2.1 MOhm divider takes 0.57 uA from it (the threshold)
*   vg    gate of the pass device (the replica's gate)    vout  regulator output
*   vea   error-amplifier output: the limiter sources up to ~15 uA into it
* Function: a replica finger of the pass device (W=14 L=0.5, gate vg, source vin, own instance)
*   carries I_load/1000. Its drain rd is held at the higher of vout and ~1.1 V: amplifier A1 (NMOS pair
*   rd against vout, NMOS follower) drives the gate vc of the cascode MC; when vout falls below
*   Vsg(MC) (a short) A1 rails, vc goes to 0 V and rd rests at Vsg(MC) ~1.15 V, so the replica stays
*   in saturation and still senses. MC delivers the replica current into one res_high_po unit RS
*   (5.2 kOhm): V(s) = 0.37 V at 70 uA. A2 (PMOS pair) compares V(s) with vt = 4/14 of VREF
*   (0.343 V); the vt-side current is mirrored 1:1 and 1:10 into vea. Fully steered it sources ~15 uA (10 x (2 - 0.5) uA),
*   more than the 12 uA the amplifier can sink, so vea rises, the follower raises vg and the pass
*   current falls. Limit ~ vt/RS: it scales as 1/R of res_high_po, like the soft-start ramp.
* Budget (tt, no load): ib diode 1 + A1 tail 1 + follower 0.5 + replica-drain bleed 0.5 + A2 tail 2
*   + NMOS bias branch 1 = 6 uA from vin (8 uA budget), plus 0.57 uA from ref.
* Limit loop: the first cut's hand analysis (i(vea) = 15 dI_r/dV RS/1000 I_pass, ~25 pF at vea with
*   the amplifier railed, UGF ~1.7 MHz, PM ~70 deg) does not hold. Measured (benches/limitloop.sp,
*   1:10 mirror): DC loop gain 41-44 dB, UGF 8.6-8.9 MHz, PM 28-33 deg at tt and ff_hot. The
*   soft-start clamp keeps the amplifier out of its rail while limiting, so the main loop sets vea's
*   impedance (the dominant pole sits near 50 kHz, not at a railed 30 MOhm), and the MP6 gate
*   (1.5 uA diode against ten fingers) and vg (~7 MHz) sit near the crossing. The knee of the limit
*   (load current over which i(vea) rises to the amplifier's 12 uA) times the loop's UGF is fixed by
*   12 uA x gm(pass) / C(vea): a 2 MHz crossing needs a ~40 mA knee. Open: doc/failures.md.
*   The limit sits where i(vea) equals the amplifier's sink (12 uA): 0.8 uA over the dead zone on
*   the vt side, 1.3 of A2's 2 uA.
* Junctions: every finger has its own strips: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt shrivo_ilim vin gnd bgood ib ref vg vout vea

* ---- bias: diode PMOS at ib and its mirrors (pfet L=2 tt: gm/ID 10 at 0.31 uA/um) ----
* MPB: 1 uA diode, gm/ID 10 at L=2 (0.31 uA/um) -> W=3; Vsg ~1.18 V
XMPB ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MPB2: 1:1 copy of MPB (1 uA) into the NMOS bias diode MNB
XMPB2 nb ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MNB: 1 uA NMOS diode, nfet L=2 tt gm/ID 10 at 0.81 uA/um -> W=1.2; Vgs ~0.96 V
XMNB nb nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ---- replica and its drain regulation (A1 + cascode MC) ----
* MR: the replica, one more finger of the pass device (W=14 L=0.5), own instance, own mismatch draw
XMR rd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* MBL: 0.5 uA bleed into rd (MPB's width at twice its length, ~half its current): keeps gm(MC) >= 10 uS at no load so the rd pole
* (>= 50 MHz) stays above A1's 2 MHz crossing; adds 0.5 uA (0.7%) to the sensed 70 uA
XMBL rd ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MC: cascode, n-well at its source rd; two W=14 L=0.5 fingers: 70 uA is 2.5 uA/um, gm/ID ~8.7,
* Vsg ~1.14 V (tt), 1.29 V (ss cold) -> the floor of rd when vc sits at 0 V (the short)
XMC s vc rd rd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* RS: sense resistor, one shared unit (w=0.69 l=10, 5.2 kOhm): 0.37 V at 70.5 uA
XRS s gnd gnd sky130_fd_pr__res_high_po w=0.69 l=10
* A1 tail: 1 uA copy of MNB
XMT1 t1 nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* M1 (vout) / M2 (rd): A1 pair, 0.5 uA each, nfet L=2 gm/ID 15 at 0.24 uA/um -> W=2; separate instances
XM1 a1 vout t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 o1 rd t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP1 (diode) / MP2: A1 load mirror, 0.5 uA, pfet L=2 gm/ID 10 at 0.31 uA/um -> W=1.6
XMP1 a1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP2 o1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* C1: A1's dominant pole, gm(M2) ~7 uS / 0.5 pF -> 2.2 MHz crossing, below the vc and rd poles
XC1 o1 gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MNF: follower o1 -> vc, 0.5 uA, nfet L=1 gm/ID 16 at 0.5 uA/um -> W=1; shifts A1's output down
* by ~1 V so vc reaches 0 V (rd = Vsg(MC) floor) while A1's tail stays above 0.2 V
XMNF vin o1 vc gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNS: follower sink, 0.5 uA: MNB's width at twice its length
XMNS vc nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ---- threshold: vt = 4/14 of VREF from 14 equal poly segments (w=0.35 l=150, ~150 kOhm) ----
* RT1..RT10 (top) and RB1..RB4 (bottom): ratio 4/14 -> vt = 0.343 V; 0.57 uA from ref
XRT1 ref rt1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT2 rt1 rt2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT3 rt2 rt3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT4 rt3 rt4 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT5 rt4 rt5 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT6 rt5 rt6 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT7 rt6 rt7 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT8 rt7 rt8 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT9 rt8 rt9 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRT10 rt9 vt gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB1 vt rb1 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB2 rb1 rb2 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB3 rb2 rb3 gnd sky130_fd_pr__res_high_po w=0.35 l=150
XRB4 rb3 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=150

* ---- A2: comparator s against vt, output current into vea ----
* MPT2: A2 tail 2 uA, two fingers of MPB (W=3 L=2, m=2); sets the 15 uA full-scale output (x10, less
* the dead zone). Equal fingers: a W=6 device read 1.45 uA for 1.7 (narrow-width Vth shift)
XMPT2 t2 ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MPA (s) / MPV (vt): A2 pair, 1 uA each at balance, pfet L=1 gm/ID 15 at 0.26 uA/um -> W=4;
* moderate inversion keeps the loop's G_lim ~5e-4 (UGF ~1.7 MHz); n-well at the tail t2
XMPA da s t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPV db vt t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN4D: diode on the s side, matches the vt side's drain voltage (equal Vsd on the pair)
XMN4D da da gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN4 (diode) / MN5: 1:1 mirror of the vt-side current, up to 2 uA, nfet L=2 gm/ID 10 at 0.8 uA/um
XMN4 db db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNZ: dead zone, a 0.5 uA sink on db (MNB at twice its length, as MNS): the vt side's first 0.5 uA (a quarter of
* A2's tail) goes here and not into MN4, so below the limit nothing reaches vea. Without it A2's
* weak-inversion tail leaked 2-4 uA into vea at 30-40 mA at ss_hot (first sign-off run), which the
* amplifier could sink only with a 16-29 mV input error (0.14 mS): VOUT fell 2% at 32.5 mA.
XMNZ db nb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN5 g6 db gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP6 (diode) / MP7: 1:10 output mirror, 1.5 uA -> 15 uA full scale into vea, 1.25x the amplifier's
* 12 uA sink; pfet L=1 gm/ID 10 at 0.87 uA/um -> W=2; MP7 is 10 fingers of MP6 (m=10). A single W=30
* device had a 60 mV higher Vth than the W=2 diode (narrow-width effect) and gave 7.7x, not 15x: at
* ff_cold the limiter sourced only 8 uA against the amplifier's sink and let 820 mA into 1 Ohm. Equal
* fingers at 1:15 doubled the limit loop's gain and left it 2-5 deg of margin; 1:10 gives 28-33 deg
* (benches/limitloop.sp, tt and ff_hot), still short of 45 (doc/failures.md, signoff/pending).
* MP7 saturated for vea up to vin - 0.3 V
XMP6 g6 g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 vea g6 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPSW: bgood low pulls g6 to vin: MP7 off, no current into vea; sinks MN5's <= 2 uA
XMPSW g6 bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrivo_ilim
