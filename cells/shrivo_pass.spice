* shrivo_pass: the pass PMOS of the Shrivo regulator.
* Ports: vin (source and n-well), vg (gate), vout (drain).
* Sizing (sizing/tables/pfet_L0.5_ss.csv, |Vds| = 1.2 V, the 3.0 V dropout case):
*   40 mA at ss, -40 C needs ID/W <= 2.9 uA/um for Vsg <= 1.30 V (R1): 40 mA / 14 mm = 2.86 uA/um
*   gives Vsg = 1.30 V; at tt, 32 mA: gm/ID = 9.2, gm = 0.29 S (the rejection budget's gm).
* Built of 1000 equal fingers, W = 14 um, L = 0.5 um: the limiter's replica is one more such
* finger, drawn as its own instance in shrivo_ilim (1:1000, its own mismatch draw).
* Junctions: each finger's source and drain strips are shared with its neighbours, so a finger
* carries one 0.29 um strip of each (area W*0.29, perimeter W + 0.58).
.subckt shrivo_pass vin vg vout
XMP vout vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=1000 ad=4.06 as=4.06 pd=14.58 ps=14.58
.ends shrivo_pass
