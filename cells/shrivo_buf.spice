* shrivo_buf: buffer between the error amplifier and the pass device's ~14 pF gate.
* Ports: vin gnd bgood ib vea vg
*   ib   : 1.0 uA sink from shrivo_bias (diode XMB0 here, mirrored 1:25).
*   vea  : input (the follower's gate); vg: output, the pass gate.
*   bgood: low -> XMPU pulls vg to vin, the pass device off (R3).
* Function: PMOS source follower XMF in its own n-well tied to its source (no body effect),
*   biased by 25 uA from vin (XMS) plus an adaptive share of the load: XMSEN is one finger of the
*   pass device (W=14 L=0.5, gate vg, source vin, 1:1000) drawn as a diode into vg, so it adds
*   I_load/1000 to the follower current (32 uA at 32 mA) and its 1/gm to vin (it ties vg to vin
*   at the ripple frequency, raising k).
* Budget (tt): 25 uA at no load; at 32 mA 57 uA, gm(follower) 0.63 mS (>= 0.5 mS), vg pole
*   (gm_F + gm_sen) / 14 pF ~ 10 MHz. Vsg(follower) 1.25 V at 40 mA (65 uA) at ss_cold (R1).
* Fixes: R1 (follower headroom), R3 (bgood), R6 (vg pole >= 3x UGF at every load).
.subckt shrivo_buf vin gnd bgood ib vea vg
* ib diode: 1 uA in the shared W=4 L=2 unit (pfet_L2_tt, gm/ID 10.8)
XMB0 ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current source: 25 units = 25 uA; Vsd = Vsg(pass) 0.76-1.3 V, well above its 0.2 V Vdsat
XMS vg ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower: 25-65 uA in 4 x W=12 L=0.5 (pfet_L0.5): gm/ID 14 at 25 uA tt (0.36 mS), 11 at 57 uA
* (0.63 mS); at ss_cold 65 uA in W=48 reads Vsg 1.22 V <= 1.25 V (R1). Body = source (own n-well)
XMF gnd vea vg vg sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* load sense: one pass-device finger (W=14 L=0.5), diode-connected into vg: I_load/1000 extra bias
XMSEN vg vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=14.58 ps=14.58
* safe state: bgood low pulls vg to vin; W=4 L=0.5 holds vg within mV of vin (follower is off then)
XMPU vg bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends shrivo_buf
