# Shrivo datasheet

Shrivo is a 1.8 V, 40 mA low-dropout post-regulator on SKY130 for the RF rail of an automotive
GNSS receiver. It takes the 3.0-3.6 V output of a 2 MHz buck converter and rejects its ripple.
The IP is delivered as hand-written ngspice netlists (cells/), the drawn leaves (layout/),
the benches that judge it (benches/) and a Python model of its errors and noise (model/).

## Design

A PMOS-input folded-cascode error amplifier compares the divided output with the 1.2 V
reference and drives vea. A PMOS source follower in its own n-well buffers vea onto vg, the gate
of the 14 mm PMOS pass device. Pole-zero tracking keeps the loop stable from 0.1 to 40 mA into
the off-chip 1 uF: a branch from VIN to vea of M_z, a transistor biased from vg so that its
resistance falls as the load rises, in parallel with R_p and in series with C_z, places a zero
that follows the output pole (doc/loop.md). The ripple that reaches VOUT is set by
PSR(f) = |1 + L(f)| / |Z_out(f) (g_in - gm k(f))|, with L the loop gain, Z_out the output
impedance, gm and g_in the pass device's gate and supply transconductances and k the share of
the VIN ripple that vg carries. At 2 MHz, where the loop no longer helps, k is set by the
admittances from vea and vg to VIN and to ground: 0.97-0.99, against the pass device's own
1 + gds/gm of ~1.03 (doc/loop.md). Every device is a g5v0d10v5 transistor, res_high_po or cap_mim_m3_1. The design
reasoning of each block, with its ports, is in doc/design.md.

