Design review table
===================

The table lists each finding of the plan's design review ("Shrivo design review of the plan":
R1-R9 on the plan, R10-R14 on closing the corners and drawing the core, R15-R18 on the work after
the specification stood, R19-R23 on every row on every die and the macro) and its second-review case, with the failing case, its severity, what
the design does and the run that covers it. "Run 17" is the whole sign-off of both configurations
on the commit that the README's tables name, every leaf extracted; its figures are in those tables. A finding of high severity loses a locked row at some corner,
one of medium severity a project row or a measurement, and one of low severity a margin.

.. list-table::
   :header-rows: 1
   :widths: 6 20 6 34 34

   * - finding
     - failing case
     - severity
     - fix
     - run that covers it
   * - R1 headroom
     - ss_cold, 3.0 V, 32-40 mA: accuracy and 10 kHz rejection
     - high
     - pass device 14 mm (Vsg <= 1.30 V at 40 mA), follower 4 x W=12 L=0.5 in its own well,
       amplifier floor ~0.25 V
     - trim bench at ss_cold (prints vea and vg at 40 mA, 3.0 V); output_accuracy and
       current_limit at ss_cold, run 20
   * - R2 soft-start spread
     - inrush at ff_hot, settling at ss_cold
     - high
     - ramp VREF / R_ss on res_high_po into MIM; ss clamped to fb + ~45 mV
     - startup_settle and startup_inrush at every corner, run 20; the startup bench prints
       limiter_engaged
   * - R3 EN sequencing
     - EN low with VIN present; EN toggle
     - high
     - bgood from the bias; vea and vg held at VIN and ss at 0 until bgood; start-up re-armed at
       each EN rise
     - enable bench: enable_off, enable_toggle_inrush, enable_toggle_settle at every corner, run 20
   * - R4 limiter against the follower
     - limit and limitloop benches; a 1 Ohm short
     - high
     - the limiter acts on the soft-start's ramp node (R19) and its fast clamp lifts vea in a short
       (17.5 uA against the amplifier's 12 uA); replica drain held at VOUT down to the sense node
     - current_limit and limiter_stability at every corner, run 20; short_ma into 1 Ohm
   * - R5 margin at 0.1-3 mA
     - loop at 0.1-1 mA: 5-40 deg
     - high
     - R_p 1.0 MOhm across M_z; M_z of four L=0.5 units in series
     - phase_margin at 0.1, 0.3, 1, 3 mA, both ESRs, every corner, run 20
   * - R6 margin at 10-40 mA, 5 mOhm
     - loop at 10-40 mA: 30-43 deg
     - high
     - vg, vea and fb poles budgeted together (doc/loop.md); C_ff 1.8 pF; Tian's injection with
       loading kept
     - phase_margin at 10, 30, 40 mA, every corner, run 20, on the extracted leaves
   * - R7 rejection at 2 MHz
     - psr_2m at 50 mOhm, fast corners
     - high
     - 0.3 pF MIM from vea to VIN; crossover far from 2 MHz
     - psr_2m at both ESRs, every corner, run 20, on the extracted leaves; R16 below
   * - R8 order of the tracking branch
     - every load: no zero if C_z sits on VIN
     - high
     - VIN - (M_z || R_p) - x - C_z - vea; bottom plate on x over a met2 shield at VIN
     - LVS of shrivo_track in run 20; the planted fault cz_plate_on_vea (bottom plate on vea) is
       refused by LVS
   * - R9 dead regulator passes
     - psr, loop, noise, limit, limitloop, offset with the bias dead
     - high
     - a start-up whose dead state needs no DC solution to escape; every .ac, .noise, .op deck prints
       op_ok; no fully-on NMOS in the fb path in regulation (R11)
     - the ``*_operating_point`` rows at every corner, run 20; the planted fault dead_startup in
       run 20 (doc/failures.md F48)
   * - R10 pre-charge of vea
     - startup at ss_hot (settling) and ff_cold (inrush)
     - high
     - a start-only pull-down brings vea to a replica of the pass and follower thresholds with x
       held at VIN, then a latch releases ss and x together (cells/shrivo_ss.spice)
     - startup_inrush and startup_settle at every corner, run 20; doc/failures.md A1 step 9
   * - R11 trim tree after the start
     - a 1 Ohm short released at ss_cold
     - high
     - the tree's NMOS halves are on only while ss < ref + ~0.1 V (the start flag), no latch
     - release bench (release_inrush, release_settle) at every corner, run 20; the noise bench's
       operating point has every NMOS gate line at ~0 V
   * - R12 planted dead start-up
     - psr at tt with the bias's kick removed
     - medium
     - op_ok printed and judged by rows; .nodeset on the dead state; the bias's zero-current state
       is unstable at DC (loop gain ~4 at zero current), so .op still finds the running state and
       the psr bench starts the regulator from EN low before its .op
     - fault dead_startup, aimed at startup_settle, caught in run 20: from EN low the output never
       rises (doc/failures.md F48)
   * - R13 limit loop's probe
     - limitloop at 1 Ohm once the limit acts elsewhere
     - high
     - the limiter acts on the soft-start's ramp node, and the probe vprb_lim sits between its
       sink and that node, in the path that closes the limit loop; the main loop's phase and gain
       margins are measured while limiting
     - limiter_stability, limit_main_phase_margin and limit_main_gain_margin at 1 and 10 Ohm,
       every corner, run 20; the fast clamp's short transient in
       benches/blocks/ilim_short_release.sp at ff_hot (on the limiter of run 13)
   * - R14 flat gain cut
     - limit at ff_cold
     - high
     - the outer-integrator form: the limit loop integrates on the soft-start's ramp node, so its
       limit is where the sink meets the ramp's current and its knee is the sink's (doc/failures.md
       A4); limit_onset >= 44 mA
     - current_limit, limit_onset and limiter_stability at every corner, run 20
   * - R15 limit window over mismatch
     - limit_onset at ss_hot and release_inrush at ff_cold over mismatch; ss_rclow_cold
     - high
     - the replica's drain follows VOUT to the sense node (NMOS hold); the threshold folds back
       linearly with VOUT to 0.75, so a released short restarts on the soft-start's ramp; the limit
       where A2's sink meets the ramp's current (R19); mult on every kit array; the onset's
       mismatch table in doc/design.md (on the limiter of run 13)
     - limit_onset_mismatch and current_limit_mismatch over 30 samples at ss_cold and ss_hot,
       release_inrush_mismatch over 30 samples at ff_cold and ff_hot, limit_foldback (fault
       drain_hold_fixed fails it) and startup_resistive_settle at 45 and 90 Ohm, every corner,
       run 20; the crossings in doc/crossings.md, every leaf extracted
   * - R16 k as a phasor at 2 MHz
     - psr_2m at tt, 3.0 V, 32 mA
     - high
     - VIN kept off fb: the trim tree's open PMOS gates driven from VOUT, start held at ground in
       regulation; k = 0.97-0.99 at -3.0 to -3.7 deg from the admittances at vea and vg, with no
       load added on vea (doc/loop.md); the model solves fb with the input pair's current
     - psr_2m_margin and psr_2m_margin_stretch at every corner, 3.0 and 3.6 V, both ESRs (the
       bench prints k and 1 + L at 2 MHz), and model_psr_2m at every corner, run 20
   * - R17 one pass finger geometry
     - the limiter's rows once the pass device is drawn with wider fingers
     - high
     - the pass array drawn as 1000 fingers of W=14 L=0.5 with the replica on its own island at the
       centre (layout/pass.py), the load sense and the pre-charge replica one such finger each; the
       regulator simulates every leaf from the project's own extraction with parallel fingers merged
       (m and mult), so the array's spread is the drawn one's
     - pass_ratio_40m and pass_ratio_short on the array's extraction (signoff/shrivo_leaves.toml) and
       every limiter row on the extracted leaves, run 20
   * - R18 the 2 MHz figure before its parasitics exist
     - psr_2m and the phase margin once the divider and the monitor are drawn
     - high
     - the divider drawn with no VIN-level line across its taps (F29) and fb's wire a short strap to
       C_ff; the model holds the soft-start's load on vea (F34); the monitor is not built yet
     - fb_vin_share_2m on the divider's extraction, psr_2m_margin, psr_2m_margin_stretch,
       phase_margin and model_psr_2m on the extracted leaves at every corner, run 20
   * - R19 limit-mode gains on the clamp's offset
     - limiter_stability and the main loop's margin while limiting over samples
     - high
     - the limiter acts on the soft-start's ramp node: A2's excess over a ramp-unit dead zone,
       halved, sinks the ramp capacitor, its tail six ramp units, so the pair is balanced at the
       limit by unit counts; ss follows the node through an NMOS follower, so the sink stays
       saturated into 1 Ohm; the amplifier regulates fb at ss; the fast clamp stays on vea; the
       mismatch table of the former limit loop and the 8-sample reading in doc/design.md
     - limit_balance (fault sink_mirror_one_to_one fails it), limiter_stability,
       limit_main_phase_margin and limit_main_gain_margin at every corner, 1 and 10 Ohm, and
       limiter_stability_mismatch and limit_main_phase_margin_mismatch over 30 samples at ff_cold,
       run 20
   * - R20 a start into full load on the current limit
     - startup at ss_hot, no load and 45 Ohm, over samples
     - high
     - a latch from bgood until start first falls switches the threshold to ra6 (1.47 vt); the ramp
       mirror of W=6 L=16 units
     - startup_settle_mismatch and startup_resistive_settle_mismatch over 30 samples at ss_hot,
       startup_inrush_mismatch and release_inrush_mismatch over 30 samples at ff_cold, run 20
   * - R21 noise cures against the margins and Iq
     - the noise work after R19
     - medium
     - not built here: the noise work is its own later step (architecture.md, order of work 4)
     - none yet; noise at every corner, run 20, is the starting figure
   * - R22 the power path for the held limit
     - 125 C, a load between 40 mA and the onset, or a held short
     - high
     - not built here: the top cell's power path is drawn with the macro (order of work 3)
     - none yet
   * - R23 sample sets inside CI's time
     - `bash .ci/run` with the new sample sets
     - medium
     - the start bench cut to 85 us after EN; the limit loop swept 100 Hz-20 MHz; 30 samples only at
       each row's binding corner of the 8-sample reading; a budget for each set in doc/design.md;
       scripts/ci_time.py prints the time by set
     - run 20's time, set by set, in README.md
   * - second review, case 1: C_z's plate and the vea pole
     - every load once drawn
     - high (held for the plan)
     - C_z 25.5 pF with R_z ~60 kOhm at 32 mA, sized from the vea pole; the plate estimate
       (XCPAR) is replaced by the extraction (1.27 pF x to VIN)
     - phase_margin and psr rows on the extracted leaves, run 20
   * - pre-biased start
     - EN rising with VOUT still at 0.3-1.5 V
     - high
     - ss held at fb through the pre-charge; its pull-down kept as a floor while start is high
     - prebias_inrush and prebias_settle at every corner and over 30 samples, run 20
