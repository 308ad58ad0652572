# Shrivo loop: hand analysis of poles, zeros and rejection (first cut)

The figures on this page are computed by hand from the sized cells (cells/shrivo_ea.spice,
shrivo_buf.spice, shrivo_pass.spice, shrivo_track.spice, shrivo_fb.spice) and the gm/ID tables
(sizing/tables/*_tt.csv), at tt. The simulated figures are the sign-off's loop and psr benches
(benches/loop.sp, benches/psr.sp); this page is the hand side. The section on 2 MHz takes its
device values from the model bench's blocks and does the algebra by hand.

## Values used

| quantity | value | from |
|---|---|---|
| gm(ea) | ~0.15 mS | 8 uA a side of the PMOS pair, weak inversion, gm/ID ~19 (pfet L1 tt) |
| R_o(ea) | ~20-30 MOhm | gain 60-70 dB over gm(ea) |
| C_z | 25.5 pF | 14 MIM units 30 x 30 um |
| R_p | 1.0 MOhm | 21 res_high_po segments |
| C(vea) | ~1.65 pF | C_z plate estimate 1.0 pF + defined vea-VIN 0.3 pF + wire 0.05 pF + amplifier output and follower gate ~0.3 pF |
| beta | 2/3 | divider at code 8 |
| C_out | 1 uF, ESR 5-50 mOhm | bench |
| C_gate(pass) | ~14 pF | 14 mm x 0.5 um |

## Poles and zeros

L(s) ~ gm(ea) Z_vea(s) A_f gm(pass) Z_out(s) beta, with Z_vea = R_o || ((R_z || R_p) + 1/(s C_z)) || 1/(s C(vea)).

| load | gm(pass) | R_z = M_z \|\| R_p | output pole 1/(2 pi R_L C_out) | dominant pole 1/(2 pi R_o C_z) | zero 1/(2 pi R_z C_z) | UGF (hand) | vea pole 1/(2 pi R_z C(vea)) | vg pole gm(f) / (2 pi C_gate) |
|---|---|---|---|---|---|---|---|---|
| 0.1 mA | ~2 mS | ~1.0 MOhm (R_p) | 8.8 Hz | ~250 Hz | 6.2 kHz | ~30 kHz | ~96 kHz | ~6 MHz |
| 1 mA | ~18 mS | ~0.8 MOhm | 88 Hz | ~250 Hz | 7.8 kHz | ~50 kHz | ~120 kHz | ~6 MHz |
| 10 mA | ~0.12 S | ~130 kOhm | 0.88 kHz | ~250 Hz | 48 kHz | ~110 kHz | ~740 kHz | ~7 MHz |
| 40 mA | ~0.33 S | ~55 kOhm | 3.5 kHz | ~250 Hz | 113 kHz | ~180 kHz | ~1.7 MHz | ~10 MHz |

Between the dominant pole and the zero the loop falls at 40 dB/decade, so the UGF is
sqrt(gm(ea) gm(pass) beta / (C_z C_out)) / (2 pi) when it lands below the zero, and
gm(ea) R_z gm(pass) beta / (2 pi C_out) above it. The vea pole is at least 3x the UGF at 10 and
40 mA; at 0.1 and 1 mA it is only 2.4-3.2x, which is the light-load margin the loop bench has to
show (R5). The fb pole (divider and tree into the input pair) is cancelled by C_ff (1.8 pF from
VOUT to fb, about 2x the fb node's capacitance). The ESR zero 1/(2 pi ESR C_out) is at 3.2 MHz
(50 mOhm) and 32 MHz (5 mOhm), above every UGF.

## Rejection budget (R7)

PSR = |1 + L| / |gm(pass) Z_out (1 - k)|, k the share of the VIN ripple carried by vg.

- 10 kHz, 32 mA: |L| ~ 25 (28 dB) from the table; C_z ties vea to VIN through ~0.6 MOhm against
  the amplifier's ~25 MOhm, so k ~ 0.97; gm Z_out = 0.29 x 15.9 Ohm = 4.6; PSR ~ 25 / (4.6 x 0.03) ~ 45 dB.
- 2 MHz, 32 mA: the next section.

## Rejection at 2 MHz (R16)

VOUT / VIN = Z_out (g_in - gm k) / (1 + L), with g_in = gm + gds the pass device's transconductance
from VIN and k = vg / VIN with VOUT still, all phasors. The pass device cancels its own ripple
current when k = 1 + gds/gm. The values below are the blocks of the model bench at tt, 32 mA, 2 MHz
(`signoff sim signoff/shrivo.toml model --corner tt` on a0dbaa7, the drawn core extracted); the
algebra is by hand.

| quantity | value | from |
|---|---|---|
| gm, g_in of the pass device | 0.298 S, 0.306 S: ideal k = 1.026 | pass block |
| \|Z_out\| | 0.094 Ohm (50 mOhm), 0.080 Ohm (5 mOhm) | 1 uF and its ESR |
| conductance at vg to VIN | 0.92 mS: follower gm_f 0.63 mS, load-sense diode 0.29 mS | follower block |
| C_gs of the pass device, vg to VIN | 13.3 pF | follower block |
| C_gd of the pass device and the wire, vg to VOUT and ground | 2.6 pF | follower block |
| admittance from vea to VIN | 15.7 + j21.6 uS: R_z 60 kOhm with x's 1.3 pF shield, through C_z; C_vea 0.3 pF | tracking block |
| capacitance from vea to ground | 0.12 pF: amplifier output 0.095 pF, follower gate 0.028 pF | amplifier and follower blocks |
| gm(ea) | 0.127 mS | amplifier block |
| fb / VIN | 0.004 at +30 deg, the input pair's wells and drains | model, closed loop |

k is the share that vea takes, times the share that vg takes of it:

- vg: Y_vg = 0.92 mS + j w (13.3 + 2.6) pF = 0.92 + j0.20 mS. Only the 2.6 pF is not tied to VIN, so
  k_f = 1 - j w 2.6 pF / Y_vg = 0.993 at -2.0 deg.
- vea: the division of its admittance to VIN by the total is 0.955 at -1.9 deg; the amplifier adds
  gm(ea) Z_vea (fb / VIN) = 0.127 mS x 35.8 kOhm at -56 deg x 0.004 at +30 deg = 0.021 at -26 deg,
  so k_vea = 0.973 at -2.4 deg.
- k = k_vea k_f = 0.966 at -4.4 deg, and 1.026 - k = 0.063 + j0.074: |g_in - gm k| = 29 mS.
- L = beta gm(ea) Z_vea A_f gm Z_out = 0.79 x 0.127 mS x 35.8 kOhm x 0.67 x 0.298 S x 0.094 Ohm =
  0.067 at -127 deg (50 mOhm), so 1 + L = 0.962 at -3.2 deg; 0.948 at -1.5 deg at 5 mOhm. The loop
  still gains a little at 2 MHz: |1 + L| < 1 costs 0.3-0.5 dB.
- PSR = |1 + L| / (|Z_out| |g_in - gm k|) = 51.0 dB (50 mOhm), 52.3 dB (5 mOhm).

The psr bench reads k 0.981 at -3.3 deg, 1 + L 0.965 at -2.9 deg and 53.7 dB (55.0 dB at 5 mOhm)
at tt, 3.0 V: the hand analysis has k 1.5 % low with 1 deg more lag, 2.7 dB on the safe side.

45 dB needs |g_in - gm k| <= ~57 mS, |1.026 - k| <= 0.19; against tt's 1.026 the design sits at
0.07-0.08 over the corners, 3.0 and 3.6 V and both ESRs, about 70 % of it in quadrature. What moves k is a ratio of
admittances that track: R_z follows the pass device's threshold (M_z is four of its length), the
follower and the load sense carry currents set by the load, and the capacitances are MIM and gate
oxide. The spread is 0.972-0.986 and -3.0 to -3.7 deg.

k cannot reach 1.026 from capacitances: a division of VIN is at most 1, and the only term above it
is the amplifier's injection through fb, which scales with gm(ea), 1.7x from 125 C to -40 C, and is
the coupling this design keeps small. The lag comes from the ground-side capacitances: C_gd of the
pass device, fixed by its size, and vea's 0.12 pF. Moving more of vea onto VIN would raise k_vea
but add to C(vea), whose pole is only 2.4-3.2x the crossing at 0.1-1 mA, since VIN is ground to
the loop.

VIN is kept off fb by design: the trim tree's open PMOS gates are driven from VOUT, so their
accumulation capacitance couples VOUT's ripple, not VIN's, into the taps (doc/design.md,
shrivo_fb); start, which drives the NMOS gate lines, is held at ground in regulation. Before this,
fifteen open gates at VIN put 0.145 of VIN on fb, the amplifier's term was 0.66 instead of 0.021,
and |k| was 1.25 (doc/failures.md F26). fb's route is not drawn yet: its wire estimate is 0.05 pF
to ground, and the divider's extraction replaces it (R18).
