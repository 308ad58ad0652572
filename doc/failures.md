# Design failures and attempts at missed limits

Each entry gives what failed or was tried, the figure (with the bench, corner and run that gave
it), the cause and the fix. The newest entries are at the end of each section.

Runs named here: "run 1" is the first whole `signoff run signoff/shrivo.toml` of 2026-12-22 (commit
1b2b9a2 with the pending list of that day); "run 2" the whole run on commit b6cad6b; "run 3" the
whole run on commit 48a8dda (the limit bench on a load ramp); "run 4" the whole run of both
configurations, signoff/shrivo_core.toml and signoff/shrivo.toml, by `bash .ci/run` on a fresh
clone of 3c9c682 (the limit loop's lag, the start pre-charge, the drawn core); "run 5" the same on
a57cdff (the model, the faster trim bench); "run 6" the same on the commit that the README's
tables named before (b4f87bc); "run 7" the same on f90dbb1; "run 8" the same on 3d98aa8; "run 9" the
same on 98b5dc1; "run 10" the same on 90b2312 (SIGNOFF FAIL, F28); "run 11" the same on 08065db; "run
12" the same on 5f7788f, the first with every leaf extracted (SIGNOFF OPEN, three rows pending);
"run 13" the same on b264de1; "run 14" the same on aace3cf (SIGNOFF FAIL, F43); "run 15" the same
on fe019ba (its spec check 1479 s, stopped in the fault check, whose dead_startup ran the psr bench's
twenty runs on one thread at ~70 s each; F44); "run 16" the same on be3c0d7 (exit 2: dead_startup not caught, F44); "run 17" the same on df27536;
"run 18" the same on b89923b, in a clone beside ../shared (SIGNOFF OPEN, F48); "run 19" the same on
ef5e07b (30 min 59 s); "run 20" the same on the commit that the README's tables name. Block benches
are `python3 benches/blocks/run.py DECK CORNER` on the commit named; `signoff sim` runs are one
bench at one corner.

## Design failures

### F1. The limiter leaked into vea below its limit (regulation lost at 125 C)
- Figure: run 1, current_limit 32.5 mA at ss_hot (limit 40); output_accuracy 3.58 % at ss_hot and
  3.51 % at tt 125 C with mismatch; psr, noise and 6 phase-margin runs at ss_hot stopped by their
  operating-point check. benches/blocks/ldo_op.sp at ss_hot (1b2b9a2): VOUT 1.797 V at 0.1 mA,
  1.768 V at 32 mA, 1.744 V at 40 mA, with the limiter sourcing 2.3 uA (32 mA) and 4.0 uA (40 mA)
  into vea while its sense node sat 0.14 V below the threshold.
- Cause: the comparator A2 is a weak-inversion pair; at 125 C (nUT ~48 mV) its vt side still
  carried ~4 % of the tail 140 mV below the threshold, and the 1:15 mirror made that microamps.
  The amplifier sinks it only with an input error of i / gm = 16-29 mV.
- Fix: a dead zone, MNZ, a 0.5 uA sink on the vt side's diode node: nothing reaches the output
  mirror until the vt side carries a quarter of the tail. ldo_op.sp at ss_hot (b6cad6b): VOUT
  1.7999 V at 0.1 mA to 1.7997 V at 40 mA, limiter current < 1 nA; `signoff sim ... limit --corner
  ss_hot`: limit 53.2 mA.

### F2. The PMOS-only trim tree opened during the start (inrush at tt)
- Figure: `signoff sim ... startup --corner tt` with the new soft-start (before the fix): inrush
  95.3 mA at tt; benches/blocks/ss_start.sp at tt: fb/VOUT ~1 (not 2/3) below VOUT ~1.1 V, then
  VOUT rising from 1.16 to 1.60 V in 5 us at 93 mA.
- Cause: the tree's PMOS switches (gate 0 V) conduct only with the taps above their |Vth|; below
  that fb followed VOUT through C_ff and the switches' junctions, so the loop raised VOUT only to
  about ss, and when the tree closed it pulled VOUT up by half as much again at once.
- Fix: each switch is a transmission gate (W=2 L=0.5 NMOS beside the W=20 PMOS). ss_start.sp at
  tt: fb = 2/3 VOUT through the whole ramp, inrush 53-58 mA. Left open: with its gate at VIN, the
  selected path's NMOS is a fully-on nfet_g5v0d10v5 in the fb path, which R9's fix rules out
  (the kit reads its noise low). Closed by R11: the NMOS halves are on only while the start flag
  is high, so none is on in regulation.

### F3. Soft-start ramp from the bias current (R2 not built)
- Figure: run 1, startup_settle 145 us at ss_cold (limit 60); startup_inrush 105.6 mA at ff_cold
  (limit 100).
- Cause: the first cut mirrored the beta multiplier's current into the ramp capacitor, the spread
  R2 warned of.
- Fix: the R2 soft-start (cells/shrivo_ss.spice): VREF / R_ss on res_high_po through an OTA, a
  2:1 mirror into 9 MIM units, and the clamp ss <= fb + ~38 mV. Run 3: startup_settle 27.0-50.7 us
  at every corner (met); startup_inrush 55.3-80.7 mA at tt and the slow corners, 100.4 and 104.6 mA
  at ff_hot and ff_cold (A1).

### F4. The ramp mirror's output conductance made the ramp fast
- Figure: ss_start.sp, ramp 12 % fast at tt and 37 % at ff_cold against VREF / (2 R_ss C_ss).
- Cause: MPO (L=2) sits at Vsd ~2.5 V during the ramp against the diode's ~1.2 V; gds/ID of
  pfet L=2 is 0.06-0.09 /V (sizing/tables).
- Fix: L=4 units (0.024-0.045 /V); ff_cold ramp then within ~5 % of the hand value.

### F5. Narrow-width mirrors in the limiter (820 mA into 1 Ohm at ff_cold)
- Figure: benches/blocks/ilim_short.sp at ff_cold (before the fix): 823 mA into 1 Ohm, the limiter
  sourcing 8.0 uA; device listing: MP6 (W=2) 1.05 uA, MP7 (one W=30 device) 8.0 uA, a ratio of 7.7
  not 15; Vth 1.036 V against 1.097 V. The A2 tail (one W=6 device against a W=3 diode) carried
  1.45 uA for 1.7 uA.
- Cause: narrow-width Vth shift between a W=2 diode and a W=30 output in moderate inversion; the
  8 uA full scale was below the amplifier's sink, so the amplifier won.
- Fix: every mirror in the limiter of equal fingers (m=), or the diode's width at twice its length
  for a half current. ilim_short.sp at ff_cold: 89 mA into 1 Ohm (1:15), 94 mA (1:10); tt 70 mA.

### F6. The start flag's fast fall pushed VOUT up at the end of the start
- Figure: benches/blocks/ss_start.sp at ff_cold: VOUT 1.8262 V at the end of the start against
  1.8136 V with the trim tree's NMOS halves left on; with the tree alone, a 10 ns fall of the flag
  dipped fb by 33 mV, and a 5 us fall still by 10 mV once the gate lines snapped at ~1.7 V.
- Cause: the NMOS gates couple into the taps as they turn off.
- Fix: the start flag falls through a ~50 nA sink (~12 us), and the gate drives pass the flag itself
  down to 0 V: VOUT 1.8146 V.

### F7. The pre-charge latch stuck half set
- Figure: `signoff sim ... startup --corner ff_cold`: 184.9 mA of inrush.
- Cause: the latch itself opened the replica stack that stops the pull-down, so the trip ended as
  the latch began to flip; it rested at ~1.8 V with the pull-down half on. Separately, the bias
  overshoots at bgood and the first pull-down reached ~400 uA (109.0 mA at ff_hot, x dragged to
  2.98 V).
- Fix: the replica stack is switched by the start flag, not by the latch; the pull-down's ceiling
  is 31-60 uA (its enable switch at L=4): 77.2 mA at ff_cold.

### F8. The limit loop's lag let a hard short through
- Figure: benches/blocks/ilim_short_release.sp at ff_cold, lag without a clamp: 280 mA for 0.7 us
  while C_f charged.
- Cause: the lag delays the limiter's answer to a step by ~0.3 R_f C_f.
- Fix: a fast clamp of unfiltered s against 1.6 vt. With a 1 uA clamp tail (7.5 uA out) the peak
  was 221 mA; with 2 uA, 195 mA (ff_cold) and 188 mA (ff_hot), for ~1 us.

### F9. The fast clamp leaked at 125 C
- Figure: limit bench at ss_hot: onset 46.1 mA (55.7 mA at ff_hot); the clamp's threshold side
  carried 24 nA with s at the threshold, 40 % of the limiter's output there.
- Cause: weak-inversion tail of the clamp's pair at 125 C, mirrored 1:10.
- Fix: a 0.25 uA dead zone on the clamp's side (MNZC): onset 49.8 mA (ss_hot), 58.7 mA (ff_hot)
  in block runs.

### F10. A released short started above 100 mA
- Figure: `signoff sim ... release --corner ff_cold`: 105.4 mA, with 104.6 mA into 1 Ohm; the
  limit bench read 83.1 mA at 2 % low and 105.1 mA into 1 Ohm.
- Cause: in a short the pass device has 3.5 V across it against the replica's ~2.4 V (its drain is
  held at ~1.15 V), so channel-length modulation puts 1.26x the limit into the short, and that
  current still flows at the instant the short is released.