| block | cell | function |
|---|---|---|
| bias | shrivo_bias | beta-multiplier currents, DC start-up, bgood |
| soft-start | shrivo_ss | VREF / R ramp into C_ss, ss a follower below it, clamp to fb, vea pre-charge, start flag |
| error amplifier | shrivo_ea | folded cascode, inputs ref and ss (the lower wins) against fb |
| buffer | shrivo_buf | PMOS follower with load-proportional bias |
| pass device | shrivo_pass | 1000 fingers of W=14 L=0.5 |
| tracking branch | shrivo_track | M_z, R_p, C_z and C_vea between VIN and vea |
| current limiter | shrivo_ilim | 1:1000 replica, threshold folded back with VOUT, sink on the ramp node, first-start threshold, fast clamp on vea |
| divider and trim | shrivo_fb | 93-unit divider, 16 taps, transmission-gate tree, C_ff |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 3.0-3.6 V | input from the buck converter, with its ripple |
| GND | supply | 0 V | ground |
| VOUT | output | 1.8 V | regulated output, 0.1-40 mA, into 1 uF with 5-50 mOhm ESR |
| VREF | input | 1.2 V | reference; it draws about 0.43 uA (the limiter's threshold string, doc/design.md), so a source resistance R lowers VOUT by 1.5 x 0.43 uA x R |
| EN | input | 0 or VIN | high enables; low holds the pass device off |
| TRIM0-TRIM3 | input | 0 or VIN | trim code 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0; code 8 is nominal |

EN and the trim pins are static CMOS levels of the VIN domain; no second supply is needed.

## Operation

**Start-up.** When EN rises with VIN present, the bias starts and raises bgood. The soft-start
then pulls vea down to a replica of the pass and follower thresholds while the tracking node
is held at VIN, so C_z starts at its working voltage and the pass device turns on without a
kick. A latch then releases the ramp: the ramp node charges from VREF / R into C_ss, ss follows
it a follower's Vgs lower, and the amplifier follows the lower of ss and VREF, so VOUT ramps to
1.8 V. The ramp current and the limit scale with the same resistor, so the inrush stays below the
limit at every corner (startup_inrush, startup_settle). Until the start flag first falls after EN,
the limit is raised to ~1.45 times its value, so that a start into a full resistive load runs on
the ramp and not on the limit (startup_resistive_settle); a later short and its release see the
ordinary limit. If VOUT still holds part of its charge when EN rises, ss is held at the divided
output during the pre-charge and vea waits at the pass device's edge until the ramp reaches it, so
the start goes on from the charge left on the output (prebias_inrush, prebias_settle).

**Enable.** EN low turns every bias current off and pulls vg to VIN, holding VOUT off with VIN
present (enable_off). The start rows hold for EN rising after VIN is present. With EN tied to VIN
and a fast VIN ramp the ramp node starts from 0 V rather than its reset level, and at ss_hot the
output settles later than 60 us after VIN reaches 3.0 V: that start fails the settling row, and no
bench of the project runs it. A short EN toggle with VOUT charged restarts through the same sequence
(enable_toggle_inrush, enable_toggle_settle).
The toggle's inrush is the peak of the input current's mean over 200 ns; halving the bench's
maximum time step from 20 to 10 ns moves it 0.06% at ff_cold and 5% at tt (`signoff sim
signoff/shrivo.toml enable --corner ff_cold,tt -j 2` at commit 8bcb547, and the two decks of that
run rerun by ngspice with `tran 10n 500u 0 10n`).

**Regulation.** In regulation ss has charged past VREF and VREF alone sets the output. The
trim tree's NMOS halves are off, so the divider path carries only PMOS switches.

**Trim.** The four trim pins select one of 16 divider taps in steps of ~0.4 % over ~6 %
(trim_span, trim_step). The code is chosen once, at 27 C, 3.3 V and 10 mA, as the one whose VOUT
lies nearest 1.8 V, and held at every temperature and input (output_accuracy_mismatch). The trim
bench does the same on every simulated die: it reads codes 7-9 at 27 C and widens the window
only where 1.8 V lies beyond it, having checked that VOUT rises with the code; the span and the
steps are read over all 16 codes at each corner's temperature and input.

**Current limit.** A 1:1000 replica of the pass device senses the load; its drain is held at the
pass device's drain voltage down to VOUT ~1.1 V and at the sense node below that. Past a threshold
that falls linearly with VOUT, to 0.75 of its full value at VOUT 0, its current, mirrored in units
of the ramp current, pulls the soft-start's ramp node down, so the error amplifier regulates the
output at a lower ss with its own gain; a fast clamp lifts vea on hard shorts for the ~10 us that
the ramp node takes to come down. In that time the input current peaks at 201 mA (ss_cold) to
325 mA (ff_hot) into a 1 Ohm short from a 10 mA load (the release bench's short_peak_ma, run 20
of doc/failures.md); no row limits it. The limiter is silent up to limit_onset and
holds the output current above current_limit at every corner and on every simulated die
(limit_onset_mismatch, current_limit_mismatch). A short carries about three quarters of the limit
(limit_foldback), less than the soft-start ramp asks at the fast corners, so a released short
restarts on the ramp (release_inrush, release_inrush_mismatch, release_settle). A start into a
resistor of 45 Ohm or more reaches regulation within the settling row (startup_resistive_settle).
Its input current, which includes the load's 40 mA, fails the 100 mA of startup_inrush at ff_cold:
105.9 mA into 45 Ohm there, 89.1 mA at ff_hot (`signoff sim signoff/shrivo.toml startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 8` at commit 01426a9, the nominal dies).
A load that draws a fixed current at any output voltage and more than the short's current (43.5 mA
at ss_hot, `signoff sim signoff/shrivo.toml limit --corner ss_hot` on commit a03a900) can
hold the output down; resistive and supply-following loads cannot. The
limit loop (limiter_stability, over samples limiter_stability_mismatch) and the main loop while
limiting (limit_main_phase_margin, limit_main_gain_margin) keep their margins, and the limiter's
input error at the limit stays near zero (limit_balance). A load above the limit but below the
fast clamp's level (~1.7 times the limit) is held for the time the limiter's sink takes to bring
the ramp node from VIN to ss's level, tens of microseconds for a load just above the limit.

## Electrical characteristics

