.subckt shrivo_buf vin gnd bgood ib vea vg
* bias
* ib diode: 1 uA in the shared W=4 L=2 unit, gm/ID 10.8 (pfet_L2_tt)
XMB0 ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current source: 25 units, 25 uA; Vsd is Vsg(pass), 0.76-1.3 V, far above its 0.2 V Vdsat
XMS vg ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=25 mult=25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower
* 25-65 uA in 4 x W=12 L=0.5 (pfet_L0.5): gm/ID 14 at 25 uA (0.36 mS), 11 at 57 uA (0.63 mS);
* Vsg 1.22 V at 65 uA, ss_cold (R1); own n-well tied to the source
XMF gnd vea vg vg sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* load sense
* one pass finger as a diode into vg: adds I_load/1000 to the follower's bias
XMSEN vg vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=14.58 ps=14.58
* safe state
* holds vg within millivolts of vin while the follower is off
XMPU vg bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends shrivo_buf