- Tried: a foldback (below VOUT = 4/15 VREF a 0.1 uA sink lowered the threshold by ~12 %): 94.9 mA
  at release, but its comparator on VOUT added a second high-gain loop to the operating point and
  the trim bench's .op landed in false states (VOUT 1.1-1.2 V at 10 mA, tt). Reverted.
- Fix: the threshold from 5/15 to 5/16 of VREF. Onset 44.4 mA at ss_hot, release 99.1 mA and
  98.8 mA into 1 Ohm at ff_cold (`signoff sim`); both rows hold with under 1 mA to spare, since one
  threshold sets both and their ratio (2.23) nearly fills what the rows allow (2.27).
- Closed by the second limiter (doc/design.md, shrivo_ilim; F19-F23): the replica's drain follows
  VOUT to the sense node and the threshold folds back with VOUT, so a released short restarts on
  the soft-start's ramp and the onset is set apart from it.

### F11. Latch-up and contact rules in the first drawn core
- Figure: Magic DRC of the first layout: 33 places more than 15 um from a tap (LU.2, LU.3; 26 P
  and 7 N diffusion) and 120 contacts with no metal over them (m1.4), M_z's inner nodes among them.
- Cause: taps only under each 20 um row; metal drawn only where a bus needed it.
- Fix: a tap ring around every row; metal over every contact. DRC clean in Magic and KLayout.

### F12. A core bench read zero follower current
- Figure: benches/core/buf.sp read 0 A through the follower.
- Cause: ngspice takes a node named gnd as ground, inside a subcircuit too.
- Fix: the bench reads the follower's current as the supply current less ib.

### F13. Operating points in the start latch's metastable balance
- Figure: the whole sign-off's trim runs (run 4's first attempt): VOUT 0.82-1.24 V at some codes and
  loads at every corner, and up to 43 % error with mismatch; `signoff sim ... trim --corner tt`.
- Cause: the pre-charge latch adds DC solutions. Under signoff's ngspice settings (ngbehavior=hsa),
  .op either lands on the latch's metastable balance (charged ~1.45 V, ss half reset), a true but
  unstable solution, or fails and falls back on a 10 us transient that ends mid-start (49.8 mA into
  the output capacitor at 1 mA load). Before the pre-charge the same runs were clean.
- Fix: every .op deck and the trim bench check the latch after .op, and where it is not set they take
  that operating point, and the following analyses', from a 300 us start from the rails (ngspice's
  optran with Newton skipped); the fallback is also set to 300 us, and a .nodeset puts the latch in
  its set state. The trim bench runs KLU, so the slower operating points keep it at ~1.5 min a run.

### F14. The psr bench measured the disabled regulator at 1 mA
- Figure: `signoff sim ... psr --corner tt --at vdd=3.0 --at esr=0.05 --at iload=0.001`, the
  light-load supply rejection curve: op_ok 0, VOUT 50 uV, bgood low, psr_10k_db 104.2.
- Cause: at 1 mA .op fails Newton, gmin and source stepping and falls back on the transient operating
  point, which holds each source at its time-0 value: EN low and the load off, from the pwl shapes
  of the deck's start check. At 32 and 40 mA Newton converges and the fallback is never reached.
- Fix: after its start check the bench sets EN's and the load's pwl to their dc values, so any
  fallback regulates at the load under test: op_ok 1 at 1 mA, psr_10k_db 47.2; at 32 mA the
  figures are unchanged (49.161 and 38.022 dB).

### F15. The trim bench outgrew the time of a sign-off
- Figure: run 4 (`bash .ci/run` on a fresh clone of 3c9c682) took 36 min 5 s against 30; the trim
  bench's 95 runs took 60-160 s each for their 44 operating points.
- Cause: after each trim code ngspice's Newton does not converge from the last solution within its
  iteration limit, even in a .dc sweep (the tree's inverters swing rail to rail), and falls to gmin
  stepping: ~2.5 s an operating point. Raising the limit (itl2 200, 500) made it slower, and a shunt
  on every node (rshunt 1e10, 1e12) did not help, so no node floats.
- Fix: the codes and the loads are .dc sweeps, the pick reads codes 7-9 and widens the window
  only where 1.8 V lies beyond it (all 16 at tt without mismatch, where they are the span), and
  the pick, the span and the hold run in one deck, each sweep after the first from a `reset`
  (which keeps the sample's mismatch). The hold's loads start at 10 mA: a fresh operating point
  at 0.1 mA and 3.0 V failed every DC method at tt and fell back on the 300 us transient, whose
  VOUT had not settled (1.79953 V against 1.79983 V from the sweep), which is where run 4's tt
  output_accuracy of 0.0261 % came from; the bench now reads 0.0182 % there. A mismatch sample
  takes ~35 s instead of ~100 s, a corner 75-95 s; every other trim figure at the five corners and
  sample 1 is unchanged.

### F16. The model read 10 dB more rejection than the transistors
- Figure: the model bench at tt (3.3 V, 32 mA) on its first cut: 58.6 dB at 10 kHz against 48.7 dB
  on transistors, and 54.1 against 39.0 dB at 2 MHz.
- Cause: the divider block was driven only at VOUT. On transistors fb carries VIN ripple of its own,
  through the trim tree's n-wells and switch capacitances (fb / VOUT read 0.21 at 10 kHz instead of
  2/3), and the amplifier's gm turns it into current at vea, which raises the ripple share k past 1.
- Fix: the divider block is also driven at VIN, and its transfer to fb enters k through the
  amplifier's gm. The model then reads 49.00 against 48.72 dB at 10 kHz and 38.84 against 39.02 dB
  at 2 MHz.

### F17. The sign-off still took over 30 minutes
- Figure: run 5: `bash .ci/run` on a fresh clone of a57cdff with an empty HOME ended SIGNOFF PASS
  on both configurations in 30 min 22 s: the regulator's rows 1451 s (the trim bench 113 of its
  185 run-minutes, eight runs at a time), its planted faults 247 s, the core's sign-off 2 min before
  them.
- Cause: the runs share four physical cores as eight threads, so a run under full load takes
  about twice its time alone, and the core's sign-off and the regulator's ran one after the other.
- Fix: the core's sign-off runs beside the regulator's; a mismatch sample's hold continues from its
  pick without a reset; the short-release bench ends 100 us after the release instead of 180 us
  (release_inrush 99.076 mA and release_settle 47.572 us unchanged at ff_cold and ss_hot,
  `signoff sim ... release --corner ff_cold,ss_hot`). Run 5 already had the enable bench at 50 ns
  steps instead of 10 ns (toggle_inrush 0.641 and 0.724 mA at tt and ff_cold against run 4's 0.630
  and 0.729 mA).
