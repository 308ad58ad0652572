* shrivo_ss: soft-start of the Shrivo regulator (first cut).
* Ports: vin gnd bgood ib ref fb ss. ss feeds the error amplifier's second reference input (the
* lower of ref and ss sets the output), so VOUT follows the ramp up to 1.8 V.
* First cut: the ramp current is 0.5 uA mirrored from the bias's 1 uA (ib) into 14.4 pF, 0 -> 1.2 V
* in ~35 us at tt; ss is held at 0 while bgood is low (R3) and charges on to near vin afterwards, so
* ss ends far above ref and ref alone sets the output.
* Not built yet (listed in signoff/pending): the ramp current from VREF / R on res_high_po (R2), and
* the clamp of ss to fb + ~50 mV; ref and fb are unused until then.
.subckt shrivo_ss vin gnd bgood ib ref fb ss
* diode of the 1 uA bias sink: L = 2 um for matching; 1 uA over 4 um is weak inversion (gm/ID ~ 20)
XMB ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ramp source: half the diode's W/L, 0.5 uA; ramp time C * 1.2 V / 0.5 uA = 35 us
XMO ss ib vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp capacitor: 8 MIM units of 30 x 30 um at ~2 fF/um2, 14.4 pF
XC ss gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
* bgood inverter, minimum devices (static level, no speed need)
XIP bgb bgood vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN bgb bgood gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset: discharges 14.4 pF from 3.6 V within the 5 us EN toggle (~1 mA when on)
XMR ss bgb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shrivo_ss
