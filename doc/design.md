# Design notes of the blocks

The design reasoning of the soft-start and the feedback divider, moved out of their netlists;
the datasheet's design section is written from it. Sizes beside the devices stay in the cells.

## shrivo_ss

Ports: vin gnd bgood ib ref fb vea ss release start. The architecture lists no ib on this cell but
gives shrivo_bias an ib_ss output: it is taken here, a 1 uA sink, to bias the OTA and the clamp.
ss feeds the error amplifier's second reference input (the lower of ref and ss sets the output),
so VOUT follows the ramp up to 1.8 V. release (VIN-domain, to shrivo_track's hold switch) goes
high once the start pre-charge is done; start (VIN-domain, to shrivo_fb) is high while
ss < ref + ~0.1 V.

Function:

Ramp current from VREF / R (R2): an NMOS-input OTA forces r = ref across R_ss (25 res_high_po
units w=0.69 l=100, 1.19 MOhm at tt: the limiter's sense resistor's type and width), so the
follower MX carries 1.0 uA; the PMOS mirror MPR:MPO (2:1) gives 0.5 uA into C_ss = 15.3 pF.
Ramp time 0 -> 1.2 V: T = 2 R_ss C_ss = 36 us at tt; it scales as R (like 1/limit) and as C.

Clamp (R2): ss is held to at most fb + ~30 mV. A PMOS pair compares fb (MPCB) with the lower of
ss (MPCA, the same size) and ref (MPCC, four times wider); the fb side's current, less a dead
zone of 0.55 of the 1 uA tail (MNZ), is mirrored 1:10 (MND:MNS) into ss. Measured slope of the
pair ~70 mV per e-fold (W=8 L=2 at 0.5 uA, benches/blocks/ss_clamp.sp), so the sink starts at
ss - fb ~ 70 mV x ln(0.55/0.45) = 14 mV and equals the 0.5 uA ramp at ln(0.6/0.4) -> 28 mV: ss
waits for fb. At the start the amplifier (equal ss and fb widths) sees those ~28 mV, ~4 uA of
its 12 uA, so it brings vea down without railing. In regulation fb = ref against the wider MPCC:
the fb side carries 0.2 uA, and the sink starts only once fb is ~110 mV below ref (a short or a
current limit); ss then falls to fb + ~28 mV and VOUT comes back on a ramp.
ss is held at 0 while bgood is low (R3) and until the pre-charge is done; after start-up it
charges on to vin, far above ref.

Pre-charge (R10): from bgood, a pull-down brings vea to where a replica stack (one pass finger
as a diode, then a follower copy with its gate on vea) carries 0.5 uA, i.e. the pass device at
~0.5 mA, while x of shrivo_track is held at vin, so C_z starts at its working voltage. The
pull-down is 40 x (1 uA - replica current), capped at 31-60 uA, so it tapers as vea nears the
level. A reset-dominant latch (charged) then releases ss and x together; only bgood low clears
it. Held, the pre-charge is not a DC solution: the pull-down's equilibrium (replica >= 0.7 uA
against the amplifier's 12 uA) is past the trip. The stack stays closed while start is high.

Start flag (R11): a PMOS pair, ss side four fingers against ref's one with a 1:2 mirror, trips at
ss = ref + nUT ln 8 (~0.1 V at tt); start enables the trim tree's NMOS halves during a start, a
limit and its recovery, and not in regulation (ss at vin). It rises at once and falls in ~12 us.

Budget (tt): NMOS bias 1 + OTA 0.5 + R_ss 1 + ramp 0.5 + clamp 1 + start flag 1.5 = 5.5 uA from
vin; the pre-charge draws 1.5 uA plus its pull-down only between bgood and charged, and its
stack tens of uA while start is high.

Tables: sizing/tables/{pfet,nfet}_L2_tt.csv; junctions W*0.29 / 2*(W+0.29) a finger.

## shrivo_fb


Ports: vin gnd vout start t0 t1 t2 t3 fb

start   VIN-domain flag from shrivo_ss, high while ss < ref + ~0.1 V: enables the NMOS halves.

t0..t3  trim code (0 / vin levels), code = 8 t3 + 4 t2 + 2 t1 + t0; each code step raises VOUT 0.4 %.

fb      the selected tap, to the error amplifier's fb input (no DC load).

Divider: 93 unit-equivalents of the shared res_high_po unit (w=0.69 l=10, ~4.9 kOhm): 456 kOhm,
3.9 uA at 1.8 V (budget ~5 uA; units >= 1 kOhm). From gnd: 60 units, one quad (4 units in
parallel, 0.25 unit), tap15, 15 quads with a tap above each (tap14 .. tap0), then 29 units to
vout. Tap k sits at (60.25 + 0.25 (15 - k)) / 93 of vout: code 8 = 62/93 = 2/3 exactly; code 0
= 64/93 (VOUT -3.125 %), code 15 = 60.25/93 (VOUT +2.90 %); steps 0.392-0.415 %, span 6.03 %.
Every element is the same unit, so the ratios hold over process and temperature.
Thermal noise at fb (code 8): R_top || R_bot = 31 || 62 units = 101 kOhm -> ~41 nV/rtHz.

Tree: 4 levels of 2:1 selectors (t0 at the taps .. t3 at fb), 30 transmission gates, no DC current.
Each gate: PMOS W=20 L=0.5 in its own n-well tied to its tap-side node (gate 0 to close), and a
W=2 L=0.5 NMOS (gate vin to close). The PMOS carries the regulating taps (~1.2 V): R_on of
W=20 ~2.1 kOhm tt, ~4.8 kOhm ss_cold, so the 4-switch path is 8-19 kOhm against the divider's
101 kOhm (8-19 % of its noise power). The NMOS is there for the start: a PMOS-only tree opens
while the taps are below its |Vth| (VOUT < ~1.5 V), fb then followed VOUT through C_ff and the
junctions (fb/VOUT ~1 instead of 2/3), and when the tree closed near 1.2 V of VOUT the loop
pulled VOUT up by half as much again in a few us: 93 mA of inrush at tt (doc/failures.md).
The NMOS gates are driven from start (R11): they follow the code while ss is below ref + ~0.1 V
(a start, a limit, its recovery) and are held at 0 in regulation, so no fully-on
nfet_g5v0d10v5 sits in the fb path when the noise is judged. They follow start's edges, which
shrivo_ss makes slow on the way down: the gates couple into the taps, and a fast fall dipped fb
by 33 mV (ff_cold), enough to push VOUT up 13 mV at the end of the start.

Noise: benches/blocks/fb_switch_noise.sp found a fully-on NMOS read at only 0.46-0.58 of
4kT/R_on in .noise (the kit's tnoimod=1); with start low none is on in regulation.

C_ff: MIM 30 x 30 um (~1.8 pF, c1 bottom plate on vout) from vout to fb: ~2x the fb node's
capacitance (EA input pair 0.3-0.6 pF plus the tree's last level ~0.2 pF).

Trim pins: two inverters each (the pin drives one inverter gate; the selectors use both phases),
and two start-gated drives for the NMOS gates.

