.subckt shrivo_ea vin gnd bgood ib ref ss fb vea
* bias
* ib diode: 1 uA in the shared W=4 L=2 unit, gm/ID 10.8 (pfet_L2_tt)
XMB0 ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 16 units, 16 uA; Vsd >= 0.3 V is enough at ss_cold (R1)
XMT t ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA copies into the NMOS bias diodes
XMB1 vbn ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbnc ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink diode: 1 uA at the sinks' 0.2 uA/um (gm/ID 15.7), 1:12 to the sinks
XMNB vbn vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nmos cascode gate: Vgs 1.00 V, 0.15 V over the cascode's Vgs with body effect, for the sinks
XMNBC vbnc vbnc gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 1 uA copy of the sink diode into the PMOS cascode-gate diode
XMNX vbpc vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pmos cascode gate: Vsg 1.26 V, 0.23 V over the cascode's 1.03 V, for the mirror
XMPBC vbpc vbpc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* input pair
* 8 uA a side at gm/ID 17.8 (0.1 uA/um, pfet_L1_tt), gm 0.14 mS; four fingers a side for the
* common centroid, 80 um2 a side for ~0.8 mV sigma (estimate)
XMF1 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF2 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF3 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF4 f1 fb t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference side, matched to the fb side
XMR1 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR3 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR4 f2 ref t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* soft-start side in parallel with the reference side, so the lower gate wins
* keep these widths equal to the reference side: a built-in ss offset sat above the soft-start
* clamp's onset and slowed the ramp past the settling limit
XMS1 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS3 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS4 f2 ss t t sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* folding sinks
* 12 uA a side (8 of the pair, 4 folded) at 0.2 uA/um (gm/ID 15.7, nfet_L2_tt); L=2 for ro and
* matching, Vdsat ~0.12 V so that vea reaches ~0.25 V
XMN1a f1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN1b f1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN1c f1 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2a f2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2b f2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2c f2 vbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* nmos cascodes
* 4 uA at gm/ID 18 (0.2 uA/um, nfet_L1_tt), weak inversion, Vdsat ~0.1 V
XMNC1 d1 vbnc f1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC2 vea vbnc f2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* top mirror
* wide-swing, gates on d1: 4 uA at gm/ID 12 (0.18 uA/um, pfet_L2_tt)
XMP1 s1 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMP2 s2 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
* pmos cascodes
* 4 uA at gm/ID 18 (0.09 uA/um, pfet_L1_tt), weak inversion, Vdsat ~0.1 V
XMPC1 d1 vbpc s1 vin sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMPC2 vea vbpc s2 vin sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
* safe state
* ~100 uA at Vsg 3 V, beats the 12 uA sink
XMPU vea bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shrivo_ea
