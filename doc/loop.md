# Shrivo loop: hand analysis of poles, zeros and rejection (first cut)

The figures on this page are computed by hand from the sized cells (cells/shrivo_ea.spice,
shrivo_buf.spice, shrivo_pass.spice, shrivo_track.spice, shrivo_fb.spice) and the gm/ID tables
(sizing/tables/*_tt.csv), at tt. The simulated figures are the sign-off's loop and psr benches
(benches/loop.sp, benches/psr.sp); this page is the hand side and is not a simulation result.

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
- 2 MHz, 32 mA: |L| << 1; |Z_out| = |ESR + 1/(j w C)| = 0.09 Ohm at 50 mOhm; vea sits on C(vea)
  to VIN (1.3 pF) against ~0.3 pF to ground, k(vea) ~ 0.8, and C_gs of the pass device against
  the follower's 1/gm lifts k(vg) to ~0.85; PSR ~ 1 / (0.29 x 0.09 x 0.15) ~ 48 dB.