Every figure of the specification and of the project's own rows. The source column says where
a figure comes from: "extracted leaves" is the regulator on transistors with every leaf from the
project's own extraction of its layout (parasitic capacitance, parallel fingers merged), or a
leaf alone on its extraction; "model" is the Python model of model/regulator.py, parameterised
from block simulations at the same corner (see Model).

<!-- characteristics:begin -->
From the sign-off run of 2026-12-24 23:04 UTC at commit 3e56e8e (generated by scripts/results_table.py from spec/values.csv). Least and greatest are taken over every corner, condition and sample that the row runs; tt is the worst of its conditions at the typical corner.

| figure | limit | least | tt | greatest | unit | conditions | source |
|---|---|---|---|---|---|---|---|
| output_accuracy | <= 1.5 | 0.005 | 0.0175 | 0.0408 | % | output within 1.5% of 1.8 V after trim, 3.0-3.6 V in, 0.1-40 mA | extracted leaves |
| output_accuracy_mismatch | <= 1.5 | 0.0072 | 0.2234 | 0.2234 | % | the same with mismatch: code chosen at typical and 27 C, held at -40 and 125 C | extracted leaves |
| trim_span | >= 5.6 | 6.027 | 6.029 | 6.03 | % | output change from the lowest to the highest trim code (about +-3%) | extracted leaves |
| trim_step | <= 0.45 | 0.4251 | 0.4252 | 0.4252 | % | largest output change between adjacent trim codes (0.4% steps) | extracted leaves |
| psr_10k | >= 40 | 56.15 | 58.65 | 60.78 | dB | supply rejection at 10 kHz, 32 mA, 3.0 V input | extracted leaves |
| psr_2m | >= 30 | 51.36 | 51.94 | 54.02 | dB | supply rejection at 2 MHz (the buck's ripple), 32 mA, 3.0 V input | extracted leaves |
| psr_10k_stretch (stretch) | >= 50 | 56.15 | 58.65 | 60.78 | dB | stretch: supply rejection at 10 kHz | extracted leaves |
| phase_margin | >= 45 | 48.99 | 51.83 | 63.29 | deg | loop phase margin from 0.1 to 40 mA, ESR 5 to 50 mOhm | extracted leaves |
| undershoot | <= 50 | 16.73 | 21.58 | 26.56 | mV | undershoot on a 1 to 32 mA load step with 100 ns edges | extracted leaves |
| startup_settle | <= 60 | 28.12 | 38.67 | 54.31 | us | time from enable until the output stays within 1.5% of 1.8 V; EN rising with VIN already present, into 1 uF and the 0.1 mA load | extracted leaves |
| startup_inrush | <= 100 | 39.36 | 53.4 | 73.1 | mA | peak input current during start-up; EN rising with VIN already present, into 1 uF and the 0.1 mA load | extracted leaves |
| quiescent | <= 120 | 74.17 | 74.17 | 74.17 | uA | no-load quiescent current, taken from a transient | extracted leaves |
| current_limit | >= 40 | 71.98 | 87.18 | 104.6 | mA | load current the limiter allows before the output falls out of regulation | extracted leaves |
| limiter_stability | >= 45 | 67.99 | 78.18 | 93.33 | deg | phase margin of the current-limit loop while it limits into 10 and 1 ohm | extracted leaves |
| noise (stretch) | <= 50 | 28.57 | 34.38 | 42.73 | uVrms | stretch: output noise 10 Hz-100 kHz at 32 mA, from .noise with a noiseless reference | extracted leaves |
| offset_mean (stretch) (mean) | reported | -0.1306 | - | -0.1306 | mV | error amplifier offset before trim, mean of fixed-seed mismatch samples | extracted leaves |
| offset_sigma (stretch) (sigma) | reported | 2.524 | - | 2.524 | mV | error amplifier offset before trim, standard deviation over the same samples | extracted leaves |
| model_psr_10k | <= 3 | 1.16 | 1.46 | 1.996 | dB | the Python model's rejection at 10 kHz against the transistors' at the same corner | model |
| regulation_tt | <= 1.5 | 0.0175 | 0.0175 | 0.0175 | % | output within 1.5% of 1.8 V after trim at tt, 3.0-3.6 V in, 0.1-40 mA | extracted leaves |
| enable_off | <= 0.1 | 0.002045 | 0.002375 | 0.004487 | V | R3: VOUT with EN low for 200 us, VIN present, 0.1 mA load | extracted leaves |
| enable_toggle_inrush | <= 100 | 1.742 | 4 | 5.489 | mA | R3: peak of the input current's 200 ns mean after EN is low for 5 us with VOUT charged | extracted leaves |
| enable_toggle_settle | <= 60 | 0 | 0 | 0 | us | R3: time from EN's return until VOUT stays within 1.5% of 1.8 V, after a 5 us EN toggle | extracted leaves |
| psr_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the psr bench's operating point regulates (VOUT within 1.5%, bgood high, bias current in its band) | extracted leaves |
| psr_2m_margin | >= 45 | 51.04 | 51.83 | 54.02 | dB | R16: rejection of the buck's 2 MHz ripple at 32 mA, at both ends of the input and of the ESR | extracted leaves |
| psr_2m_margin_stretch (stretch) | >= 50 | 51.04 | 51.83 | 54.02 | dB | stretch: rejection of the 2 MHz ripple | extracted leaves |
| loop_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the loop bench's operating point regulates at every load | extracted leaves |
| step_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the step bench regulates and has settled before the step (VOUT within 1.5%, changing under 0.1 mV over 15-19.9 us, regulator current 20 uA-2 mA) | extracted leaves |
| noise_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the noise bench's operating point regulates | extracted leaves |
| offset_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the offset bench's operating point regulates in every mismatch sample | extracted leaves |
| limit_onset | >= 44 | 71.22 | 84.77 | 100.3 | mA | load at which the ramp node first falls 0.5 V below VIN, where the limiter's sink outgrows the ramp's 0.5 uA: silent over the whole load range | extracted leaves |
| limit_onset_mismatch | >= 44 | 67.2 | - | 75.98 | mA | R15: the limiter's onset over 30 mismatch samples: silent over the whole load range on every die | extracted leaves |
| current_limit_mismatch | >= 40 | 67.85 | - | 76.81 | mA | R15: the locked current_limit row over 30 mismatch samples | extracted leaves |
| limit_foldback | <= 0.8 | 0.7416 | 0.7574 | 0.7794 |  | R15: current into 1 Ohm over the load at 2 % low; the threshold folds back with VOUT to 0.75 of its value | extracted leaves |
| limit_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the limit bench starts regulating at 30 mA, from the bias's dead state as the solver's first guess | extracted leaves |
| limitloop_operating_point | >= 1 | 1 | 1 | 1 |  | R9, R12: the limitloop bench is limiting (VOUT 2% low), the limiter sinks at least 0.1 uA from the ramp node, bgood high | extracted leaves |
| limit_balance | >= -25 <= 25 | 0.3282 | 5.277 | 5.346 | mV | R19: A2's input error (sense less threshold) while limiting into 10 and 1 ohm; zero by unit counts where the sink equals the ramp's current, so the limiter's state is drawn | extracted leaves |
| limit_main_phase_margin | >= 45 | 114.8 | 131.4 | 155.1 | deg | R13, R19: the main loop's phase margin (Tian's injection at fb) while limiting into 10 and 1 ohm, at its last 0 dB crossing; where the limit loop holds its gain just under 0 dB, at the gain's peak | extracted leaves |
| limit_main_gain_margin | >= 10 | 48.38 | 50.41 | 53.11 | dB | R13, R19: the main loop's gain margin while limiting into 10 and 1 ohm, where its phase first falls through -180 deg | extracted leaves |
| release_operating_point | >= 1 | 1 | 1 | 1 |  | R11: the short-release bench regulated (VOUT within 1.5% of 1.8 V) before the short | extracted leaves |
| release_inrush | <= 100 | 55.48 | 66.22 | 79.04 | mA | R11: peak input current after a 1 Ohm short is removed (10 mA load, short held 50 us) | extracted leaves |
| release_inrush_mismatch | <= 100 | 72.58 | - | 86.47 | mA | R15: release_inrush over 30 mismatch samples: a released short restarts from the soft-start's ramp on every die | extracted leaves |
| limiter_stability_mismatch | >= 45 | 59.16 | - | 85.78 | deg | R19: the locked limiter_stability row over 30 mismatch samples, into 10 and 1 ohm | extracted leaves |
| limit_main_phase_margin_mismatch | >= 45 | 132.8 | - | 170.1 | deg | R19: the main loop's phase margin while limiting, over 30 mismatch samples | extracted leaves |
| startup_settle_mismatch | <= 60 | 52.94 | - | 56.45 | us | R20: the locked startup_settle row over 30 mismatch samples | extracted leaves |
| startup_resistive_settle_mismatch | <= 60 | 53.3 | - | 56.83 | us | R20: a start into 45 ohm over 30 mismatch samples: the first start's raised limit keeps it on the ramp | extracted leaves |
| startup_inrush_mismatch | <= 100 | 69.66 | - | 75.59 | mA | R20: the locked startup_inrush row over 30 mismatch samples | extracted leaves |
| startup_resistive_settle | <= 60 | 28.16 | 38.89 | 54.91 | us | R15: start into 45 and 90 Ohm (40 and 20 mA at 1.8 V): the foldback neither stops nor slows a start past the settling row | extracted leaves |
| release_settle | <= 60 | 33.69 | 44.21 | 59.74 | us | R11: time from the removal of a 50 us, 1 Ohm short until VOUT stays within 1.5% of 1.8 V (10 mA load) | extracted leaves |
| prebias_inrush | <= 100 | 40.58 | 60.31 | 82.45 | mA | peak input current on EN rising with VIN present, into 1 uF and the 0.1 mA load, with VOUT still at 0.3 to 1.5 V | extracted leaves |
| prebias_settle | <= 60 | 28.15 | 39.17 | 55.23 | us | time from enable until VOUT stays within 1.5% of 1.8 V, on the same starts | extracted leaves |
| prebias_inrush_mismatch | <= 100 | 75.4 | - | 83.88 | mA | prebias_inrush over 30 mismatch samples | extracted leaves |
| prebias_settle_mismatch | <= 60 | 53.79 | - | 57.3 | us | prebias_settle over 30 mismatch samples | extracted leaves |
| model_trim_step | <= 0.45 | 0.4251 | 0.4252 | 0.4253 | % | the model's largest output change between adjacent trim codes, (VREF + V_os) / beta(code) from the divider block | model |
| model_psr_2m | <= 1 | 0.023 | 0.035 | 0.072 | dB | R16: the Python model's rejection at 2 MHz against the transistors' at the same corner, at both ESRs | model |
<!-- characteristics:end -->

