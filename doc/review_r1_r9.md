# Review table: R1-R9 of the plan's design review

Each finding of ../shared/design-review.md with the run in this project that shows its failing
case handled (bench, row, corner) and its status. "Run 2" is the whole `signoff run
signoff/shrivo.toml` on commit b6cad6b (doc/failures.md names the runs); its figures are in
build/signoff/shrivo/spec/values.csv of that run and, for the rows, in the README's table.
Corners other than tt are measured by the sign-off run; closing them is the next issue's.

| finding | what is in the netlists | run that shows the failing case | status |
|---|---|---|---|
| R1 headroom at ss_cold | pass device 14 mm (Vsg <= 1.30 V at 40 mA, ss_cold, 3.0 V); follower in its own well, 4 x W=12 L=0.5; amplifier floor ~0.25 V | trim bench at ss_cold, run 2: vea 0.48 V and vg 1.70 V (Vsg of the pass device 1.30 V) at 40 mA, 3.0 V; output_accuracy at ss_cold 0.05 %; current_limit at ss_cold 55.4 mA (run 2) | handled at every corner |
| R2 soft-start spread | ramp from VREF / R_ss on res_high_po (the limiter's sense resistor's type and width) into MIM, ss clamped to fb + ~38 mV (cells/shrivo_ss.spice) | startup rows at every corner, run 2: settling 27.0-50.7 us (met); inrush 55.3-104.6 mA, missed at ff_cold (104.6) and ff_hot (100.4); the startup bench prints limiter_engaged | settling handled; inrush open (signoff/pending, doc/failures.md A1) |
| R3 EN sequencing | bgood from the bias cell; vea and vg pulled to VIN and ss held at 0 until bgood; start-up re-armed at each EN rise | enable bench, run 2: enable_off <= 1.8 mV, toggle inrush <= 0.63 mA, toggle settling 0 us at every corner | handled |
| R4 limiter against the follower | the limiter lifts vea (up to ~15 uA against the amplifier's 12 uA); replica drain held at the higher of VOUT and ~1.15 V; a dead zone keeps it silent below the limit | limit bench (current_limit 46.0-69.8 mA, met; short_ma 57-94 mA into 1 Ohm); limitloop bench (limiter_stability 28.1-40.1 deg, missed) | limit handled; loop stability open (signoff/pending, doc/failures.md A2) |
| R5 PM at 0.1-3 mA | R_p 1.0 MOhm across M_z; M_z of four L=0.5 units in series | phase_margin at 0.1, 0.3, 1 and 3 mA, both ESRs, every corner, run 2: >= 58 deg | handled |
| R6 PM at 10-40 mA, 5 mOhm | vg, vea and fb poles budgeted together (doc/loop.md); C_ff 1.8 pF; amplifier 28 uA class, gm 0.14 mS; Tian's injection at fb with loading kept (benches/loop.sp) | phase_margin at 10, 30, 40 mA, run 2: worst 47.4 deg at ss_cold, 5 mOhm, 40 mA | handled (2.4 deg over the limit at ss_cold) |
| R7 rejection at 2 MHz | 0.3 pF MIM from vea to VIN (C_vea); crossover 0.18-0.25 MHz, far from 2 MHz | psr_2m at both ESRs, every corner, run 2: 34.0-40.3 dB (worst ff_cold, 50 mOhm); the psr bench prints k_2m | handled |
| R8 order of the tracking branch | VIN - (M_z || R_p) - C_z - vea, C_z's bottom plate on the M_z side; the plate's estimate (1.0 pF) in the schematic | the netlist of cells/shrivo_track.spice (read: XMZ1..4 from vin to x, XRP from vin to x, XCZ from vea to x, XCPAR from x to vin); LVS of the drawn core comes with the layout | netlist handled; LVS not built (layout in signoff/pending) |
| R9 benches could pass a dead regulator | the bias start-up's dead state is not a DC solution; every .ac, .noise, .dc and .op deck checks VOUT within 1.5 % and the bias current and quits otherwise | the op checks run in every such deck of run 2 (none tripped once regulation was fixed; in run 1 they stopped the ss_hot runs that had lost regulation) | start-up and checks handled; the planted fault that kills the start-up is not built yet, and the trim tree now has an NMOS in the fb path (both in signoff/pending) |
