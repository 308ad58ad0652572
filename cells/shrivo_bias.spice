* shrivo_bias: beta-multiplier bias with a DC start-up and bgood, Shrivo regulator.
* Ports: vin gnd en bgood ib_ea ib_buf ib_lim ib_ss
*   en     static CMOS level 0 / vin; low: every current off (< 10 nA), bgood low.
*   ib_*   1.0 uA (tt) sinks, each its own NMOS mirror output; each client holds a
*          diode-connected PMOS (source vin) at its ib port.
*   bgood  VIN-domain logic: high only once the core current flows, 0 V otherwise.
* Function: NMOS beta multiplier (MN1 1x, MN2 4x over R of res_high_po units) under a PMOS
*   1:1 mirror. Start-up (R3, R9): the sense node s is pulled to vin by a weak long PMOS and
*   pulled down by MS2, a copy of MN1; while the core carries no current s is high and MS3
*   pulls the PMOS gate line pg down, so the zero-current state is NOT a DC solution (a .op
*   with en high lands in the running state). en low resets it (pg to vin, ng to 0, MS3
*   opened by MS4), so it re-arms at every en rise. bgood = NOT s: high once MS2 sinks more
*   than the pull-up (core current above ~25 % of nominal).
* Budget (tt): core 2 x 1 uA, four outputs 4 x 1 uA, start-up sense pull-up ~0.3 uA: ~6.3 uA
*   (architecture: 8 uA).
* Fixes: R3 (bgood sequencing, re-arm at en), R9 (dead state is not a DC solution).
.subckt shrivo_bias vin gnd en bgood ib_ea ib_buf ib_lim ib_ss
* --- en inverter (logic, minimum devices, no static current at CMOS levels)
* enb drives MNoff; 0.42/0.5 NMOS, 1.0/0.5 PMOS: a gate load of a few fF, edges << 1 us
XMIN enb en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS of the en inverter, ~2x the NMOS width for a mid-rail threshold
XMIP enb en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- core: PMOS mirror 1:1
* MP1 diode: pfet L=4 tt table, gm/ID = 10 at 1 uA -> ID/W = 0.168 uA/um -> W = 6 um (Vsg ~1.2 V);
* strong-ish inversion for mirror matching, L = 4 for low gds (gm/gds ~430)
XMP1 pg pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MP2: the same device as MP1 (1:1), feeds the NMOS diode MN1
XMP2 ng pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* --- core: NMOS pair, K = 4
* MN1 diode: nfet L=4 tt table, gm/ID = 15 at 1 uA -> ID/W = 0.12 uA/um -> W = 8 um (Vgs ~0.86 V);
* every NMOS mirror output of this cell is a copy of this device
XMN1 ng ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MN2: 4x MN1 (one device, W = 32, so its mismatch area is 4x); its source sits on R.
* Weak inversion with the body at gnd: I = VT ln(K) / R ~ 36 mV / R; moderate inversion adds to it
XMN2 pg ng ns gnd sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* R: 12 shared units in series (w=0.69 l=10, ~4.9 kOhm each) = 59 kOhm, for 1 uA with ~60 mV
* across it (VT ln 4 = 36 mV plus the moderate-inversion share). First cut had 10 units: the
* tt .op bench read 1.19 uA with 60 mV across R, so I ~ 1/R gives 12 units for 1.0 uA
XR1 ns n1 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR2 n1 n2 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR3 n2 n3 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR4 n3 n4 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR5 n4 n5 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR6 n5 n6 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR7 n6 n7 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR8 n7 n8 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR9 n8 n9 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR10 n9 n10 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR11 n10 n11 gnd sky130_fd_pr__res_high_po w=0.69 l=10
XR12 n11 gnd gnd sky130_fd_pr__res_high_po w=0.69 l=10
* --- en low: core forced off (pg to vin, ng to gnd); minimum switches, no current once off
* MPOFF: PMOS switch, on with en low, holds pg at vin
XMPOFF pg en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNOFF: NMOS switch, on with en low (enb high), holds ng (every mirror gate) at gnd
XMNOFF ng enb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- start-up
* MS2 senses the core current: a copy of MN1 (can sink ~1 uA at nominal), pulls s to gnd once
* the core runs; against the ~0.25 uA pull-up it trips at ~25 % of the nominal current
XMS2 s ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Pull-up of s: 4 PMOS W=0.42 L=20 in series, gate at gnd: pfet L=4 gives 14.7 uA/um at
* Vsg = 3.3 V, so ~14.7u x 0.42 x 4/80 = 0.3 uA (strong inversion ~1/L); it flows only while the
* core runs (s low); with s at vin (en low, or dead) it carries nothing
XMU1 u1 gnd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second of the four series pull-up devices (same reason)
XMU2 u2 gnd u1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* third of the four series pull-up devices (same reason)
XMU3 u3 gnd u2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fourth of the four series pull-up devices (same reason)
XMU4 s gnd u3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS3 kicks the core: with s high it pulls pg down (tens of uA, L = 4 bounds the kick);
* off once s is low
XMS3 pg s x3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS4 opens the kick path while en is low (s sits at vin then), so MS3 never fights MPOFF
XMS4 x3 en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bgood = NOT s (s swings fully: vin when dead or en low, a few mV when running)
* NMOS of the bgood inverter: minimum device; bgood drives a few PMOS/NMOS gates in the clients
XMBN bgood s gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS of the bgood inverter, 2x the NMOS width
XMBP bgood s vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- outputs: four NMOS sinks, each a separate copy of MN1 (1:1, own mismatch draw), 1 uA at tt
* ib_ea: copy of MN1
XMOEA ib_ea ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_buf: copy of MN1
XMOBUF ib_buf ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_lim: copy of MN1
XMOLIM ib_lim ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_ss: copy of MN1
XMOSS ib_ss ng gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends shrivo_bias