The drawn leaves alone, each on its own bench and extracted netlist (signoff/shrivo_leaves.toml):

<!-- leaves:begin -->
From the sign-off run of 2026-12-24 22:41 UTC at commit 3e56e8e (generated by scripts/results_table.py from spec/values.csv). Least and greatest are taken over every corner, condition and sample that the row runs; tt is the worst of its conditions at the typical corner.

| figure | limit | least | tt | greatest | unit | conditions | source |
|---|---|---|---|---|---|---|---|
| ea_op | >= 1 | 1 | 1 | 1 |  | the amplifier's operating point: supply current 20-40 uA, vea balanced at 1.2 V | extracted leaves |
| ea_gain | >= 60 | 70.11 | 74.59 | 76.29 | dB | the amplifier's DC gain at vea = 1.2 V | extracted leaves |
| ea_ugf | >= 500000.0 | 6.313e+05 | 8.042e+05 | 9.93e+05 | Hz | the amplifier's unity-gain frequency into C_z, C_vea and the follower's gate (gm over C) | extracted leaves |
| buf_op | >= 1 | 1 | 1 | 1 |  | the follower at 57 uA, the 32 mA point | extracted leaves |
| buf_vg_pole | >= 5000000.0 | 9.168e+06 | 1.103e+07 | 1.289e+07 | Hz | the vg pole into the pass device's 14 pF with the follower at 57 uA (R6: >= 3x the UGF) | extracted leaves |
| track_op | >= 1 | 1 | 1 | 1 |  | the pass device at 32 mA sets vg | extracted leaves |
| track_rz | >= 40 <= 80 | 49.33 | 56.15 | 64.33 | kOhm | R_z = M_z || R_p at the gate voltage of 32 mA (planned ~60 kOhm) | extracted leaves |
| bias_op | >= 1 | 1 | 1 | 1 |  | the beta multiplier in its running state from the zero-current guess: bgood high | extracted leaves |
| bias_current | >= 0.5 <= 2 | 0.6623 | 0.9726 | 1.49 | uA | the amplifier's bias sink into a diode load, 1.0 uA at tt | extracted leaves |
| ilim_op | >= 1 | 1 | 1 | 1 |  | the limiter silent at VOUT 1.8 V with the pass gate 1.0 V below VIN: under 0.1 uA into vea and out of the ramp node | extracted leaves |
| ilim_threshold | >= 0.54 <= 0.562 | 0.5538 | 0.5538 | 0.5538 | V | the limiter's threshold at VOUT 1.8 V, (ref / 10 + vout / 45) / (1/10 + 1/6 + 1/45) = 0.554 V by unit counts | extracted leaves |
| ss_op | >= 1 | 1 | 1 | 1 |  | the soft-start after its pre-charge, ss held at 0.6 V below fb: latch set, release and start high | extracted leaves |
| ss_ramp | >= 0.35 <= 0.7 | 0.4257 | 0.5092 | 0.6088 | uA | the ramp current into the ramp node, VREF / (2 R_ss): 0.5 uA at tt; the start rows were sized on its spread over the corners | extracted leaves |
| fb_op | >= 1 | 1 | 1 | 1 |  | the divider at trim code 8 with start low: 3-6 uA through it, fb within 0.003 of 2/3 of vout | extracted leaves |
| fb_ratio | >= 0.666 <= 0.6673 | 0.6666 | 0.6667 | 0.6667 |  | fb over vout at code 8: 62 units of 93 by unit counts | extracted leaves |
| fb_vin_share_2m | <= 0.001 | 5.877e-06 | 8.79e-06 | 1.369e-05 |  | fb's share of a VIN ripple at 2 MHz with vout held, on the divider's extraction (R18): a quarter of the 0.004 that the input pair puts on fb in the loop (doc/loop.md) | extracted leaves |
| pass_op | >= 1 | 1 | 1 | 1 |  | the pass array at 40 mA into 1.8 V and at 90 mA into 0.1 V, vg found by a sweep | extracted leaves |
| pass_ratio_40m | >= 990 <= 1010 | 1000 | 1000 | 1000 |  | the pass array's current over its replica's at 40 mA, the replica's drain held at vout (R17: one finger geometry, no bin between them) | extracted leaves |
| pass_ratio_short | >= 990 <= 1010 | 1000 | 1000 | 1000 |  | the same ratio into a short, vout and the replica's drain at 0.1 V, 90 mA | extracted leaves |
<!-- leaves:end -->

