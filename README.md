# Shrivo

Shrivo is a 1.8 V, 40 mA low-dropout post-regulator for the RF rail of an automotive GNSS
receiver on SKY130. It follows the 3.3 V buck converter (3.0-3.6 V in) and must reject the buck's
2 MHz ripple. A PMOS-input folded-cascode error amplifier drives a PMOS source-follower buffer,
which drives a 14 mm PMOS pass device; pole-zero-tracking compensation (a transistor biased in step
with the load, in series with a MIM capacitor from VIN to the amplifier output) keeps phase margin
from 0.1 to 40 mA into the off-chip 1 uF. Every device is a g5v0d10v5 transistor, res_high_po or
cap_mim_m3_1; the circuits are hand-written ngspice netlists in cells/, one block a file.

## Block diagram

```
 VIN ──┬──────────┬───────────┬──────────────┬──────────────┬────────────┐
  EN ─►│ bias +   ├►soft-start├► error amp ──vea─► buffer ──vg─► pass PMOS ├──► VOUT ── 1 uF + ESR
       │ start-up │  (ss)     │ (+ref,+ss,-fb)│  (follower)  │  14 mm     │
       └──┬───────┘           └──▲──────▲─────┘   ▲          └─────┬──────┘
  VREF ───┴──────────────────────┘      │ fb      │ tracking: VIN-(Mz||Rp)-Cz-vea
 TRIM[3:0] ─► divider, 16 taps, Cff ────┘         └ limiter (1:1000 replica) lifts vea
```

## Results
<!-- results:begin -->
Not generated yet: run `make test`, then `make readme`.
<!-- results:end -->

## Commands

- `make test` is the test command (CI's `.ci/run` runs it): pytest on the sizing look-up, then
  `signoff run signoff/shrivo.toml`; it prints signoff/pending and fails on SIGNOFF FAIL or ERROR.
- `make sim` runs each of the regulator's benches at tt through `signoff sim` and prints figures.
- `make tables` remakes the gm/ID tables (sizing/gmid.py); `make readme` remakes the table above
  from the last sign-off run (scripts/results_table.py).

`signoff` is a tool this project needs (it is not part of the repository). Its last line decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in
signoff/pending, which CI prints; this first cut ends OPEN.

## Layout of the repository

cells/ (one leaf block a file, and the top wiring cells/shrivo_ldo.spice), benches/ (one deck for
each row; benches/trim.py is a command bench; benches/blocks/ holds the block benches run by
benches/blocks/run.py), sizing/ (gm/ID sweeps and look-up), signoff/ (configuration, the locked
limits, pending), docs/ (loop analysis, review table, failures).
