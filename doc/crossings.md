# Crossings

The regulator's start, rejection, limit and short-release benches also run at the crossings that
the specification's ranges allow beyond its five corners (signoff/crossings.toml): ss with res and
cap low at -40 and 125 C (3.0 V), ff at 3.0 V and 125 C, and tt with passives at both ends. They
were run once, outside CI, with `signoff sim signoff/crossings.toml psr startup limit release --corner
ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,tt_rchigh,tt_rclow --samples 0` on commit 3c9c682, with the
core from its extraction. The table below is that command's spec/table.md, copied unchanged.

One row misses at a crossing: the release from a short at ss_rclow_cold starts at 102.2 mA (100 mA
limit), the current into 1 Ohm there being 101.3 mA. It is listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply rejection at 10 kHz, 32 mA, 3.0 V input | at least 40 | 48.468 | dB | tt_rchigh esr=0.005 vdd=3.0 | 48.468 | 50.496 | met on the schematic |
| supply rejection at 2 MHz (the buck's ripple), 32 mA, 3.0 V input | at least 30 | 35.924 | dB | tt_rclow esr=0.05 vdd=3.0 | 35.924 | 41.162 | met on the schematic |
| stretch: supply rejection at 10 kHz | at least 50 | 48.468 | dB | tt_rchigh esr=0.005 vdd=3.0 | 48.468 | 50.496 | missed on the schematic (stretch) |
| time from enable until the output stays within 1.5% of 1.8 V | at most 60 | 47.722 | us | tt_rchigh | 27.547 | 47.722 | met on the schematic |
| peak input current during start-up | at most 100 | 81.673 | mA | ss_rclow_cold | 44.254 | 81.673 | met on the schematic |
| load current the limiter allows before the output falls out of regulation | at least 40 | 56.405 | mA | tt_rchigh | 56.405 | 81.055 | met on the schematic |
| R9, R12: the psr bench's operating point regulates (VOUT within 1.5%, bgood high, bias current in its band) | at least 1 | 1 |  | ss_rclow_cold esr=0.005 vdd=3.0 | 1 | 1 | met on the schematic |
| load at which the limiter first sources 0.1 uA into vea: silent over the whole load range | at least 44 | 49.471 | mA | tt_rchigh | 49.471 | 71.934 | met on the schematic |
| R9, R12: the limit bench starts regulating at 10 mA, from the bias's dead state as the solver's first guess | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met on the schematic |
| R11: the short-release bench regulated (VOUT within 1.5% of 1.8 V) before the short | at least 1 | 1 |  | ss_rclow_cold | 1 | 1 | met on the schematic |
| R11: peak input current after a 1 Ohm short is removed (10 mA load, short held 200 us) | at most 100 | 102.15 | mA | ss_rclow_cold | 70.434 | 102.15 | missed on the schematic |
| R11: time from the removal of a 200 us, 1 Ohm short until VOUT stays within 1.5% of 1.8 V (10 mA load) | at most 60 | 43.572 | us | tt_rchigh | 24.132 | 43.572 | met on the schematic |

## Loop, trim and model

The loop, trim and model benches ran once more at the same crossings, outside CI, with `signoff sim
signoff/crossings.toml loop trim model --corner ss_rclow_cold,ss_rclow_hot,ff_3v0_hot,tt_rchigh,tt_rclow
--samples 0` on commit 562d110, with the core from its extraction; the table is that command's
spec/table.md, copied unchanged. The trim bench alone ran again at the five crossings on commit
3d98aa8, after its operating points were reworked (doc/failures.md, F18), and gave the same trim
figures.

Every figure holds except two of the loop bench's 70 operating-point checks: at ss_rclow_hot, 50
mOhm, 0.3 mA and at tt_rclow, 50 mOhm, 1 mA, .op failed every DC method and fell back on the 300 us
transient, which ends with VOUT at 1.8000 V but still falling, so the regulator's own current reads
15.5 uA against the check's 20 uA floor. The phase margins there (60.3 and 57.7 deg) come from that
state. These two cases are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output within 1.5% of 1.8 V after trim, 3.0-3.6 V in, 0.1-40 mA | at most 1.5 | 0.036 | % | ss_rclow_cold | 0.0052 | 0.036 | met on the schematic |
| output change from the lowest to the highest trim code (about +-3%) | at least 5.6 | 6.0277 | % | ss_rclow_cold | 6.0277 | 6.0296 | met on the schematic |
| largest output change between adjacent trim codes (0.4% steps) | at most 0.45 | 0.4252 | % | ss_rclow_hot | 0.4251 | 0.4252 | met on the schematic |
| loop phase margin from 0.1 to 40 mA, ESR 5 to 50 mOhm | at least 45 | 47.557 | deg | ss_rclow_cold esr=0.005 iload=0.04 | 47.557 | 63.056 | met on the schematic |
| the Python model's rejection at 10 kHz against the transistors' at the same corner | at most 3 | 0.317 | dB | ss_rclow_cold | 0.271 | 0.317 | met on the schematic |
| output within 1.5% of 1.8 V after trim at tt, 3.0-3.6 V in, 0.1-40 mA | at most 1.5 | 0.036 | % | ss_rclow_cold | 0.0052 | 0.036 | met on the schematic |
| R9, R12: the loop bench's operating point regulates at every load | at least 1 | 0 |  | ss_rclow_hot esr=0.05 iload=0.0003 | 0 | 1 | missed on the schematic |
| the model's largest output change between adjacent trim codes, (VREF + V_os) / beta(code) from the divider block | at most 0.45 | 0.4253 | % | ff_3v0_hot | 0.425 | 0.4253 | met on the schematic |
