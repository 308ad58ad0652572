# Crossings

The regulator's benches also run at the crossings that the specification's ranges allow beyond its
five corners (signoff/crossings.toml): ss and ff with res and cap low at -40 and 125 C (3.0 V), and
tt with passives at both ends. They run outside CI; each table below is made of rows of a
command's spec/table.md, copied unchanged, and says which leaves were extracted.

## Start, limit and short release

The start, limit, limit-loop and short-release benches ran on commit fb43ec2, with the limiter acting
on the soft-start's ramp node and every leaf from its extraction, with `signoff sim
signoff/crossings.toml release limit limitloop startup --corner
ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,ff_3v0_cold,tt_rchigh,tt_rclow --samples 0 -j 6 --out
build/crossings_r19`; the table is that command's. The start bench runs the resistive-start row
at 45 and 90 Ohm, as that row's `at` gives, beside the 18 kOhm load of the other two rows.
`--samples 0` leaves out the mismatch rows, which the sign-off judges at their binding corners.

These runs predate the soft-start clamp's dead zone at 0.7 of its tail (doc/failures.md F43), which
was not run at the crossings; at the five corners it left the nominal start, limit-loop and
release figures within 0.5 us and 2 deg of these cells' (`signoff sim` at the five corners before
and after it).

Every row holds at every crossing. The foldback's share is greatest at ff_3v0_cold, 0.786 against
0.8, and the no-load start's input current at ss_rclow_cold, 95.3 mA. No row judges the input
current of the resistive starts; it peaks at 105.3 mA, into 45 Ohm at tt_rclow with the load's own
40 mA included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from enable until the output stays within 1.5% of 1.8 V | at most 60 | 48.951 | us | tt_rchigh | 28.288 | 48.951 | met |
| peak input current during start-up | at most 100 | 95.342 | mA | ss_rclow_cold | 49.757 | 95.342 | met |
| load current the limiter allows before the output falls out of regulation | at least 40 | 76.873 | mA | tt_rchigh | 76.873 | 103.58 | met |
| phase margin of the current-limit loop while it limits into 10 and 1 ohm | at least 45 | 67.293 | deg | ff_3v0_cold rload=10 | 67.293 | 91.192 | met |
| load at which the ramp node first falls 0.5 V below VIN, where the limiter's sink outgrows the ramp's 0.5 uA: silent over the whole load range | at least 44 | 74.71 | mA | tt_rchigh | 74.71 | 103.63 | met |
| R15: current into 1 Ohm over the load at 2 % low; the threshold folds back with VOUT to 0.65 of its value | at most 0.8 | 0.78563 |  | ff_3v0_cold | 0.75598 | 0.78563 | met |
| R9, R12: the limit bench starts regulating at 30 mA, from the bias's dead state as the solver's first guess | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met |
| R9, R12: the limitloop bench is limiting (VOUT 2% low), the limiter sinks at least 0.1 uA from the ramp node, bgood high | at least 1 | 1 |  | ss_rclow_cold rload=1 | 1 | 1 | met |
| R19: A2's input error (sense less threshold) while limiting into 10 and 1 ohm; zero by unit counts where the sink equals the ramp's current, so the limiter's state is drawn | at least -25, at most 25 | 5.677 | mV | ss_rclow_cold rload=1 | -0.17885 | 5.677 | met |
| R13, R19: the main loop's phase margin (Tian's injection at fb) while limiting into 10 and 1 ohm, at its last 0 dB crossing; where the limit loop holds its gain just under 0 dB, at the gain's peak | at least 45 | 117.2 | deg | ff_3v0_hot rload=1 | 117.2 | 152.44 | met |
| R13, R19: the main loop's gain margin while limiting into 10 and 1 ohm, where its phase first falls through -180 deg | at least 10 | 49.153 | dB | ff_3v0_cold rload=1 | 49.153 | 51.612 | met |
| R11: the short-release bench regulated (VOUT within 1.5% of 1.8 V) before the short | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met |
| R11: peak input current after a 1 Ohm short is removed (10 mA load, short held 50 us) | at most 100 | 81.148 | mA | ss_rclow_cold | 58.278 | 81.148 | met |
| R15: start into 45 and 90 Ohm (40 and 20 mA at 1.8 V): the foldback neither stops nor slows a start past the settling row | at most 60 | 49.165 | us | tt_rchigh rload=45 | 28.321 | 49.165 | met |
| R11: time from the removal of a 50 us, 1 Ohm short until VOUT stays within 1.5% of 1.8 V (10 mA load) | at most 60 | 52.662 | us | tt_rchigh | 33.042 | 52.662 | met |

## Rejection, model and loop

The rejection, model and loop benches ran on commit 3bfd483, every leaf from its extraction, with
`signoff sim signoff/crossings.toml psr model loop --corner
ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,ff_3v0_cold,tt_rchigh,tt_rclow --samples 0 -j 7 --out
build/crossings_r19_psr`; the table is that command's. Every row holds. The phase margin is least
at ff_3v0_cold with 5 mOhm at 40 mA, 46.9 deg (50.0 deg in the earlier run below, with only the
core extracted), and the 2 MHz rejection there, 51.2 dB at 3.6 V with 50 mOhm. The trim bench was
not run at the crossings on these cells.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply rejection at 10 kHz, 32 mA, 3.0 V input | at least 40 | 55.976 | dB | tt_rchigh esr=0.05 vdd=3.0 | 55.976 | 61.355 | met |
| supply rejection at 2 MHz (the buck's ripple), 32 mA, 3.0 V input | at least 30 | 51.455 | dB | ff_3v0_cold esr=0.05 vdd=3.0 | 51.455 | 54.513 | met |
| stretch: supply rejection at 10 kHz | at least 50 | 55.976 | dB | tt_rchigh esr=0.05 vdd=3.0 | 55.976 | 61.355 | met (stretch) |
| loop phase margin from 0.1 to 40 mA, ESR 5 to 50 mOhm | at least 45 | 46.857 | deg | ff_3v0_cold esr=0.005 iload=0.04 | 46.857 | 62.771 | met |
| the Python model's rejection at 10 kHz against the transistors' at the same corner | at most 3 | 1.166 | dB | ss_rclow_hot | 0.904 | 1.166 | met |
| R9, R12: the psr bench's operating point regulates (VOUT within 1.5%, bgood high, bias current in its band) | at least 1 | 1 |  | ss_rclow_cold esr=0.005 vdd=3.0 | 1 | 1 | met |
| R16: rejection of the buck's 2 MHz ripple at 32 mA, at both ends of the input and of the ESR | at least 45 | 51.15 | dB | ff_3v0_cold esr=0.05 vdd=3.6 | 51.15 | 54.513 | met |
| stretch: rejection of the 2 MHz ripple | at least 50 | 51.15 | dB | ff_3v0_cold esr=0.05 vdd=3.6 | 51.15 | 54.513 | met (stretch) |
| R9, R12: the loop bench's operating point regulates at every load | at least 1 | 1 |  | ss_rclow_cold esr=0.005 iload=0.0001 | 1 | 1 | met |
| the model's largest output change between adjacent trim codes, (VREF + V_os) / beta(code) from the divider block | at most 0.45 | 0.4253 | % | ff_3v0_hot | 0.4251 | 0.4253 | met |
| R16: the Python model's rejection at 2 MHz against the transistors' at the same corner, at both ESRs | at most 1 | 0.072 | dB | ss_rclow_cold | 0.031 | 0.072 | met |

## Earlier runs

The sections below are the crossings' earlier runs, on the commits they name, before every leaf was
drawn; the trim rows of the last one are the only crossing figures of the trim bench.

### Rejection and model

The rejection and model benches ran at the six crossings on commit 2acc30b, whose trim tree drives
its open PMOS gates from VOUT (doc/failures.md F26), with `signoff sim signoff/crossings.toml psr
model --corner ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,ff_3v0_cold,tt_rchigh,tt_rclow --samples 0 -j 4
--out build/crossings_psr`; the table is that command's. The rows whose `at` names 3.6 V run the
crossings at 3.6 V as well, so ff_3v0_cold at 3.6 V is ff_cold. Every row holds; the 2 MHz
rejection is least there, 52.9 dB with 50 mOhm.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply rejection at 10 kHz, 32 mA, 3.0 V input | at least 40 | 55.871 | dB | tt_rchigh esr=0.005 vdd=3.0 | 55.871 | 61.312 | met on the schematic |
| supply rejection at 2 MHz (the buck's ripple), 32 mA, 3.0 V input | at least 30 | 53.08 | dB | ff_3v0_cold esr=0.05 vdd=3.0 | 53.08 | 56.184 | met on the schematic |
| stretch: supply rejection at 10 kHz | at least 50 | 55.871 | dB | tt_rchigh esr=0.005 vdd=3.0 | 55.871 | 61.312 | met on the schematic (stretch) |
| the Python model's rejection at 10 kHz against the transistors' at the same corner | at most 3 | 0.915 | dB | tt_rclow | 0.694 | 0.915 | met on the schematic |
| R9, R12: the psr bench's operating point regulates (VOUT within 1.5%, bgood high, bias current in its band) | at least 1 | 1 |  | ss_rclow_cold esr=0.005 vdd=3.0 | 1 | 1 | met on the schematic |
| R16: rejection of the buck's 2 MHz ripple at 32 mA, at both ends of the input and of the ESR | at least 45 | 52.877 | dB | ff_3v0_cold esr=0.05 vdd=3.6 | 52.877 | 56.254 | met on the schematic |
| stretch: rejection of the 2 MHz ripple | at least 50 | 52.877 | dB | ff_3v0_cold esr=0.05 vdd=3.6 | 52.877 | 56.254 | met on the schematic (stretch) |
| the model's largest output change between adjacent trim codes, (VREF + V_os) / beta(code) from the divider block | at most 0.45 | 0.4253 | % | ff_3v0_hot | 0.4248 | 0.4253 | met on the schematic |
| R16: the Python model's rejection at 2 MHz against the transistors' at the same corner, at both ESRs | at most 1 | 0.596 | dB | ss_rclow_cold | 0.466 | 0.596 | met on the schematic |

### Loop and trim

The loop bench ran at the six crossings on the benches of commit 654f415, whose Tian step reads its
first ac plot by name (a transient operating point inside ac had left `ac1.vva` undefined at
tt_rchigh, 0.1 mA), with `signoff sim signoff/crossings.toml loop --corner
ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,ff_3v0_cold,tt_rchigh,tt_rclow --samples 0 -j 8 --out
build/crossings_loop3`; its two rows below come from that command's table. The other four rows
come from `signoff sim signoff/crossings.toml loop trim model --corner
ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,tt_rchigh,tt_rclow --samples 0` on commit 562d110, before the
limiter's redesign. The trim bench alone ran again at those five crossings on commit 3d98aa8, after
its operating points were reworked (doc/failures.md, F18), and gave the same trim figures.

The phase margin is least at ff_3v0_cold with 5 mOhm at 40 mA, 50.0 deg (45.5 deg on f47a1cf,
before the trim tree's open gates moved from VIN to VOUT); at ss_rclow_cold it is 51.8 deg. All 84
operating points regulate, tt_rclow at 1 mA with 50 mOhm included, which failed its check on
f47a1cf. At six, .op fails gmin and source stepping and falls back on the 300 us transient:
ss_rclow_hot at 1 mA, tt_rchigh at 0.1 mA and tt_rclow at 0.3 mA, each at both ESRs. Four of them
end with VOUT within 0.2 mV of 1.8 V and regulator currents of 86-201 uA. The two at tt_rchigh,
0.1 mA, have not settled: VOUT is 8.2 mV (5 mOhm) and 0.6 mV (50 mOhm) low and the regulator draws
246 and 310 uA, against 62 uA at 0.3 mA there. They pass the check, and their margins (63.7 and
64.6 deg) are read on that state.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output within 1.5% of 1.8 V after trim, 3.0-3.6 V in, 0.1-40 mA | at most 1.5 | 0.036 | % | ss_rclow_cold | 0.0052 | 0.036 | met on the schematic |
| output change from the lowest to the highest trim code (about +-3%) | at least 5.6 | 6.0277 | % | ss_rclow_cold | 6.0277 | 6.0296 | met on the schematic |
| largest output change between adjacent trim codes (0.4% steps) | at most 0.45 | 0.4252 | % | ss_rclow_hot | 0.4251 | 0.4252 | met on the schematic |
| loop phase margin from 0.1 to 40 mA, ESR 5 to 50 mOhm | at least 45 | 50.044 | deg | ff_3v0_cold esr=0.005 iload=0.04 | 50.044 | 65.968 | met on the schematic |
| output within 1.5% of 1.8 V after trim at tt, 3.0-3.6 V in, 0.1-40 mA | at most 1.5 | 0.036 | % | ss_rclow_cold | 0.0052 | 0.036 | met on the schematic |
| R9, R12: the loop bench's operating point regulates at every load | at least 1 | 1 |  | ss_rclow_cold esr=0.005 iload=0.0001 | 1 | 1 | met on the schematic |