## Curves

The curves are simulated at tt and 27 C with every leaf from the project's own extraction of its
layout; doc/plots/curves.md names the run of each and its conditions, and doc/plots/ripple.md the
run of the ripple spectra.

![Supply rejection against frequency at 1 and 32 mA, 3.0 and 3.6 V](plots/psr.png)

![Phase margin against load at both ends of the ESR](plots/phase_margin.png)

![Start-up: VOUT and input current after EN rises](plots/startup.png)

![Load step 1 to 32 mA and back](plots/load_step.png)

On the unloading edge VOUT rises 27.9 mV above its value 59 us later (overshoot_mv at tt, ESR
5 mOhm, from `signoff sim signoff/shrivo.toml step --corner tt --samples 0` at commit eb7e2f3;
36.0 mV at ss_hot): no path in the regulator sinks current, so the edge is set by the load and the
divider discharging the 1 uF, at about 1 mV/us.

![Output noise density](plots/noise.png)

![Output ripple spectrum from the model, 2 MHz triangle at 3.0 and 3.6 V](plots/ripple.png)

![The drawn leaves: pass array, divider, tracking branch; amplifier, buffer, bias, limiter, soft-start](leaves_layout.png)

## Model of errors and noise

model/regulator.py computes the output's errors and noise from the blocks' small-signal
parameters. benches/model.py (the model bench) first solves the whole regulator at 32 mA and
the run's input on transistors, then simulates each block alone at that operating point: the
amplifier's transconductance, output admittance and supply current with vea held; the tracking
branch's admittance; the follower's gain and its share of the ripple into the pass gate; the
pass device's gm, gds and supply transconductance; the divider's ratio, its output impedance, its
load and the VIN ripple that its tree couples onto fb; the amplifier's input admittance and the
current its input pair drives into fb per volt of VIN. The model solves fb from the divider and
the amplifier's input, composes the blocks into the loop gain L, the ripple share k and the
rejection above, and compares the rejection with the transistors' at 10 kHz (model_psr_10k) and
2 MHz (model_psr_2m) at both ends of the ESR.