- Result: run 6 took 28 min 7 s. Run 7, the same benches on f90dbb1, gave every value of run 6
  and took 31 min 43 s: the trim bench's runs took 127 run-minutes instead of 113 and the faults
  334 s instead of 250, on an otherwise idle machine. KLU in the trim bench's deck was tried for a
  further cut and was several times slower (a mismatch sample over 10 min against 70 s), so it was
  not taken. The half-hour is not held with margin; the trim bench's operating points (F15) remain
  the place to cut.

### F18. Every operating point of the trim bench started from the rails
- Figure: `signoff sim signoff/shrivo.toml trim --corner tt` on cd76cd3: 58 s for 28 operating
  points, each ending in gmin stepping. A pass device in a loop closed by an ideal amplifier shows
  the same thing: the .dc sweep over a 1 % load change needs gmin stepping at every point under the
  sign-off's `ngbehavior=hsa`, and at the first point only without it.
- Cause: with ngspice's HSPICE compatibility, a .dc sweep solves each point from the rails (the
  full operating-point procedure from the junction guesses), not from the point before. F15's
  reading, that Newton fails from the neighbouring solution because the tree's inverters swing,
  was wrong. From nodesets near the answer, Newton converges in a few iterations, but stops at the
  default 1e-3 of a node's voltage: VOUT read up to 27 uV off at code 0.
- Fix: a first deck solves 27 C, 3.3 V, 10 mA and code 8 from the rails and lists its node
  voltages, all but the trim tree's inner nodes. In the bench's deck each nodeset is a parameter,
  and every group of points (the span, each supply of the hold) starts with an operating point at
  its first point, whose voltages become the nodesets (alterparam, then reset). The sweeps run at
  reltol 1e-6. At the five corners every trim figure is unchanged; a corner takes ~20 s instead of
  60-90 s and a mismatch sample ~12 s instead of ~35 s (`signoff sim ... trim --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 4`, 3 min 51 s against 9 min 20 s on cd76cd3).
- Found with it: some samples' hold points had come from the transient fallback, which had not
  settled, at 1 mA or 0.1 mA. Sample 3 of ss_cold at 27 C read error_pct 0.2291 %, now 0.0794 %,
  and sample 1 of tt at 27 C 0.0137 %, now 0.0125 %; the other points agree within 0.1 uV.
- Result: run 8 took 8 min 50 s (the regulator's rows 432 s, its faults 93 s); the 95 trim runs
  took 21.5 run-minutes, read from their folders' file times. Every value in the README's and the
  datasheet's tables is the same as in run 6.

### F19. A released short rode the foldback line instead of the ramp
- Figure: benches/release.sp at ff_cold through `python3 benches/blocks/run.py` on the first
  foldback (threshold 0.60 of its value at VOUT 0, drain hold of one NMOS-pair amplifier; the work
  tree before commit 1a8314d): 81.7 mA after the release, with the limiter sourcing
  4-6 uA until VOUT reached 1.5 V; at VOUT ~1.1 V the replica's drain jumped from s to VOUT and
  the input current from 71 to 80 mA.
- Cause: the short's current, 58 mA, was below what the soft-start ramp asks at ff_cold (~63 mA
  into C_out plus the load), so the clamp held ss at fb + ~38 mV and the recovery followed the
  foldback line up to where it meets the full limit; below 1.1 V the replica read high, since its
  drain rested at s while VOUT was above it.
- Fix: see F21 for the foldback's depth; the drain hold's jump stays (F20) and costs ~2 mA.

### F20. The drain hold's PMOS half
- Figure: `signoff sim signoff/shrivo.toml limit --corner tt` with a PMOS pair beside the NMOS
  pair, its drain on vc: rd 0.69 V into 1 Ohm against s 0.45 V, since the pair's drain conducted
  backwards once vc stood a threshold above VOUT. Routed through the NMOS half's mirror, rd
  followed VOUT to s + 30 mV; but a plain `op` of the regulator at tt, 40 mA (the loop bench's
  deck, `python3 benches/blocks/run.py` on commit 6e1c208) then failed gmin and source stepping
  and fell back on a transient that had not settled (loop_operating_point 0 at tt, 5 mOhm, 40 mA,
  regulator current 9.8 mA). Without the PMOS half, or without the foldback, true gmin stepping
  converged.
- Cause: not found; the PMOS half's two mirrors add a high-gain path that is active while the
  solver walks VOUT up from 0 V.
- Fix: the NMOS pair alone, and a 0.1 uA pull-up on vc that turns XMNC fully on where the pair's
  tail starves (VOUT below ~1.1 V): rd rests at s there. All 70 loop points and 10 limitloop
  points then check good (`signoff sim signoff/shrivo.toml loop limitloop --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`).

### F21. A deep-set short current became the release current
- Figure: `signoff sim signoff/shrivo.toml release --corner ff_cold` with the threshold at 0.81 of
  its full value at VOUT 0: short 85.5 mA, release_inrush 85.7 mA; the limit bench's foldback
  (short over 2 %-low load) was 0.91-0.95, not 0.81, since in a short the replica's drain rests
  at s and the limiter sits deeper in its knee.
- Cause: a short current above the ramp's demand carries on into C_out at the release, so the
  release reads the short's own current.
- Fix: 8, 4 and 22 units (0.65 of the full threshold at VOUT 0): foldback 0.70-0.73, short
  67.8 mA and release_inrush 83.2 mA at ff_cold, where the ramp sets the release; ten samples
  read 77.2-85.6 mA, sigma 2.8 mA (`signoff sim ... release --corner ff_cold --samples 10`).

### F22. An ideal load held the folded-back regulator below ground
- Figure: `signoff sim signoff/shrivo.toml step --corner tt` on 1a8314d: .op converged through
  gmin stepping to VOUT -10.8 V, vea 3.21 V, vg at VIN; undershoot read 1803 mV.
- Cause: the threshold's VOUT string takes vt below 0 once an ideal current source pulls VOUT
  below ground, the limiter turns the pass device off, and that state is a dc solution.
