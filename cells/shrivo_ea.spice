* shrivo_ea: error amplifier of the Shrivo regulator (PMOS-input folded cascode).
* Ports: vin gnd bgood ib ref ss fb vea
*   ib    : 1.0 uA sink from shrivo_bias; held here by the diode XMB0 and mirrored from it.
*   ref/ss: the two + inputs (two PMOS groups in parallel on the reference side); the lower wins.
*   fb    : the - input. vea RISES when fb > min(ref, ss).
*   vea   : output, into the follower of shrivo_buf and the tracking branch.
*   bgood : low -> XMPU pulls vea to vin (safe state, R3); the amplifier is unbiased anyway.
* Budget (tt): tail 16 uA, 2 x 4 uA through the top mirror, 3 x 1 uA bias, 1 uA ib: ~28 uA of
*   the 40 uA line. gm = 8 uA x gm/ID 17.8 = 0.14 mS; sinks at most 12 uA at vea (the limiter's
*   25-30 uA overrides it). Cascodes in weak inversion (gm/ID ~18) and sinks at Vds ~0.15 V so
*   vea swings to ~0.25 V; cascode lengths 1 um bound the output resistance (gain 60-70 dB).
* Fixes: R1 (headroom: tail needs 0.3 V above 1.2 V + Vsg 1.20 V at ss_cold, 3.0 V in),
*   R3 (bgood pull-up), R6 (40 uA class amplifier, gm 0.14 mS held over corners by weak inversion).
* Tables: sizing/tables/{pfet,nfet}_L*_tt.csv unless said; junctions W*0.29 / 2*(W+0.29) a finger.
.subckt shrivo_ea vin gnd bgood ib ref ss fb vea
* --- bias ---
* ib diode: 1 uA in W=4 L=2, 0.25 uA/um, gm/ID 10.8 (pfet_L2_tt); the unit every PMOS copy uses
XMB0 ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 16 copies of the unit = 16 uA (gm/ID 10.8, Vsd >= 0.3 V is enough at ss_cold, R1)
XMT t ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA copies feeding the NMOS bias diodes
XMB1 vbn ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbnc ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink diode: 1 uA at the sinks' density (0.2 uA/um, W=5 L=2, gm/ID 15.7): 1:12 to XMN1*/XMN2*
XMNB vbn vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode gate: 1 uA in W=1.6 L=4 gives Vgs 1.00 V = Vgs(cascode, 0.81 V + body) + 0.15 V for the sinks
XMNBC vbnc vbnc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 1 uA NMOS copy of the sink diode, into the PMOS cascode-gate diode
XMNX vbpc vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS cascode gate: 1 uA in W=3.5 L=4, Vsg 1.26 V = Vsg(cascode 1.03 V) + 0.23 V for the mirror
XMPBC vbpc vbpc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* --- input pair: 8 uA a side at gm/ID 17.8 (pfet_L1_tt, 0.1 uA/um): gm 0.14 mS; 4 fingers W=20 L=1
* a side for the common centroid; area 80 um2 a side for the offset (sigma ~0.8 mV pair, est.)
XMF1 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF2 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF3 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF4 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference device, same 4 x W=20 L=1 as the fb side (matched)
XMR1 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR3 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR4 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* soft-start devices in parallel with the reference devices, the same size, so the lower gate wins.
* Equal widths: at the start the amplifier sees only the soft-start clamp's ~30 mV (ss <= fb + ~30 mV),
* ~4 uA of its 12 uA, so it does not rail; a built-in ss offset was tried and dropped (doc/failures.md)
XMS1 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS3 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS4 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- folding sinks: 12 uA (8 of the pair + 4 folded), gm/ID 15.7, 0.2 uA/um (nfet_L2_tt): 3 x W=20 L=2
* each side (matched; L=2 for ro and matching, Vdsat ~0.12 V so vea reaches ~0.25 V)
XMN1a f1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN1b f1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN1c f1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2a f2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2b f2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2c f2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS cascodes: 4 uA at gm/ID 18 (nfet_L1_tt, 0.2 uA/um): W=20 L=1, weak inversion, Vdsat ~0.1 V
XMNC1 d1 vbnc f1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC2 vea vbnc f2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* top mirror (wide-swing, gates on d1): 4 uA at gm/ID 12 (pfet_L2_tt, 0.18 uA/um): W=22 L=2, matched
XMP1 s1 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMP2 s2 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
* PMOS cascodes: 4 uA at gm/ID 18 (pfet_L1_tt, 0.09 uA/um): W=44 L=1, weak inversion, Vdsat ~0.1 V
XMPC1 d1 vbpc s1 vin sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMPC2 vea vbpc s2 vin sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
* --- safe state: bgood low pulls vea to vin (W=2 L=0.5: ~100 uA at Vsg 3 V, beats the 12 uA sink)
XMPU vea bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shrivo_ea
