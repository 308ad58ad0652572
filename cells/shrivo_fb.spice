* 2:1 selector: y = a when s = 0 (sb high), y = b when s = 1; transmission gates whose NMOS
* gates sn, sbn follow s, sb only while start is high
.subckt shrivo_fb_sel a b y s sb sn sbn gnd
* path a: PMOS W=20 L=0.5, closed with its gate (s) at 0; well tied to a (no body effect);
* R_on ~2.1 kOhm tt / 4.8 kOhm ss_cold at 1.2 V (fb_switch_noise.sp scaled from W = 4)
XPA y s a a sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* path a, NMOS half: W=2 L=0.5, closed with sbn at vin; passes the taps below the PMOS's |Vth|
* (VOUT < ~1.6 V, during the start and a limit's recovery)
XNA y sbn a gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path b: the same devices, closed with sb at 0 (PMOS) and sn at vin (NMOS)
XPB y sb b b sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB y sn b gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shrivo_fb_sel

* trim-pin buffer: two minimum inverters, tp = pin level, tn = its complement; tpn, tnn the same
* levels gated by start (start's level, or 0); tq, tqn the pin level and complement between gnd
* and vout, for the PMOS switch gates
.subckt shrivo_fb_buf t tp tn tpn tnn tq tqn start vin vout gnd
* first inverter NMOS, minimum: drives only the second inverter
XN1 tn t gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first inverter PMOS, 2x the NMOS width
XP1 tn t vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter NMOS, minimum: drives the gating and the vout inverters, static signal
XN2 tp tn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter PMOS, 2x the NMOS width
XP2 tp tn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS-gate drives: the pin's level passed from start, so each follows start's slow edges down to
* 0 V; a PMOS alone would leave it at its |Vth| (~1 V). Minimum devices (up to 8 NMOS gates each)
XP3 tpn tn start start sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 tpn tp start gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 tpn tn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complement, the same three devices
XP4 tnn tp start start sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 tnn tn start gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6 tnn tp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS switch gates from vout, not vin: an off switch's gate in accumulation is ~30 fF (W L Cox)
* to its well, which is tied to a tap, and fifteen of them at vin put 15 % of vin's 2 MHz ripple
* on fb. vout is quiet and still turns the switches off, their taps sitting at 2/3 of it.
* Minimum devices: up to 16 switch gates (~0.5 pF), static signal
XN7 tqn tp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 tqn tp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XN8 takes tn, the vin-level complement, not tqn: tq is then held low from VOUT = 0, before tqn is up
XN8 tq tn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 tq tqn vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high lines follow vout up from 0 V: an NMOS from vout, gated by the pin's vin-level copy, passes it
* below the PMOS's |Vth|; otherwise the lines jumped at VOUT ~0.9 V, where XP7 and XP8 turn on, and
* kicked fb through the switches' gates
XN9 tqn tn vout gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN10 tq tp vout gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends shrivo_fb_buf

* five divider units in series (the shared unit, w=0.69 l=10, ~4.9 kOhm each; body at gnd)
.subckt shrivo_fb_r5 a b gnd
* five identical units: every divider element is this unit, so the ratio is set by counts
XR1 a m1 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR2 m1 m2 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR3 m2 m3 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR4 m3 m4 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR5 m4 b gnd sky130_fd_pr__res_high_po w=0.69 l=10
.ends shrivo_fb_r5

.subckt shrivo_fb vin gnd vout start t0 t1 t2 t3 fb
* divider, top: 29 units from vout to tap0 (5 x five + 4)
* top string: 29 units (31 with the quads above code 8) sets tap 8 at 2/3 with the 62 below it
XT1 vout nt1 gnd shrivo_fb_r5
XT2 nt1 nt2 gnd shrivo_fb_r5
XT3 nt2 nt3 gnd shrivo_fb_r5
XT4 nt3 nt4 gnd shrivo_fb_r5
XT5 nt4 nt5 gnd shrivo_fb_r5
XTU1 nt5 nt6 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XTU2 nt6 nt7 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XTU3 nt7 nt8 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XTU4 nt8 tap0 gnd sky130_fd_pr__res_high_po w=0.69 l=10
* 15 quads between the taps: 4 units in parallel (m=4) = 0.25 unit, one 0.4 % step each
XQ0 tap0 tap1 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ1 tap1 tap2 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ2 tap2 tap3 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ3 tap3 tap4 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ4 tap4 tap5 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ5 tap5 tap6 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ6 tap6 tap7 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ7 tap7 tap8 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ8 tap8 tap9 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ9 tap9 tap10 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ10 tap10 tap11 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ11 tap11 tap12 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ12 tap12 tap13 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ13 tap13 tap14 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XQ14 tap14 tap15 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
* bottom: one quad under tap15, then 60 units (12 x five) to gnd
* bottom quad: the 0.25 unit that puts tap 8 at 62 units exactly
XQB tap15 nb0 gnd sky130_fd_pr__res_high_po w=0.69 l=10 m=4 mult=4
XB1 nb0 nb1 gnd shrivo_fb_r5
XB2 nb1 nb2 gnd shrivo_fb_r5
XB3 nb2 nb3 gnd shrivo_fb_r5
XB4 nb3 nb4 gnd shrivo_fb_r5
XB5 nb4 nb5 gnd shrivo_fb_r5
XB6 nb5 nb6 gnd shrivo_fb_r5
XB7 nb6 nb7 gnd shrivo_fb_r5
XB8 nb7 nb8 gnd shrivo_fb_r5
XB9 nb8 nb9 gnd shrivo_fb_r5
XB10 nb9 nb10 gnd shrivo_fb_r5
XB11 nb10 nb11 gnd shrivo_fb_r5
XB12 nb11 gnd gnd shrivo_fb_r5
* trim-pin buffers (p = pin level, n = complement; a final n: gated by start, for the NMOS)
XBUF0 t0 t0p t0n t0pn t0nn t0q t0qn start vin vout gnd shrivo_fb_buf
XBUF1 t1 t1p t1n t1pn t1nn t1q t1qn start vin vout gnd shrivo_fb_buf
XBUF2 t2 t2p t2n t2pn t2nn t2q t2qn start vin vout gnd shrivo_fb_buf
XBUF3 t3 t3p t3n t3pn t3nn t3q t3qn start vin vout gnd shrivo_fb_buf
* selector tree: level 1 (t0) at the taps .. level 4 (t3) at fb
XS1_0 tap0 tap1 l1_0 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_1 tap2 tap3 l1_1 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_2 tap4 tap5 l1_2 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_3 tap6 tap7 l1_3 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_4 tap8 tap9 l1_4 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_5 tap10 tap11 l1_5 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_6 tap12 tap13 l1_6 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS1_7 tap14 tap15 l1_7 t0q t0qn t0pn t0nn gnd shrivo_fb_sel
XS2_0 l1_0 l1_1 l2_0 t1q t1qn t1pn t1nn gnd shrivo_fb_sel
XS2_1 l1_2 l1_3 l2_1 t1q t1qn t1pn t1nn gnd shrivo_fb_sel
XS2_2 l1_4 l1_5 l2_2 t1q t1qn t1pn t1nn gnd shrivo_fb_sel
XS2_3 l1_6 l1_7 l2_3 t1q t1qn t1pn t1nn gnd shrivo_fb_sel
XS3_0 l2_0 l2_1 l3_0 t2q t2qn t2pn t2nn gnd shrivo_fb_sel
XS3_1 l2_2 l2_3 l3_1 t2q t2qn t2pn t2nn gnd shrivo_fb_sel
XS4 l3_0 l3_1 fb t3q t3qn t3pn t3nn gnd shrivo_fb_sel
* C_ff: MIM 30 x 30 um, ~1.8 pF, top plate (c0) on fb, bottom plate (c1) on vout
XCFF fb vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends shrivo_fb
