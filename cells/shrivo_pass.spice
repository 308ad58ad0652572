.subckt shrivo_pass vin vg vout rd
* pass device
* 1000 fingers W=14 L=0.5 (14 mm): 2.86 uA/um at 40 mA, Vsg 1.30 V at ss_cold, 3.0 V in (R1)
* junctions: neighbours share their strips, so a finger has one 0.29 um strip of each (pd W+0.58)
XMP vout vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=1000 mult=1000 ad=4.06 as=4.06 pd=14.58 ps=14.58
* replica
* one more pass finger on an island of its own at the array's centre, where the array's gradients
* cancel; its own instance for its own mismatch draw (R15). The limiter holds its drain at vout
XMR rd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends shrivo_pass