- Fix: XMCL, an NMOS diode from ground to the string's first node, held vt above ~0.27 V: step
  at tt and ss_hot regulated (op_ok 1, undershoot 21.8 and 26.5 mV). That floor still lay below
  a 40 mA load's limit at ss_hot, and .op of the loop bench there at 30 and 40 mA fell back on
  the transient (the sign-off's note, `bash .ci/run` on a fresh clone of 1acc298). XMCL became a
  follower from vin with its gate on the limiter's NMOS bias, which holds the node above ~0 V and
  vt at its short-circuit value: those points converge, and the short's current rises by under
  1 % (short_ma 43.9 against 43.5 mA at ss_hot, `signoff sim ... limit --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot`).

### F24. Operating points that still fall back on the transient
- Figure: `signoff sim signoff/shrivo.toml loop step noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0` on the limiter of F22's fix: .op falls back on the 300 us transient at the loop
  bench's ff_hot 30 and 40 mA points (both ESRs), the noise bench at ff_hot and the step bench at
  ss_hot; on eb7e2f3 the same three benches converged at those points. Every one of them passes
  its operating-point check (VOUT within 27 mV of 1.8 V, the regulator current 81-269 uA, the
  step bench's VOUT changing by 0 V over its last 5 us before the step).
- Cause: not found; the limiter's drain hold and foldback add high-gain paths that the solver's
  gmin and source stepping walk through.
- Left: the rows at those points are judged on the transient's state, which their checks show
  settled; a further cut would give the decks nodesets of the limiter's nodes.


### F23. The limit loop's lag against the main loop's gain while limiting
- Figure: `signoff sim signoff/shrivo.toml limitloop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`,
  worst of 1 and 10 Ohm:

  | R_f, C_f | p_f | limiter_stability | main loop's peak gain while limiting |
  |---|---|---|---|
  | 476 kOhm, 3.64 pF | 92 kHz | 54.9 deg (ff_hot) | -5.9 dB (ss_hot) |
  | 476 kOhm, 5.46 pF | 61 kHz | 67.2 deg (ss_hot) | -3.6 dB (ss_hot) |
  | 571 kOhm, 3.64 pF | 77 kHz | 69.0 deg (ff_hot) | -4.4 dB (ss_hot) |

- Cause: the sense resistor is 30 % above the first cut's, so the limit loop crossed higher, near
  1 MHz at ff_hot among the vg poles; a lower lag moves the crossing down but leaves more of the
  main loop's own gain where the limit loop stops suppressing it.
- Fix: 12 units into two MIM units (the last row). The main loop's gain while limiting peaks at
  420-530 kHz with a phase within 20 deg of 0 and reaches -180 deg only some 50 dB down.

### F25. Planted faults that no longer applied
- Figure: `bash .ci/run` on a fresh clone of 1acc298: SIGNOFF FAIL, the faults trim_quad_single,
  trim_quad_single_model and drain_hold_fixed ended in errors, since their patches no longer
  applied (every other item passed; 21 min 10 s).
- Cause: mult on the divider's quads changed the lines that trim_quad_single's patch names, and
  drain_hold_fixed was written against the drain hold's PMOS half (F20).
- Fix: both patches made again against the cells; drain_hold_fixed then reads limit_foldback
  0.88-0.93 at the five corners (`signoff sim ... limit` on a patched clone), against 0.8.

### F26. The trim tree's open switches carried VIN onto fb
- Figure: run 9, psr_2m 35.85 dB at ff_cold (3.0 V, 50 mOhm) and 38.0 dB at tt; the psr bench's
  |vg / VIN| 1.25 at tt. benches/blocks/psr_nodes.sp at tt on the cells of b436486: fb carries 0.145
  of VIN at 2 MHz against VOUT's 0.018, vea 1.97 and vg 1.62.
- Cause: an open PMOS switch of the tree has its gate at the trim buffer's high level, which was
  vin, and is in accumulation: 31 fF to its n-well (W=20 L=0.5, benches/blocks/run.py at tt), and
  the well is tied to a tap. Fifteen of them put ~0.47 pF from VIN onto the divider, whose taps sit
  at ~25 kOhm at 2 MHz. The amplifier's gm turned fb's ripple into current at vea, lagging through
  vea's half-capacitive impedance (R16). The start flag, resting at ~0.7 MOhm on its 50 nA sink,
  added 0.14 of VIN on the NMOS gate lines.
- Fix: the PMOS gates are driven from vout by two more inverters a trim pin, and a keeper holds
  start at ground below ~1.5 V. The same deck reads fb 0.0034, vea 1.016, vg 1.003 and start
  0.004 of VIN; psr_2m is 52.9-55.8 dB over the five corners, 3.0 and 3.6 V and both ESRs
  (`signoff sim signoff/shrivo.toml psr` on a0dbaa7, 20 runs).

### F27. The model missed the current that the input pair drives into fb
- Figure: `signoff sim signoff/shrivo.toml model --corner tt` on the cells of F26's fix, before the
  model's change: psr_2m_model_db 52.56 dB against 53.75 dB on transistors (50 mOhm), 1.2 dB apart.
- Cause: the model's divider block drove fb from VOUT and VIN but held fb against the amplifier, so
  it missed the current that the input pair's wells and drains, riding on VIN through the tail and
  the folding nodes, drive into fb (0.004 of VIN there), and the amplifier's loading of fb. Its
  tracking block held M_z's gates at a quiet vg, where they ride on VIN. Once the tree no longer
  coupled VIN, these terms were the largest left.
- Fix: the blocks deck measures the amplifier's input admittance and its input current per volt of
  VIN with fb held, and the divider's output impedance; fb is their node equation. The tracking
  block's vg follows VIN. The model then reads within 0.44-0.52 dB of the transistors at 2 MHz at
  the five corners (`signoff sim signoff/shrivo.toml model` on a0dbaa7).

### F28. The start keeper cost the loop bench its operating point at ss_hot, 40 mA
- Figure: run 10, SIGNOFF FAIL: loop_operating_point 0 at ss_hot, 40 mA, both ESRs; every other
  row and fault passed. The bench's op check read VOUT 1.007 V and a regulator current of 15.5 mA.
- Cause: with start's keeper, .op failed gmin and source stepping there and fell back on the
  300 us transient, which ended mid-start: start still high, ss at 0.715 V on the clamp above fb,
  and VOUT charging at 15 mA under the folded limit beside the 40 mA load. Without the keeper, .op
  had converged at that point.
- Fix: the decks that take an operating point in regulation give start and the keeper's output
  their regulating levels as .nodeset (start 0 V, keep at VIN), beside the start latch's. `signoff
  sim signoff/shrivo.toml loop psr step noise iq limit limitloop release model --samples 0` at the
  five corners then met every row; .op still falls back on the transient at the loop bench's ff_hot
  30-40 mA points, noise at ff_hot, psr at ff_hot 3.6 V and limitloop at ss_cold 10 Ohm, each
  passing its operating-point check (F24).

### F29. The divider's trim lines crossed the tap buses
- Figure: benches/core/fb.sp on the extraction of the first drawn shrivo_fb (a local `signoff run`
  of the drawn-leaf configuration on a commit that was not kept): fb_vin_share_2m 0.0017-0.0020 at
  tt, ss_cold and ff_hot, against the row's 0.001. The schematic's share is ~1e-5.
- Cause: the trim buffers' NMOS sat in a row below the divider, so the VIN-level lines (tp, tn and
  the start-gated tpn, tnn) ran their met3 spines over every tap bus, each crossing a few fF from
  a 3.3 V line onto a tap of ~100 kOhm.
- Fix: the buffers' NMOS beside their PMOS at the top of the cell, so that no VIN-level line
  crosses the taps: 1.1-1.5e-4 at the same corners on that cut. The present layout keeps every
  VIN-level net out of the divider and tap region from the start.

### F30. On the extracted leaves .op fell back on an unsettled transient
- Figure: `signoff sim signoff/shrivo.toml psr loop --corner tt` on the cells of df3cc2a, every
  leaf extracted: loop_operating_point 0 at 0.3 mA, 5 mOhm (VOUT 1.80001 V, regulator current
  15.5 uA against ~72 uA); .op fell back on the transient at 4 of 21 points, against none with
  only the amplifier, buffer and tracking branch extracted. The whole run on f6fde19 still missed
  psr_operating_point at ss_cold 3.6 V, loop_operating_point at tt 1 mA and
  offset_operating_point in two samples.
- Cause: gmin and source stepping fail at points that move with any small change of the netlist
  (swapping one extracted leaf for its schematic, or adding a 0 V probe, moved the outcome either
  way), and the 300 us trapezoidal transient then ends before the regulator settles: at ss_cold
  3.6 V a 2 ms trapezoidal transient and a 300 us one integrated by gear both read 114.7 uA where
  the 300 us trapezoidal one read 11.6 uA.
- Fix: the regulator's decks add a 1 TOhm shunt on every node (`.option rshunt=1e12`, at most
  3.3 pA into a node), with which gmin stepping converged at the first point in 2 s; where VOUT or
  the regulator current is still off regulation, the deck solves again by gmin stepping without
  the plain iteration, then by a 300 us transient integrated by gear. psr at ss_cold, loop at tt
  and offset at tt over 30 samples then meet their operating-point rows (`signoff sim`, one bench
  at one corner each).

### F31. The sign-off took 40 minutes on the extracted leaves
- Figure: `signoff run signoff/shrivo.toml` on df3cc2a, every leaf on signoff's own extraction
  (one device a finger) but the pass array: the regulator's rows took 2282 s against 947 s in
  run 11, the release bench 65 runs of up to 117 s, and `signoff sim ... release --corner ff_hot`
  23 s on the schematics against 80-119 s on the extractions.
- Cause: Magic's extraction keeps each finger a device: the divider's 392 devices against its
  schematic's ~280, the soft-start's 173, the amplifier's 72 against 20 once merged.
- Fix: every leaf is simulated from the project's own extraction (`make merged`, layout/merged.py),
  Magic's ext2spice merging parallel devices into one with m and mult, all of Magic's
  capacitance kept; the probed inner nets (the bias's pg, ng and s, the soft-start's charged,
  chargedb and keep, the limiter's vt) carry labels so that they keep their names.

### F32. The planted schematic faults no longer reached the simulated netlist
- Figure: the same run: dead_startup, drain_hold_fixed and trim_quad_single caught nothing, and
  trim_quad_single_model could not run, its row failing without the fault.
- Cause: the three patches changed cells/ only, and the benches now simulate the drawn leaves; the
  layout still matched the unpatched schematic.
- Fix: each patch plants its bug in the schematic and in the layout script alike, and the fault
  is built with `make merged`, so that the simulated extraction carries it; each patched leaf
  passes LVS against its patched schematic.

### F33. A mismatch sample that does not start into 60 Ohm
- Figure: the whole run on f6fde19: limit_onset_mismatch and current_limit_mismatch have no value
  at ss_cold sample 6. The limit bench's deck of that sample, run for 600 us from power-up into
  its 60 Ohm, ends with VOUT at 0.10 V, start high, ss at 0.067 V (fb's level) and vea at 0.78 V;
  .op finds the same state by source stepping.
- Reading at 600 us (ngspice on that deck): vg 1.925 V, so the pass device is barely on; ss 67.4
  mV against fb 66.4 mV, so the amplifier regulates fb at ss, VOUT at 1.5 ss; release and bgood
  high, the latch set. The ramp current is sunk with ss 1 mV above fb, where the clamp is sized
  to act only 38 mV above it, so ss never rises and the start stands still.
- Cause, as read on that sample with every soft-start net labelled (the same devices and draws):
  the clamp's diode node d sits at 0.84 V, so the fb finger of the clamp's pair carries its tail
  and the 20 copies of d sink the whole ramp current from ss, with ss only 0.95 mV above fb. The
  amplifier, regulating fb at ss, holds fb those 0.95 mV below: its offset (offset_sigma 2.75 mV in
  run 12) is as large as the clamp's margin at the bottom of the ramp, so ss cannot rise. The
  38 mV of the clamp's design is not there at ss ~0 (refuted for the nominal die by the sweep below).
  The draws differ from run 11's, since the merged extraction draws one mismatch value for each
  merged device.
- Fix: the clamp's diode as two fingers (A3 step 5) makes the clamp sink the ramp only 0.05 uA
  over its dead zone instead of 0.025 uA, and sample 6 then starts: limit_onset_mismatch and
  current_limit_mismatch are met over 8 samples at ss_cold (`signoff sim ... limit --corner
  ss_cold --samples 8`). The start bench is still not run over mismatch.
- Sweep, on ceaa801's schematic at ss_cold, nominal die, 60 Ohm: a source in series with the
  amplifier's fb input (positive holding fb below ss), each value a start from EN for 300 us
  (`signoff sim signoff/shrivo.toml limit --corner ss_cold --schematic --samples 0 --out
  build/f33_limit_schematic`, then `python3 benches/blocks/start_offset.py [--diode-fingers 1]
  build/f33_limit_schematic/spec/limit/ss_cold` with -6 to +6 mV in 1 mV steps, 10 to 50 mV in 5 mV
  steps, and 1 mV steps near the stall). With the diode as one finger, F33's design, every start up
  to +32 mV completes (from -6 to +6 mV in 50.7-51.5 us to 1.764 V); from +33 mV it stalls with start
  high, VOUT below 0.09 V and the clamp sinking the whole ramp (0.48 uA) at ss - fb = 33.3 mV. With
  two fingers it stalls from +42 mV. The mechanism is confirmed in form: a start stalls once the
  amplifier holds fb below ss by the clamp's balance. The reading that this balance is missing at the
  bottom of the ramp is refuted: on the nominal die it is 33 mV there, so 0.95 mV of amplifier offset
  alone could not stall F33's design. Sample 6's balance of 0.95 mV must come from its own clamp's
  draws (the clamp's dead zone and tail set most of the spread of ss - fb, doc/design.md); that
  sample was not rerun.

### F34. The model missed the soft-start's wiring on vea
- Figure: the whole run on f6fde19: model_psr_2m 1.066 dB at ff_cold against 1 dB (0.515 dB in run
  11). With the soft-start from its schematic the error is 0.04 dB (`signoff sim ... model
  --corner ff_cold` with that one leaf's layout key removed).
- Cause: the drawn soft-start adds ~50 fF of wiring to vea, 11 fF of it to ss, which the model's
  blocks did not hold: vea's capacitance sets the lag of k at 2 MHz (doc/loop.md).
- Fix: a soft-start block in the model bench, vea and VIN driven with ss and the flags free in
  their regulating state, adds the cell's admittance at vea and its current into vea per volt of
  VIN: 0.12 dB at ff_cold.

### F35. The enable toggle's inrush moved between builds of the extraction
- Figure: enable_toggle_inrush at ff_cold read 8.497 mA in run 13 and 8.562 mA on a fresh clone
  on another machine of the same kind (1.126 and 1.121 mA at tt). `signoff sim signoff/shrivo.toml
  enable --corner ff_cold` on ceaa801 read 8.515 and 8.545 mA here on two builds of `make merged`;
  that deck at a maximum step of 20 ns instead of 50 ns read 8.490 mA, and 1.045 against 1.121 mA
  at tt.
- Cause: the figure was the largest single time point of the pulse with which the regulator lifts
  VOUT back to 1.8 V some 67 us after EN returns, 0.35 us wide at half height at ff_cold and
  sampled every 50 ns, so it moved with wherever the steps fell. The steps move with rounding:
  Magic writes the coupling capacitors in another order on every build (the same elements,
  renumbered), and layout/merged.py keeps that order. At tt the trapezoidal rule rang from step to
  step in the input current, and the pulse's charge itself moved with the step: its 200 ns mean
  read 0.86 to 1.18 mA over maximum steps from 5 to 50 ns, against 1.06 to 1.11 mA under gear.
- Fix: the bench reports the peak of the input current's mean over 200 ns, taken from its charge,
  and integrates by gear at a 20 ns maximum step (44 s a corner against 19 s). On 8bcb547 a 10 ns
  step moves the figure 0.06% at ff_cold and 5% at tt, and four builds of the extraction read
  within 0.07% at ff_cold and 1% at tt. The capacitors are written sorted since F48.

### F36. A limiter sink with a linear pair moved the limit with the bias
- Figure: the first cut of the limiter acting on ss (A2: 3 uA tail of bias units, pair W=4 L=10 at
  gm/ID ~6, 0.5 uA dead zone, sink 2:1 on ss), `signoff sim` with shrivo_ilim from its schematic on
  uncommitted cells between ceaa801 and d9850fb: limit_ma 99.1 mA at tt (76.2 in run 13), and into
  10 Ohm at ff_cold 129 mA with the sense node 145 mV above vt.
- Cause: at the limit the sink must equal the ramp's current (VREF / 2 R_ss), while the pair's tail
  and dead zone came from the beta multiplier; their ratio moves over the corners, and a pair with a
  ~0.5 V linear range turns each per cent of it into ~1.5 % of the limit.
- Fix: the tail (six units) and the dead zone (one unit) are copies of the ramp mirror's unit, gated
  by a new port rampgate, so the pair is balanced where the sink equals the ramp's current at every
  corner by unit counts. Into 10 Ohm the limit then read 50-74 mA at the five corners.

### F37. The limiter's sink ran in triode with VOUT shorted
- Figure: the same cut with the ramp-unit tail (d9850fb's A2 on ss): into 1 Ohm 102-126 mA at
  tt, ss_hot, ff_cold and ff_hot, against 45-63 mA before, and the limit loop's gain under 0 dB at
  every frequency (limitloop found no crossing).
- Cause: into 1 Ohm ss sits at fb, 30-80 mV, where the sink's drain is within a few UT of its
  source; its current falls to 0.57-0.86 of its saturated value, so the pair steers far past its
  balance and the loop's gain at DC is the triode sink's gm over its gds.
- Fix: the capacitor and the sinks move to a new node, ramp, and ss follows it through an NMOS
  follower (XMFL, 0.5 uA), so the node the sinks pull stays above ~0.6 V. Into 1 Ohm the short
  read 47-68 mA and the limit loop's margin 82-150 deg at the five corners.

### F38. The follower's reset level stepped ss at the start
- Figure: the start with the follower (d9850fb's cells, ss's schematic): inrush 116.9 mA at tt,
  136.6 mA at ff_cold; ss stood at 46 mV when the pre-charge released it.
- Cause: the ramp node was reset to a one-width copy of the follower carrying the ramp's 0.5 uA plus
  its own 0.5 uA, while at ss ~0 the follower's bias sink carries far less: ss settled a follower's
  Vgs difference, ~45 mV, above ground, and VOUT jumped 70 mV in 1 us.
- Fix: the reset level is a diode of four follower widths fed by the ramp's current alone (XMZD),
  the follower's Vgs at 0.125 uA: ss starts at ~8 mV; inrush 55.1 mA at tt, 78.3 mA at ff_cold.

### F39. The follower's body effect slowed the ramp that the amplifier sees
- Figure: ss's slope 0.76-0.78 of the ramp node's at tt, ss_hot and ff_cold (the start bench's
  waveforms); with C_ss unchanged the start at ss_hot would take ~65 us.
- Cause: the follower's source rises with ss on the substrate, so its threshold rises by the body
  factor (~0.3) with every volt.
- Fix: C on the ramp node is 7 units of 30 x 26 um (11.0 pF, was 9 of 30 x 28, 15.3 pF), sized so
  that ss reaches ref as before, with the ramp mirror at W=6 L=16 for its match (R20): startup_settle
  53.4 us at ss_hot and startup_inrush 95.9 mA at ff_cold, with the schematics of shrivo_ss and
  shrivo_ilim of 9b839d8.

### F43. The soft-start clamp sank the ramp on some dies
- Figure: run 14 (`bash .ci/run` on a fresh clone of aace3cf): startup_settle_mismatch 53.0-67.9 us
  at ss_hot over 30 samples, 4 over 60; startup_resistive_settle_mismatch 53.7-70.4 us. Sample 4's
  deck (ngspice, the sign-off's compatibility mode): ss rose at ~7 mV/us for the first 13 us
  against ~26 mV/us later, with ss - fb under 1 mV and the clamp's mirror node d at 0.5 V.
- Cause: with the amplifier holding fb at ss, the clamp's pair is balanced, and its dead zone of
  0.6 of the tail left a sink on dies whose balance (~45 mV nominal, ~14 mV sigma from the dead
  zone's and the tail's draws, doc/design.md) fell near 0; the 1:10 mirror then sank the ramp.
- Fix: the dead zone at 0.7 of the tail (MNZ W=2.8), which raises the balance by ~30 mV. `signoff sim
  signoff/shrivo.toml startup --corner ss_hot,ff_cold --samples 30` on the commit of this fix:
  52.9-56.6 us with no load and 53.6-57.0 us into 45 Ohm at ss_hot.

### F44. CI outgrew its 30 minutes
- Figure: run 15: the regulator's spec check took 1479 s on 8 threads, and the planted fault
  dead_startup, whose psr rows run on one thread, was still running 8 minutes later (~70 s a run,
  20 runs).
- Cause: the new sample sets (limit loop at ff_cold, starts at ss_hot and ff_cold) added ~3,000
  s of simulation, the start and release benches ran at 10 ns steps to 90 and 170 us, and the
  fault check gives each fault one thread.
- Fix: the start bench at 20 ns steps (startup_settle and inrush within 0.1 us and 0.1 mA at ss_hot
  and ff_cold), the release bench to 145 us, and dead_startup judged on noise_operating_point (five
  runs), which it fails at ss_hot. README.md gives run 16's time set by set.

### F40. The redrawn soft-start shorted hold to release
- Figure: `signoff run signoff/shrivo_leaves.toml --only drc,lvs,pex` on the first redraw of
  layout/ss.py for the ramp node (not kept): LVS of shrivo_ss failed with XHN's drain on release
  and hold one source/drain short of the schematic's; DRC was clean.
- Cause: the reset's XMR2 was added to the release and hold pull-downs' diffusion as a fifth
  source/drain strip with only three gates; core.unit sizes the diffusion by its gates, so XHN's
  gate (charged) fell between release and gnd and the hold strip lay beyond the diffusion.
- Fix: XMR2 on a diffusion of its own beside XMR, the release and hold pull-downs as before. Each
  unit of a row lists one more source/drain net than gates.

### F41. The limiter's silent bench sinks the ramp at ff_hot
- Figure: ilim_op in the drawn-leaf sign-off on 1d6663d's extraction: the ramp node gives
  0.165 uA at ff_hot against 0.1 uA (under 0.001 uA at the other corners, vea 0.0006 uA). The
  schematic in the same deck reads the same 0.165 uA, so the layout is not the cause.
- Cause: the bench holds the pass gate 1.0 V below VIN, which at ff_hot draws 61 mA, not a few mA:
  s sits at 0.386 V against vt's 0.551 V, inside the sink's knee (~0.2 V of A2's input wide).
- Fix: the bench sets the pass array's current to ~10 mA at every corner by a behavioural gate
  drive (9.4-10.2 mA read), which is what its comment meant by a few mA; the limit row of the
  regulator judges the load range. ilim_op is met at the five corners on the extraction
  (`signoff sim signoff/shrivo_leaves.toml ilim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).

### F42. The ramp row's nz bus stopped short of its spine
- Figure: DRC on the first drawing of the new limiter: via2 not enclosed by met2 on nz's spine.
- Cause: the ramp row lies over the spines, and core.row's buses run from a spine to the right
  only; XMZP at the row's left end put nz's only contact left of its spine.
- Fix: XMZP at the row's right end.

### F45. A start into a pre-biased output drew 122 mA
- Figure: `signoff sim signoff/shrivo.toml prebias --corner ff_cold` on 2b41e09 (EN rising with
  VOUT still at 0.3, 0.9 and 1.5 V, the 0.1 mA load): 122.1, 115.1 and 105.1 mA; the start bench
  refuses a charged output and the enable toggle keeps VOUT at 1.8 V, so no row had seen it.
- Cause: the pre-charge brought vea to the replica's level and the latch released ss from ~0 V,
  below fb; the amplifier then drove vea to VIN, undoing the pre-charge, and when the ramp reached
  fb vea slewed from VIN past its working level (to ~1.2 V against ~1.3 V on the ramp), ~120 mA
  for a microsecond before the loop settled onto the ramp's ~70 mA.
- Fix: the pre-charge's pull-down stays on after the latch as a floor, 40 x (0.5 uA less the
  replica's current), while start is high (XMI2, XMEN2): vea waits near the pass device's edge and
  the loop takes the ramp from there. 89.9, 82.4 and 73.8 mA on 9284ce9; the no-load start and
  the enable, release and limit rows read as before at the five corners.

### F46. With VOUT pre-biased the pre-charge stopped short of its trip at ss_cold
- Figure: the 8-sample reading of the pre-biased start at the five corners on 9284ce9
  (`signoff sim signoff/shrivo.toml prebias --samples 8 --at vpre=0.3,1.5`): at ss_cold from 1.5 V
  sample 7 never started (settling 85 us, the bench's end; input current 0.19 mA). The die fails the
  same way on 2b41e09, before F45's floor.
- Cause: ss was held at 0 V during the pre-charge, so with fb at 1.0 V the amplifier drove vea up
  with its whole output current against the pull-down, 40 x (1 uA less the replica's). On this die
  vea came to rest at 0.95 V, where the replica's current stood at the trip's level (det at
  1.9-2.1 V against VIN's 3.0 V, the ngspice deck of the run with its internal nodes saved), and
  the latch was never set.
- Fix: ss is held at fb, not at ground, until the pre-charge is done (XMR2's source on fb): the
  amplifier sees no input error, as in a start from 0 V. 45.8-51.1 us over the 8 samples at
  ss_cold on 57c4aaa; with VOUT at 0 fb is at ground and the start is unchanged.

### F47. A start bench step of 20 ns dropped the start flag at once on one schematic die
- Figure: `signoff sim signoff/shrivo.toml startup --corner ff_cold --samples 30 --schematic` on
  57c4aaa with the NMOS from vout on the divider's high lines (A5 step 4, before XN8 took tn): sample 27 settled at 78.4 us, VOUT 26 mV high; start fell from VIN to 0
  within one 20 ns step at the end of the ramp, where it falls over ~10 us on the other dies, and
  the tree's NMOS gates kicked fb. The same deck with `tran 5n 60u 0 5n` settles at 26.4 us.
- Cause: the integration, not the circuit: the bench's 20 ns steps (F44) let the start flag's
  inverter and its keeper switch in one step.
- Fix: none in the product. The sign-off simulates the extracted leaves, on which the 30-sample
  sets at ff_cold and ss_hot settle within 27.2-29.5 and 53.1-55.7 us on the same cells; a late
  settling on one die of those sets is to be rerun at 5 ns before it is taken as the circuit's.

### F48. Two runs of one commit disagreed on a release sample and on the planted dead start-up
- Figure: CI's fresh-clone run of b89923b ended SIGNOFF FAIL: release_inrush_mismatch read
  248.46 mA at ff_cold sample 3 (81.04 mA in run 17, on the same cells), and the planted fault
  dead_startup failed noise_operating_point, which run 17 had not seen, so its pending row had
  nothing under it. Run 18 read 81.04 mA on that sample again and missed the fault again; the
  offset_mean read -0.1301162 mV in run 17, -0.1301406 in CI's run and -0.1304047 in run 18.
- Cause: Magic writes the coupling capacitors in its hash order, different on every extraction
  (F35), so each run's netlists, and with them the matrix order and every solution within
  Newton's tolerance, differ. The .op of a patched bias that has two DC states lands on either
  of them. The 248 mA reading was not reproduced: sample 3 read 81.04-81.05 mA in eight shuffled
  capacitor orders, with .op forced onto the transient fallback, at a 9 ns maximum step, at 3.6 V
  less 0.1 mV and at -39.9 C, and three whole 30-sample sets on fresh extractions (one at a 7 ns
  step, one at reltol 5e-4) read 72.58-86.47 mA. Its cause is not known. On that die the
  limiter cycles between 120 and 290 mA for the first 10 us of the short, until ss reaches fb;
  no row reads that interval.
- Fix: layout/merged.py writes the capacitors sorted by their nets, so two extractions of one
  layout give one netlist: runs 19 and 20 read the same offset_mean, -0.1306202 mV.
  dead_startup is judged on startup_settle, a start from EN low, which no .op decides: in run 20
  its output never rises, and startup_settle reads 85 us, the bench's whole window, at every
  corner.

## Attempts at missed limits

### A1. startup_inrush at ff_cold (limit 100 mA): closed (step 9)
The soft-start's ramp time is 2 R_ss C_ss; over the corners R C reads 1.33x (ss_hot) to 0.74x
(ff_cold) of tt (res_high_po w=0.69 l=100 and MIM 30 x 30 read at each corner), a 1.79:1 spread.
Settling at ss_hot needs the ramp at most ~52 us there, which puts it at ~29 us (~62 mA) at
ff_cold, where the limit is ~86 mA; the start's first turn-on adds a kick of 20-35 mA. All on
benches/blocks/ss_start.sp:
1. Clamp of equal pair, 0.7 dead zone, 1:4 (onset 61 mV, clamp ~110 mV, benches/blocks/ss_clamp.sp
   at tt): the amplifier railed at the start; ff_cold peak 127 mA (C_ss 16.2 pF).
2. The amplifier's ss devices at twice the width (a built-in ss offset of 37 mV, ea_ss.sp), C_ss
   15.3 pF and L=4 ramp mirror: ff_cold 93.7 mA; but the offset sat above the clamp's onset, the
   clamp slowed the ramp, and ss_hot had VOUT at 1.775 V at 60 us: settling over the limit. Dropped.
3. Equal widths, dead zone 0.55, 1:10 (onset 16 mV, clamp 31 mV): ff_cold 85.7 mA, but the loop's
   tracking lag early in the ramp (15-20 mV) passed the onset and the clamp again slowed ss_hot
   (VOUT 1.677 V at 60 us). Dropped.
4. Dead zone 0.6, 1:10 (onset 30 mV, clamp 45 mV): ss_hot 1.8008 V at 60 us (met), ff_cold
   109.6 mA.
5. Dead zone 0.6, 1:20 (onset 29 mV, clamp 38 mV), limiter mirrors fixed (F5): ss_hot met,
   ff_cold 108.5 mA; the limiter engages during the ramp there (ramp ~72 mA against a ~86 mA
   limit) and the current rings between 48 and 75 mA. Kept (the best balance of the two rows).
Next: a ramp whose spread is smaller than R C (or one that is set against the limit rather than
absolutely), and a gentler first turn-on of the pass device.

### A2. limiter_stability (limit 45 deg): closed (step 5)
Run 1: 38.0 deg at ff_hot, 1 Ohm, with the 7.7x output mirror (F5). With equal fingers:
1. 1:15 (benches/limitloop.sp via `signoff sim`): tt 5.2 deg, ss_hot 8.0, ff_cold 3.6, ff_hot
   2.0 deg; UGF 6.9-12.7 MHz.
2. 1:10 (full scale 15 uA against the amplifier's 12 uA): tt 32.7 deg, ff_hot 28.1 deg, UGF 8.6-8.9
   MHz. Kept.
3. 1:10 with L=0.5 fingers (less gate capacitance on MP6's node): tt 12.3, ff_hot 18.4 deg. Dropped.
Cause: the hand analysis put the dominant pole at a railed vea (30 MOhm x 25 pF); with the
soft-start clamp the amplifier is not railed while limiting, the main loop sets vea's impedance
and the dominant pole sits near 50 kHz, so the UGF lands at ~9 MHz among the MP6 gate and vg
poles (~7-8 MHz). The knee of the limit times the UGF is fixed by 12 uA x gm(pass) / C(vea): a
2 MHz crossing needs a ~40 mA knee. Next: move the limiter's action where a dominant pole can be
placed (e.g. its own compensation at db with the knee kept narrow by the dead zone).
4. Loop-gain shape (benches/limitloop.sp with the gain written out, tt, 1 Ohm, 1:10): 43.5 dB at
   DC, a pole near 4 kHz, then flat at 12-13 dB from 0.3 to 2 MHz (the tracking zero: vea is
   resistive there, R_z of M_z at this load), then poles from ~2 MHz; the crossing sits where those
   bring the flat 4x down, at 8.6 MHz, PM 34.9 deg. A lag pole at ~200 kHz (~14 pF at MP6's gate)
   would cross near 0.8 MHz with ~60 deg, but from the dead zone that gate idles at vin and would
   take ~10 us to come down in a short; not taken then.

### A1, continued
6. Cause of the kick, read on a finer trace (ss_start.sp at ff_cold, 0.1 us steps): vea falls from
   vin at ~4.5 V/us after bgood, and C_z's far node x follows it down (x 1.37 V at the first
   turn-on, C_z holding ~0.15 V instead of its working ~2.3 V), because R_z is open while vg sits at
   vin. The tracking zero is missing at the first turn-on, and the input current rings between 61
   and 103 mA for ~1 us while x recharges through M_z. Tried: an NMOS from vin to x with its gate
   on vg, to stop x at vg - Vth. It never conducted (vg falls with vea through the follower, Vgs
   stayed ~1 V against a body-effect Vth of ~1.4 V); peak unchanged (107.2 mA). Dropped. Next: hold
   x at vin until bgood plus the amplifier's descent (a port shrivo_track does not have), or bring
   vea down to the pass device's threshold before ss is released.
7. x held until ss passed ~96 mV (a comparator on the ramp resistor): without the tracking zero the
   first turn-on rang: 91.3 mA at ff_cold, 66.1 mA at tt, settling 53.6 us at ss_hot.
8. x released once the replica carried 4 uA (block bench): 153 mA at ff_cold; releasing x while
   the amplifier slews leaves it driving a small capacitance. Dropped.
9. The start pre-charge (R10): from bgood a pull-down of 40 x (1 uA - replica current) brings vea
   to where a stack of a pass finger and a follower copy carries 0.5 uA (the pass device at
   ~0.5 mA), with x held at vin and ss at 0; a reset-dominant latch then releases ss and x
   together (F7). `signoff sim`: inrush 41.9-77.2 mA, settling 27.3-51.6 us at the five corners.

### A2, continued
5. The limit loop's own lag (hand analysis in doc/design.md, shrivo_ilim): the sense node reaches A2
   through 476 kOhm into 3.64 pF, a pole at 92 kHz below the tracking zero (~145 kHz), so the gain
   falls at -20 dB/decade from the flat 13 dB to a crossing at ~4.5 p_f; the DC gain, and with it
   the knee, is unchanged (R14). `signoff sim ... limitloop`: 71.5-78.7 deg at every corner at 1 and
   10 Ohm, crossing 0.24-0.50 MHz, gain margin 10.5-16 dB. The threshold went from 4/14 to 5/15 of
   VREF, since with 4/14 the onset at ss_hot was 39.9 mA (limit_onset needs 44). The lag cost the
   hard-short response (F8) and the clamp leaked at 125 C (F9). Before the pre-charge, the lag
   also raised startup_inrush to 115.9 mA at ff_hot and 108.0 mA at ff_cold: the old limiter had
   trimmed the 0.2 us turn-on kick, which is too short for the lag and too low for the clamp; the
   pre-charge (A1 step 9) removed the kick.

### A3. limit_main_gain_margin (limit 3 dB) on the extracted leaves: closed (step 5)
Figures from `signoff sim signoff/shrivo.toml limitloop --corner ss_hot --at rload=10` on the
cells of f6fde19 unless named.
1. Analysis: 2.02 dB with every leaf extracted; with one leaf from its schematic instead, 3.06 dB
   (soft-start), 2.90 dB (limiter), 1.45 dB (divider), 2.00 dB (bias), 2.05 dB (pass array). With
   the soft-start's wiring capacitance removed from its extraction (ngspice on the run's deck) it
   reads 3.04 dB; removing only the capacitance on ss, fb, vea or ref moves it by under 0.1 dB,
   removing that between its inner nodes and vin or gnd gives 2.58 dB. Step 3 places the
   soft-start's share at one node.
2. Tried: the vea replica of the pre-charge moved from the top band to just above the pull-downs,
   so that vea's wire stays in the bottom two bands: vea's wiring capacitance 50 to 32 fF, the cell
   25,336 to 32,570 um2, the figure 2.08 dB. Not kept.
3. Analysis, on the same deck with every soft-start net labelled (the same devices): removing
   only the wiring capacitance on the clamp's mirror node d (98.6 fF, 51.5 fF of it to gnd) gives
   3.07 dB; removing that on any of ct, og, oa, ot, r, rd, vbn, ib, fs, fa, ft or fo moves the
   figure by under 0.13 dB. d is the gate line of the clamp's diode and its 20 copies, in the
   main loop while the clamp holds ss to fb in a limit.
4. Tried: the clamp's pair moved from the top band to just above its mirror: d's wiring 98.6 to
   83.9 fF (most of it the gate line over the 21 fingers), the cell 25,336 to 27,213 um2, DRC and
   LVS clean, the figure 2.17 dB. Not kept, since the row stays missed. Next: a faster pole at d
   (more current in the clamp's diode, or fewer and wider mirror fingers), with the start and
   release rows rerun.
5. The clamp's diode MND as two fingers instead of one (mirror 1:10 instead of 1:20), so that d's
   pole doubles: limit_main_gain_margin 5.48 dB at ss_hot, 5.08-10.1 dB at the other corners, and
   limiter_stability 45.2-74.6 deg (`signoff sim ... startup release limitloop enable` at each
   corner on the cells of this step; start, release and enable rows met). Four fingers (1:5) gave
   8.14 dB at ss_hot, but a softer clamp: release_inrush_mismatch 96.0 mA at ff_cold over 8
   samples, against 84.7 mA with two. Kept; the clamp's balance is now ss - fb = 45 mV
   (benches/blocks/ss_clamp.sp at tt), was 38 mV.

### A4. release_settle at ss_hot (limit 60 us) with the limiter on the ramp node: closed (step 5)
Figures from `signoff sim` with shrivo_ss and shrivo_ilim from their schematics (the other leaves
extracted), release at ss_hot and limitloop at the five corners, 1 and 10 Ohm, on the cells of
9b839d8 with the pair changed as named.
1. Analysis: above the output pole (1/(2 pi R C_out), 16 kHz at 10 Ohm, 159 kHz at 1 Ohm) the sense
   carries C_out's current, so the limit loop's gain is flat at F = g x 0.77 x 1.5 x (RS / 1000) x
   C_out / C_ramp, and it crosses where the main loop's closed response rolls off; its margin holds
   only for F up to ~+3 dB. The sink's knee, from no sink to the ramp's 0.5 uA, is 0.5 uA / g of
   A2's input, so knee x F is fixed by the ramp's rate: ~0.34 V. With F at ~+3 dB the knee is ~0.2 V,
   a third of vt, and on a released short at ss_hot the ramp's demand (10 mA + 34 mA) sat on the
   folded threshold (0.65 vt), where the sink took ~0.13 uA of the ramp's 0.5.
2. Pair W=4 L=8 (gm/ID ~7): limiter_stability 70-101 deg; release_settle 64.0 us. Kept as the pair.
3. Pair W=16 L=2 (gm/ID ~16): 52.3 us; limiter_stability 17.0 deg at ff_cold, 10 Ohm. Dropped.
   Pair W=8 L=4 (gm/ID ~12): 54.6 us; 30.6 deg there. Pair W=6 L=6: 57.6 us; 43.0 deg. Dropped.
4. A lag-lead in the sense (nine units to A2's gate, three and the two C_f units to gnd, pole 77 kHz,
   zero 306 kHz) with the W=6 L=6 pair: 57.4 us; limiter_stability 38.5-56.4 deg into 1 Ohm and the
   main loop's gain peaking 17-27 dB while limiting. Dropped.
5. The threshold strings 10, 6 and 45 units (vt 0.554 V at 1.8 V, foldback to 0.75, was 0.65), with
   the W=4 L=8 pair: a released short's ramp at ss_hot is off the foldback line; release_settle
   59.3 us at ss_hot, limit_foldback 0.74-0.78, limiter_stability 72-95 deg at the five corners.
   Kept.

### A5. startup_inrush_mismatch at ff_cold (limit 100 mA over 30 samples): closed (step 4)
The first start's raised threshold (R20) no longer clips the no-load start's input current at
ff_cold, where the divider's trim inverters, fed from VOUT, switch at VOUT ~0.9 V and the loop rings
~+-20 mA on the ramp's ~66 mA; the former limit held that peak at ~77 mA (run 13). Figures from
`signoff sim` at ff_cold, the start bench.
1. Threshold ra6 of the 8, 4 and 22 unit strings (1.29 vt), shrivo_ss and shrivo_ilim from their
   schematics on the cells of d9850fb: 88.1 mA, the sink trimming part of the ring; but the start
   into 45 Ohm at ss_hot read 61.0 us, the sink taking ~0.1 uA of the ramp (A4's knee).
2. Threshold ra5 of those strings (1.44 vt), the same cells: 95.6 mA; the start into 45 Ohm at
   ss_hot 54.9 us.
3. Threshold ra6 of the 10, 6 and 45 unit strings (1.47 vt), on the extracted leaves of the commit
   that sets C_ss to 30 x 25 um units: 93.5 mA nominal; over 8 samples of the schematic reading
   (doc/design.md) 92.7-101.2 mA, over 30 samples on the extracted leaves 71.3-104.4 mA (run 14)
   and, after F43, 87.6-106.7 mA.
4. F45 and F46 add four devices to shrivo_ss and change none of the no-load start's operation
   (with the floor's unit switched off the per-die figures moved under 1 mA), but every device
   expanded after them draws its mismatch anew: over 30 samples 88.9-112.6 mA on 57c4aaa. The
   cure is in shrivo_fb: each line that the vout inverters drive high also has an NMOS from vout
   gated by the pin's vin-level copy, and the low line's pull-down takes the vin-level
   complement, so the lines follow VOUT from 0 V instead of jumping to it at the PMOS's |Vth|
   (~0.9 V). `signoff sim signoff/shrivo.toml startup --corner ff_cold,ss_hot --samples 30` on the
   extracted leaves of 8a00c80: 73.1 mA nominal and 71.8-74.9 mA over 30 samples at ff_cold; the
   start at ss_hot 53.1-55.7 us, into 45 Ohm 53.7-56.3 us. Closed.