VIN's ripple on fb enters k through the amplifier's gm. The model first read ~10 dB too much
rejection at tt without the tree's coupling (doc/failures.md, F16), and 1.2 dB too much at 2 MHz
without the input pair's current into fb once the tree no longer coupled VIN (F27).

Output noise is the amplifier's input-referred noise and the divider's noise at fb, added in
power and shaped by L / (beta (1 + L)); the bench prints it beside the transistors' .noise. The
output voltage at each code is (VREF + V_os) / beta(code), with V_os the amplifier's offset
where its output current crosses zero and beta(code) from a sweep of the divider block; from it
the model gives the trim error after choosing the nearest code, the span and the steps
(model_trim_step). With one divider step drawn as a single unit instead of four, a planted
fault (tests/faults/trim_quad_single.patch) that fails trim_step on transistors, the model's step
reads 1.60 % at every corner instead of 0.43 %, and its trim error at tt 0.79 % instead of
0.02 %; the sign-off's fault check trim_quad_single_model judges it on model_trim_step (run 8 of
doc/failures.md).

The long ripple spectra come from the same code path: `make ripple` runs the model bench at tt
for 3.0 and 3.6 V and passes a 10 ms record of a 2 MHz triangle of 20 mV peak to peak through the
model's transfer (model/ripple.py); the tones and the run are in doc/plots/ripple.md. The model
bench runs a 10 us record of the same triangle in every sign-off.

## Application notes

**Output capacitor.** 1 uF ceramic with an ESR of 5-50 mOhm; both ends are judged for rejection
and phase margin. The ESR zero sits above the loop's crossing at both ends.

**Trim procedure.** With the part at 27 C, 3.3 V in and 10 mA load, step the code and keep the
one whose VOUT lies nearest 1.8 V; hold it in the trim pins' levels. The accuracy row holds that
code over -40 to 125 C, 3.0-3.6 V and 0.1-40 mA.

**Ripple.** The rejection falls from its 10 kHz value as the loop's gain falls, is least near the
loop's crossing, 36.0 dB at 112 kHz (ss_cold, 3.0 V, 5 mOhm, psr_min_db of run 11), and rises again
to its 2 MHz value; above the crossing it rests on k and on C_out. A buck with more ripple at 2 MHz scales the
output ripple in proportion (doc/plots/ripple.md).

**What is not met or not built.** Every row of the five corners, stretch rows included, is met on
the extracted leaves, and so is every row over mismatch samples. The top cell's wiring is not drawn: vg and fb keep their wire
estimates. The output monitor (an unload sink, active discharge and power-good) is not built.
