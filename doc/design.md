# Design notes of the blocks

The design reasoning of each block of cells/, kept out of its netlist; the datasheet's design
section is written from it. Sizes and their reasons stay beside the devices in the cells. R1-R14
are the findings of the Shrivo design review (doc/design_review.rst lists each with its fix).
Densities and gm/ID come from sizing/tables/{pfet,nfet}_L*_tt.csv unless a cell names another
table; a finger's junctions are W x 0.29 um with a perimeter of 2 (W + 0.29) um, except where a
cell says its strips are shared.

## shrivo_ldo

The top cell wires the blocks in the order of the block diagram in README.md.

| port | direction | carries |
|---|---|---|
| VIN | supply | 3.0-3.6 V from the buck converter |
| GND | supply | ground |
| VOUT | output | the regulated 1.8 V, into the off-chip 1 uF |
| VREF | input | the 1.2 V reference |
| EN | input | enable, a CMOS level of 0 or VIN |
| TRIM0..TRIM3 | input | the trim code, CMOS levels of 0 or VIN |

Two 0 V sources break the loops where Tian's injection goes in: vprb_fb between the divider tap
and the amplifier's fb input (the main loop), vprb_lim between the limiter's sink and the
soft-start's ramp node (the limit loop, R13, R19). They are wires in the product and in the layout. vg and fb carry wire
estimates until these nets are drawn: 0.1 pF for ~600 um of met2/met3 from the follower to the
pass array and the replica, and 0.05 pF for ~300 um from the divider tree to the input pair.

## shrivo_ea

A PMOS-input folded cascode with two positive inputs.

| port | direction | carries |
|---|---|---|
| vin | supply | VIN |
| gnd | supply | ground |
| bgood | input | high once the bias runs; low pulls vea to vin |
| ib | input | 1 uA sink from shrivo_bias, held by the diode XMB0 and mirrored from it |
| ref | input | positive input, the reference |
| ss | input | positive input, the soft-start ramp; the lower of ref and ss wins |
| fb | input | negative input; vea rises when fb is above the lower of ref and ss |
| vea | output | to the buffer's follower and the tracking branch |

The ref and ss devices sit in parallel on the same side of the pair, so the lower gate takes the
tail. The folded cascode leaves room for the tail on a 3.0 V input: it needs 0.3 V above 1.2 V
plus a Vsg of 1.20 V at ss_cold (R1). The cascodes run in weak inversion (gm/ID ~18) and the
sinks at a Vds of ~0.15 V, so vea swings down to ~0.25 V; cascodes of 1 um length bound the
output resistance, for a gain of 60-70 dB.

Budget (tt): tail 16 uA, the top mirror 2 x 4 uA, three 1 uA bias branches and the 1 uA ib, ~28
uA of the 40 uA line. gm is 0.14 mS (8 uA a side at gm/ID 17.8), held over the corners by weak
inversion, which the 40 uA class amplifier needs (R6). vea sinks at most 12 uA, so the limiter's
full scale overrides it (R4). With bgood low XMPU pulls vea to vin (R3); the amplifier is
unbiased then.

The soft-start devices have the reference devices' width. At the start the amplifier then sees
only the soft-start clamp's offset, ~4 uA of its sink, and does not rail. A built-in ss offset
(twice the width) was dropped: it sat above the clamp's onset (doc/failures.md, A1).

## shrivo_buf

The buffer between the amplifier and the pass device's gate.

| port | direction | carries |
|---|---|---|
| vin | supply | VIN |
| gnd | supply | ground; the follower's drain |
| bgood | input | low pulls vg to vin, the pass device off (R3) |
| ib | input | 1 uA sink from shrivo_bias, mirrored 1:25 |
| vea | input | the follower's gate |
| vg | output | the pass device's gate, ~14 pF |

A PMOS source follower in its own n-well, tied to its source so it has no body effect, is
biased by 25 uA from vin plus a share of the load. XMSEN is one finger of the pass device drawn
as a diode into vg (1:1000): it adds I_load / 1000 to the follower current, 32 uA at 32 mA, and
its 1/gm to vin ties vg to vin at the ripple frequency, which raises k.

Budget (tt): 25 uA at no load; 57 uA at 32 mA with gm(follower) 0.63 mS (>= 0.5 mS), so the vg
pole, (gm_F + gm_sen) / 14 pF, sits near 10 MHz, at least 3x the loop's crossing at every load
(R6). Vsg of the follower is at most 1.25 V at 40 mA (65 uA) at ss_cold (R1).

## shrivo_pass

| port | direction | carries |
|---|---|---|
| vin | supply | source and n-well |
| vg | input | gate, from the buffer |
| vout | output | drain, VOUT |
| rd | output | the replica's drain, to the limiter |

The width comes from the 3.0 V dropout case (pfet_L0.5_ss at |Vds| = 1.2 V): 40 mA at ss, -40 C,
needs at most 2.9 uA/um for a Vsg of 1.30 V (R1), hence 14 mm. At tt and 32 mA gm/ID is 9.2 and
gm 0.29 S, the gm of the rejection budget (doc/loop.md). The device is 1000 equal fingers of
W=14 L=0.5, so one more finger is an exact 1:1000 copy: the limiter's replica, the buffer's load
sense and the soft-start's pre-charge replica are each such a finger, drawn as their own
instances for their own mismatch draws. The replica is drawn inside this cell, at the array's
centre, and its drain rd is a port of its own; the limiter holds rd at VOUT.

Layout (layout/pass.py, 159 x 132 um): seven rows of shared diffusion, six of 144 fingers and the
centre one of two 68-finger halves around the replica's island, each diffusion ended by a dummy
with its gate and both sides on vin. The replica is one finger at the array's exact centre with
1 um breaks either side; the dummy beside its drain has gate, source and drain on rd, so that it
is off and LVS drops it. Every strip has met1; each row has six met2 lanes, vin and vout in turn,
under 36 met3 columns that rise to a vin bar above the array and drop to a vout bar below. Each
row's gate heads are joined by a met1 ladder to met3 vg spines at both sides; the replica's drain
and gate leave on their own met2 tracks. On Magic's extraction (`signoff extract`) the wiring adds
~1.5 pF to vg (0.86 pF to vin, 0.64 pF to vout) beside the gate's own capacitance.

The regulator's benches simulate every leaf from the project's own extraction (`make merged`:
layout/merged.py runs Magic's ext2spice with parallel devices merged): the pass array's 1000
fingers are one device with m=1000 mult=1000, so its mismatch spread is the drawn array's, and
the dummies, whose pins are all on vin, are dropped. Magic's extraction one device a finger made
the regulator's benches several times slower (shared/tool-notes.md; doc/failures.md F31).

## shrivo_track

The pole-zero tracking branch.

| port | direction | carries |
|---|---|---|
| vin | supply | VIN |
| vg | input | the pass device's gate, which biases M_z with the load |
| vea | inout | the amplifier's output node, C_z's top plate |
| release | input | from shrivo_ss; low holds x at vin during the start pre-charge |

The order is VIN - (M_z || R_p) - x - C_z - vea (R8). R_z = M_z || R_p sets the zero
1/(2 pi R_z C_z) and, with C(vea), the vea pole at every load. M_z is four units of the pass
device's length in series with gate vg, so its threshold is the pass device's and its resistance
falls as the load rises: R_z is ~60 kOhm at 32 mA (benches/blocks/track_rz.sp). R_p, 1.0 MOhm,
bounds R_z at light load (R5); it is the low end of 1-1.5 MOhm because the vea pole at 0.1 mA is
R_p C(vea), ~100 kHz, and must stay at least 3x the ~25 kHz crossing there. C_z, 25.5 pF, makes
the dominant pole with the amplifier's output resistance. Its bottom plate is on x, drawn over
a met2 shield at vin whose ~1.3 pF to vin comes from the extraction. C_vea, 0.3 pF from vea to
vin, ties vea to vin at 2 MHz, so vg carries the ripple and Vsg(pass) does not (R7). The branch
carries no DC current.

During the start, release low holds x at vin while vea is brought down, so C_z starts at its
working voltage (R10).

## shrivo_fb

| port | direction | carries |
|---|---|---|
| vin | supply | VIN, for the trim-pin buffers' NMOS-gate drives |
| gnd | supply | ground |
| vout | input | VOUT, the divider's top and the supply of the PMOS switch gates |
| start | input | VIN-domain flag from shrivo_ss, high while ss < ref + ~0.1 V: enables the NMOS halves |
| t0..t3 | input | trim code (0 / vin levels), code = 8 t3 + 4 t2 + 2 t1 + t0; each step raises VOUT 0.4 % |
| fb | output | the selected tap, to the amplifier's fb input (no DC load) |

Divider: 93 unit-equivalents of the shared res_high_po unit (w=0.69 l=10, ~4.9 kOhm): 456 kOhm,
3.9 uA at 1.8 V (budget ~5 uA; units >= 1 kOhm). From gnd: 60 units, one quad (4 units in
parallel, 0.25 unit), tap15, 15 quads with a tap above each (tap14 .. tap0), then 29 units to
vout. Tap k sits at (60.25 + 0.25 (15 - k)) / 93 of vout: code 8 = 62/93 = 2/3 exactly; code 0
= 64/93 (VOUT -3.125 %), code 15 = 60.25/93 (VOUT +2.90 %); steps 0.392-0.415 %, span 6.03 %.
Every element is the same unit, so the ratios hold over process and temperature.
Thermal noise at fb (code 8): R_top || R_bot = 31 || 62 units = 101 kOhm -> ~41 nV/rtHz.

Tree: 4 levels of 2:1 selectors (t0 at the taps .. t3 at fb), 30 transmission gates, no DC current.
Each gate: PMOS W=20 L=0.5 in its own n-well tied to its tap-side node (gate 0 to close, vout to
open), and a W=2 L=0.5 NMOS (gate vin to close). The PMOS carries the regulating taps (~1.2 V): R_on of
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

Trim pins: two inverters each from vin (the pin drives one inverter gate), two start-gated drives
for the NMOS gates, and two inverters from vout for the PMOS gates. An open PMOS switch's gate is
in accumulation, 31 fF to its well (W=20 L=0.5 at 2 MHz, benches/blocks/run.py at tt), and the
well is tied to a tap. With the gates at vin, the fifteen open switches put VIN's ripple on the
divider through ~0.47 pF: fb carried 0.145 of it at 2 MHz, twelve times the 2/3 of VOUT's ripple
(benches/blocks/psr_nodes.sp at tt on the cells of b436486), and the rejection at 2 MHz fell to
35.9 dB (doc/failures.md F26). From vout the open gates carry only
VOUT's ripple and still sit above their taps (2/3 of VOUT) in a start. The vout inverters' PMOS
conduct only above ~0.9 V of VOUT, so each line that they drive high also has an NMOS from vout,
gated by the pin's vin-level copy (tn or tp), and the second inverter's pull-down takes tn: the
lines follow VOUT from 0 V. Without them the high lines jumped to VOUT at the PMOS's |Vth| and
their switch gates kicked fb, which rang the start at ff_cold (doc/failures.md A5).

Layout (layout/fb.py, 245 x 157 um): the 155 units (93 unit-equivalents and a shorted dummy at
each end) in one row on the substrate, from the left 29 units from vout, the 15 quads, the bottom
quad and 60 units to gnd; the taps leave the row left to right in code order, each on its own met3
column into the tree. The first level of selectors sits over the quads, the other three in one
band above a met2 channel; each selector PMOS in its own well tied to its source. C_ff lies beside
the last selector, so fb's whole wire is that selector's output and a short met4 strap to the top
plate (99 fF on extraction, 81 fF of it to vout). The trim buffers are at the top, their NMOS rows
among their PMOS rows: no VIN-level line (vin, start, the pins, tp, tn, tpn, tnn) reaches below the
buffer band, since a VIN line across the taps puts VIN's ripple on fb (doc/failures.md F29). On
its extraction fb carries 4e-6 of VIN at 2 MHz (fb_vin_share_2m).

## shrivo_bias

A beta multiplier with a DC start-up and the bgood flag.

| port | direction | carries |
|---|---|---|
| vin | supply | VIN |
| gnd | supply | ground |
| en | input | CMOS level 0 / vin; low turns every current off (< 10 nA) and bgood low |
| bgood | output | VIN-domain logic, high only once the core current flows |
| ib_ea, ib_buf, ib_lim, ib_ss | output | 1.0 uA sinks (tt), each its own NMOS copy; each client holds a diode PMOS at its port |

The core is an NMOS beta multiplier, MN1 (1x) and MN2 (4x) over a resistor of res_high_po
units, under a 1:1 PMOS mirror; I = VT ln 4 / R in weak inversion, plus a moderate-inversion
share. The start-up (R3, R9) senses the core current on node s: a weak long PMOS pulls s to
vin, and MS2, a copy of MN1, pulls it down. While the core carries no current s is high and MS3
pulls the PMOS gate line pg down, so the zero-current state is not a DC solution, and a .op with
en high lands in the running state. en low resets the core (pg to vin, ng to 0) and opens MS3's
path through MS4, so the start-up re-arms at every rise of en. bgood = not s: it goes high once
MS2 sinks more than the pull-up, at ~25 % of the nominal current.

Budget (tt): the core 2 x 1 uA, the four outputs 4 x 1 uA and the sense pull-up ~0.3 uA, ~6.3 uA
against the architecture's 8 uA.

Layout (layout/bias.py, 78 x 92 um): MN1 : MN2 common-centroid as B B A B B, MN2 four W=8
fingers around MN1, the four output sinks beside them at the same size; the 12 resistor units in
one row on the substrate with a shorted dummy at each end; the PMOS mirror on one shared source,
the pull-up chain folded over two rows.

## shrivo_ss

| port | direction | carries |
|---|---|---|
| vin | supply | VIN |
| gnd | supply | ground |
| bgood | input | from shrivo_bias; low holds ss at fb and clears the pre-charge latch |
| ib | input | 1 uA sink from shrivo_bias (ib_ss), biasing the OTA and the clamp |
| ref | input | VREF |
| fb | input | the divider tap, for the clamp |
| vea | inout | the amplifier's output, pulled down by the pre-charge |
| ss | output | the ramp, the amplifier's second reference input |
| release | output | VIN-domain, to shrivo_track's hold switch; high once the pre-charge is done |
| start | output | VIN-domain, to shrivo_fb and shrivo_ilim; high while ss < ref + ~0.1 V |
| rampgate | output | the ramp mirror's gate, for the limiter's tail and dead zone (R19) |
| ramp | inout | the ramp capacitor's node, which the limiter's sink pulls down (R19) |

The architecture lists no ib on this cell but gives shrivo_bias an ib_ss output, which is taken
here. ss feeds the error amplifier's second reference input (the lower of ref and ss sets the
output), so VOUT follows the ramp up to 1.8 V.

Ramp current from VREF / R (R2): an NMOS-input OTA forces r = ref across R_ss (25 res_high_po
units w=0.69 l=100, 1.19 MOhm at tt: the limiter's sense resistor's type and width), so the
follower MX carries 1.0 uA; the PMOS mirror MPR:MPO (2:1, units W=6 L=16) gives 0.5 uA into the
ramp node, on C_ss = 11.0 pF. ss is the ramp node less the Vgs of an NMOS follower (XMFL, 0.5 uA):
the node then stays above ~0.6 V even with VOUT shorted, where the limiter's and the clamp's sinks
stay saturated (F37). The follower's source rides on the substrate, so ss moves at ~0.77 of the
node's slope (F39), and C_ss is sized for that: ss reaches ref in T = 2 R_ss C_ss / 0.77 = 34 us at
tt; it scales as R (like 1/limit) and as C. The reset holds the node at a diode of four follower
widths fed by the ramp's current, the follower's Vgs at a quarter of its bias, so ss starts at ~8
mV (F38).

Matching (R20): the start at ss_hot is the ramp's time, and its spread is the ramp mirror's
ratio. Units of W=6 L=16 (96 um2, ~1.2 mV of threshold sigma, gm/ID ~7) hold the mirror within
~1 %, against ~3 % for the W=6 L=4 units before; the limiter's tail and dead zone are copies of the
same unit, so the limit loop's balance follows the ramp's current over the corners.

Clamp (R2): ss is held to at most fb + ~45 mV. A PMOS pair compares fb (MPCB) with the lower of
ss (MPCA, the same size) and ref (MPCC, four times wider); the fb side's current, less a dead
zone of 0.7 of the 1 uA tail (MNZ, 0.6 until F43), is mirrored 1:10 (MND, two fingers, to MNS, twenty) into the ramp node.
benches/blocks/ss_clamp.sp at tt (the ramp node driven, on the cells of the commit that adds this
line) puts the sink's onset at ss - fb = 58 mV and its balance with the ramp current at 76 mV: ss
waits for fb. At 0.6 of the tail (29 and 45 mV) the balance's ~14 mV sigma let the clamp sink the
ramp on some dies while the amplifier held fb at ss (F43). The diode is two fingers so that d's pole, set by its
22 gates and ~0.1 pF of wire, is twice that of a single finger: at 1:20 it lagged the main loop
while the clamp holds ss in a limit (doc/failures.md A3). In regulation fb = ref against the wider MPCC: the
fb side carries 0.2 uA, and the sink starts only once fb is ~110 mV below ref (a short or a
current limit); ss then falls to the clamp's level above fb and VOUT comes back on a ramp; in a
limit the limiter's sink then takes ss down to fb. ss is held at fb while bgood is low (R3) and
until the pre-charge is done, so the amplifier sees no input error while the pull-down works,
however far VOUT is still charged (doc/failures.md F46); with VOUT at 0 that is ground. After
start-up the ramp node charges on to vin and ss to a follower's Vgs below it, far above ref.

Pre-charge (R10): from bgood, a pull-down brings vea to where a replica stack (one pass finger
as a diode, then a follower copy with its gate on vea) carries 0.5 uA, i.e. the pass device at
~0.5 mA, while x of shrivo_track is held at vin, so C_z starts at its working voltage. The
pull-down is 40 x (1 uA - replica current), capped at 31-60 uA, so it tapers as vea nears the
level. A reset-dominant latch (charged) then releases ss and x together; only bgood low clears
it. Held, the pre-charge is not a DC solution: the pull-down's equilibrium (replica >= 0.7 uA
against the amplifier's 12 uA) is past the trip. The stack stays closed while start is high.

Floor (pre-biased start): after the latch, and while start is high, the pull-down stays on through
its own switch (XMEN2, gate charged) from a 0.5 uA unit (XMI2, switched by chargedb and startb):
40 x (0.5 uA less the replica's current). In a start from 0 V the replica carries more than 0.5 uA
once the pre-charge trips, and the floor is idle. With VOUT still charged above the ramp, the
amplifier drives vea up at 12 uA until ss reaches fb; the floor holds vea where its pull-down
meets that current (40 x 0.3 uA, the replica at ~0.2 uA by design), the pass device at its edge,
and the loop takes the ramp from there as it does from 0 V. On the prebias bench at tt from 1.5 V
(01426a9, the run's deck with its nodes saved) vea waits at 1.67 V, the input current is 0.096 mA
and VOUT falls slowly with the load, so the floor does not charge a full output. Left free, vea went to VIN and slewed past its working level when
ss reached fb (doc/failures.md F45). In regulation start is low: the unit is off and the 40
fingers carry nothing.

Start flag (R11): a PMOS pair, ss side four fingers against ref's one with a 1:2 mirror, trips at
ss = ref + nUT ln 8 (~0.1 V at tt); start enables the trim tree's NMOS halves during a start, a
limit and its recovery, and not in regulation (ss a follower's Vgs below vin). It rises at once and falls in ~12 us
through a 50 nA sink. Below ~1.5 V, where the NMOS halves are already off, an inverter on start
turns on a keeper (W=0.42 L=2, ~20 kOhm) that holds it at ground: on the sink alone start rested
at ~0.7 MOhm, carried 0.14 of VIN's 2 MHz ripple (0.004 with the keeper, benches/blocks/psr_nodes.sp
at tt), and passed it to the NMOS gate lines and the
taps. The keeper is weak against the start's pull-up (W=2 L=0.5), so a new start still rises.

Budget (tt): NMOS bias 1 + OTA 0.5 + R_ss 1 + ramp 0.5 + clamp 1 + start flag 1.5 = 5.5 uA from
vin, and 0.5 uA in the follower XMFL; the pre-charge draws 1.5 uA plus its pull-down only between bgood and charged, its
stack tens of uA while start is high, and the floor 0.5 uA while start is high after charged.

Layout (layout/ss.py, 146 x 185 um): transistors in rows on their own wells (the clamp's, the
start flag's and the replica's PMOS at ct, ft and n1), in six bands; the pre-charge pull-downs,
the NMOS analog row and the ramp mirror's row are the widest, and R_ss (25 units in one row, a
shorted dummy at each end) stands beside the three bands above them. The OTA pair is A B B A, the
clamp ref-ref | ss fb | ref-ref and the start pair ss | ref | ss; the ramp mirror is diode |
output | diode at W=6 L=16 in one row, each finger on its own diffusion, since a shared one would
put a fourth device beside the output's drain. The clamp's band sits just above the NMOS row that
holds its diode and the twenty sink fingers, which keeps d at ~95 fF and vea at ~48 fF of wiring;
XMZD (W=16) and XMRP (W=14) stand at the left of the top band. The seven ramp MIM units (30 x 25
um) and XCO lie in a 3 x 3 grid over the wide rows, their bottom plates one met3 sheet on gnd.

## shrivo_ilim

The current limiter: a 1:1000 replica of the pass device whose current, over a threshold that
folds back with VOUT, pulls the soft-start's ramp node down, so that the amplifier regulates fb at
ss, below ref, with its own gain (R4, R15, R19); a fast clamp lifts vea in a hard short.

| port | direction | carries |
|---|---|---|
| vin | supply | VIN |
| gnd | supply | ground |
| bgood | input | low pulls g6 to vin, the output off, and sets the first-start latch |
| ib | input | 1 uA sink from shrivo_bias (ib_lim), held by the diode XMPB, the limiter's PMOS unit |
| ref | input | VREF, for the threshold (0.43 uA) |
| vout | input | VOUT, the level the replica's drain is held to, and the foldback (0.18 uA) |
| rd | input | the replica's drain, from shrivo_pass |
| vea | output | the fast clamp's current into the amplifier's output node |
| ramp | output | A2's sink on the soft-start's ramp node, through vprb_lim |
| start | input | from shrivo_ss; its first fall after bgood clears the first-start latch |
| rampgate | input | the soft-start's ramp mirror gate, for A2's tail and dead zone |

Sense: the replica MR carries I_load / 1000 into the sense resistor RS (seven w=0.69 l=100
units in parallel, the soft-start ramp resistor's unit, so the limit and the ramp scale alike
over the corners). Its drain rd is held at VOUT by XMNC, an NMOS between rd and the sense node s
whose gate vc A1 sets. A PMOS cascode, as in the first cut, cannot bring rd below its own Vsg
(~1.15 V): into a short the replica then saw 2.4 V against the pass device's 3.5 V, and
channel-length modulation put 1.26x the limit into the short (F10). A1 is an NMOS pair and holds
rd at VOUT down to VOUT ~1.1 V, where its tail starves; a 0.1 uA pull-up then drives vc high and
XMNC fully on, so rd rests at s plus ~30 mV (0.40 V against VOUT 0.07 V into 1 Ohm at ff_cold).
The replica's Vds is then within 0.4 V of the pass device's in a short, ~6 % of current, and
between 0.4 and 1.1 V of VOUT the replica reads up to ~10 % high, which only lowers the foldback
there. A second, PMOS half that held rd at VOUT all the way down left the regulator's .op without
a solution at tt and 40 mA (F20). A Miller capacitor from vc to rd, 1 pF in series with two units
(95 kOhm), makes vc the dominant pole of the hold loop, gm/C ~1.3 MHz; rd's pole, gm(XMNC) over
~0.1 pF, sits above 20 MHz from 1 uA up.

Threshold: vt is a node of three strings of w=0.35 l=150 units, 10 from ref, 6 to ground and 45
from vout, so vt = 0.554 V at VOUT 1.8 V and 0.415 V at VOUT 0: a continuous foldback to 0.75, linear
in VOUT, with no comparator and so no second operating point (F10's first foldback had one).
The limit at VOUT V is I(V) = I(1.8 V) x vt(V) / vt(1.8 V) less the knee's offset, so a resistive
load R meets it once only and a start into R stalls only if V/R exceeds I(V) somewhere, which
for R >= 45 Ohm would need the limit at 1.8 V below 40 mA (current_limit). XMCL, a follower from vin, holds the vout
string's first node above ~0 V, so an ideal current load that pulls VOUT below ground cannot
fold vt below its short-circuit value (F22). The fast clamp's threshold vclamp is a tap six units above vt, 1.70 vt at
VOUT 1.8 V, and the first start's threshold ra6 a tap four units above it. The foldback was 0.65 (8, 4
and 22 units) until the limiter acted on the ramp node: a released short at ss_hot then restarted on
the foldback line, where the sink's knee slowed its ramp past 60 us (doc/failures.md A4).

Window (R15): the two ends of the old window were one threshold read at two corners. Now the onset
at the slow corners is set by vt(1.8 V) / RS, while the current after a released short is set by
the soft-start: the foldback puts ~0.75 of the limit into 1 Ohm (limit_foldback), below the
ramp's own demand at the fast corners (C_out x 1.8 V / T_ramp, ~67 mA at ff_cold, plus the 10 mA
load), so on release the limiter lets go early and VOUT restarts on the ramp. A foldback of 0.81
left the release at the short's own current (88 mA at ff_cold), F21. The onset is then free to
sit high; the table below gives its spread on the cells of ceaa801, before A2 acted on the ramp
node, whose pair, dead zone and tail it names (3.2 % sigma at ss_hot).

Mismatch (R15): the onset's sigma at ss_hot is the root sum of the device groups' shares below. The
sign-off's models (libs.tech/combined/continuous) give a MOSFET one mismatch term, a threshold shift
of sw_mm_vth0 / sqrt(W L mult), 12.0 mV um for pfet_g5v0d10v5 and 8.2 mV um for nfet_g5v0d10v5
(models_global.spice). The voff, nfactor and toxe slopes of the pm3 files in libs.ref are not loaded
for these devices, so a device's sigma of Vgs is that term alone, at any bias, and two devices read
against each other add theirs in quadrature. A res_high_po body moves by 2.06 % um / sqrt(w l mult).
The capacitors, R_f and R_z carry no DC current; XMNC sits inside A1's loop, and the fast clamp is
off at the onset, so none of them has a share.

The sensitivities follow from onset = 1000 (s_on / RS - I_bleed). s_on is the sense voltage at which
A2's vt side carries the dead zone plus 8 nA, 473.5 mV, so a millivolt at A2's input moves the onset
by 1 / s_on, scaled by I_RS / I_R. An error between the replica and the pass array moves it by their
gm/ID. An error in the dead zone's ratio to the tail moves the trip by I_z / g_d per unit of ratio
(0.89 mV per %), where g_d = gm_A gm_V / (gm_A + gm_V) is the pair's transconductance at the trip;
XMPB feeds both and cancels. vt moves by 0.35, 0.24 and -0.59 of a relative change in the
conductance of the ref, vout and ground strings. A1's offset moves the replica's Vds, which changes
its current by gds/ID (0.208 /V). The bleed is 0.86 % of the replica's current. gm/ID, currents and
voltages come from the limit bench's circuit held at the onset by a resistive load:
`python3 benches/blocks/run.py benches/blocks/limit_op.sp ss_hot`.

| group | devices | W x L x mult (um) | gm/ID (1/V) | sigma of Vgs (mV) | sensitivity (% of onset per mV) | share (% of onset) |
|---|---|---|---|---|---|---|
| replica against the pass array | XMR | 14 x 0.5 x 1 | 5.78 | 4.54 | 0.578 | 2.62 |
| pass array | XMP in shrivo_pass | 14 x 0.5 x 1000 | as XMR | 0.14 | as XMR | 0.08 |
| A2's pair | XMPA against XMPV | 16 x 2 x 2 each | 13.7, 15.2 | 2.12 | 0.213 | 0.45 |
| dead zone against its mirror | XMNZ against XMNB | 2 x 4 x 1, 2 x 4 x 2 | 8.8 | 3.55 | 0.166 | 0.59 |
| tail against the dead zone's source | XMPT2 against XMPB2 | 4 x 4 x 2, 4 x 4 x 1 | 6.8 | 3.67 | 0.129 | 0.48 |
| A1's offset | XM1/XM2; XMP1/XMP2; XMPU against XMPB; XMT1 | 2 x 2; 1.6 x 2; 1 x 10; 2 x 4 x 2 | 12.3/11.5; 8.7; 5.5; 8.8 | 8.5 at A1's input (pair 5.8, mirror 6.2) | 0.0208 | 0.18 |
| threshold network's ratio | XRA1-8, XRC1-4, XRB1-22 | 0.35 x 150 each | - | 0.51 at vt | as A2's pair | 0.11 |
| sense resistor RS | XRS1-7 | 0.69 x 100, 7 in parallel | - | 0.094 % of RS | 1.009 per % | 0.09 |
| VOUT's own error (the regulator) | - | - | - | 3.98 at VOUT | 0.0230 | 0.09 |
| output mirror | XMN4/XMN5; XMP6 against XMP7 | 2 x 2; 2 x 1 against 2 x 1 x 10 | 13.2; 15.4 at 8 nA | 5.8; 8.9 | 0.0037; 0.0043 | 0.04 |
| bleed | XMBL against XMPB | 4 x 8, 4 x 4 | 6.8 | 3.67 | 0.0059 | 0.02 |
| root sum of squares | | | | | | 2.78 (1.61 mA) |

The replica carries 89 % of the variance, and its area is fixed by the 1:1000 ratio, so a larger
device elsewhere gains little. The sample run
`signoff sim signoff/shrivo.toml limit --corner ss_hot --samples 30 -j 2 --out build/mismatch_limit`
reads the nominal onset at 57.979 mA and, over its 30 samples, 52.755-60.218 mA with a sigma of 1.84
mA; VOUT's sigma in the table is that of the same run's operating-point checks. Thirty samples
estimate a sigma to about +-13 % (one standard error, 1 / sqrt(2 x 29)), 1.47-2.47 mA at 95 % around
1.84 mA, so the run agrees with the table, and limit_onset's 44 mA lies 8.7 of the table's sigmas
below the nominal onset.

Limit loop over mismatch (R19), on the cells of ceaa801, where A2 still lifted vea through
MP6:MP7: in a limit the soft-start clamp holds ss above fb, the amplifier's
fb side takes most of its tail, and the amplifier's net sink at vea is the current of the output
mirror MP6:MP7. The table gives each group's sensitivities per mV of a DC source in series with
one device's gate (positive raising the gate; a group's devices in order, separated by
semicolons), from runs at +1 and -1 sigma of that device on the nominal die's extracted deck at
ff_hot into 1 Ohm; a group's share is the root sum of its devices' one-sigma changes. The sigma of
Vgs is the kit's term for the merged device, as above.

| group | devices | W x L x mult (um) | sigma of Vgs (mV) | ss - fb (mV per mV) | DC gain (dB per mV) | phase margin (deg per mV) | share: ss - fb (mV), DC gain (dB), phase margin (deg) |
|---|---|---|---|---|---|---|---|
| clamp pair | XMCB; XMCA | 8 x 2 x 1 each | 3.00 each | 0.96; -0.95 | 0.22; -0.22 | 0.07; -0.07 | 4.0, 0.93, 0.29 |
| clamp dead zone against its diode | XMNZ; XMNB in shrivo_ss | 2.4 x 2 x 1; 4 x 2 x 1 | 3.74; 2.90 | 2.01; -1.99 | 0.43; -0.43 | 0.10; -0.10 | 9.5, 2.04, 0.49 |
| clamp tail against the diode's copy | XMCT; XMB1; XMB | 4 x 2 x 1 each | 4.24 each | 1.59; -1.54; -0.05 | 0.31; -0.33; 0.02 | 0.04; -0.08; 0.04 | 9.4, 1.92, 0.42 |
| clamp mirror | XMND; XMNS | 2 x 2 x 2; 2 x 2 x 20 | 2.90; 0.92 | 0.19; -0.22 | -0.04; 0.03 | 0.00; 0.00 | 0.6, 0.11, 0.00 |
| ramp mirror | XMPR; XMPO | 6 x 4 x 2; 6 x 4 x 1 | 1.73; 2.45 | 0.17; -0.17 | -0.03; 0.03 | 0.08; -0.08 | 0.5, 0.10, 0.24 |
| amplifier pair | XMF1-4; XMS1-4 | 20 x 1 x 4 each | 1.34 each | 0.01; -0.01 | -0.03; 0.02 | -0.06; 0.06 | 0.0, 0.05, 0.12 |
| folding sinks | XMN1a-c; XMN2a-c; XMNB in shrivo_ea | 10 x 2 x 6 each; 5 x 2 x 1 | 0.75; 0.75; 2.59 | 0.01; -0.01; 0.00 | -0.02; -0.01; 0.03 | -0.07; 0.23; -0.17 | 0.0, 0.08, 0.47 |
| top mirror | XMP1; XMP2 | 11 x 2 x 2 each | 1.81 each | 0.00; 0.00 | -0.03; 0.03 | 0.04; -0.04 | 0.0, 0.08, 0.12 |
| amplifier tail against its diode | XMT; XMB0 | 4 x 2 x 16; 4 x 2 x 1 | 1.06; 4.24 | 0.00; 0.00 | 0.02; -0.04 | -0.06; 0.20 | 0.0, 0.19, 0.83 |
| A2's pair | XMPA; XMPV | 16 x 2 x 2 each | 1.50 each | 0.00; 0.00 | -0.03; 0.03 | -0.08; 0.08 | 0.0, 0.06, 0.18 |
| A2's dead zone against its diode | XMNZ; XMNB in shrivo_ilim | 2 x 4 x 1; 2 x 4 x 2 | 2.90; 2.05 | 0.00; 0.00 | 0.02; -0.02 | 0.02; -0.02 | 0.0, 0.06, 0.07 |
| A2's tail against its source | XMPT2; XMPB2; XMPB | 4 x 4 x 2; 4 x 4 x 1; 4 x 4 x 1 | 2.12; 3.00; 3.00 | 0.00 each | -0.02; -0.01; 0.03 | 0.48; -0.02; -0.46 | 0.0, 0.11, 1.71 |
| output mirrors | XMN4; XMN5; XMP6; XMP7 | 2 x 2 x 1; 2 x 2 x 1; 2 x 1 x 1; 2 x 1 x 10 | 4.10; 4.10; 8.49; 2.68 | 0.00 each | -0.04; 0.04; 0.05; -0.05 | 0.74; -0.75; -0.87; 0.88 | 0.0, 0.50, 8.89 |
| replica against the pass array | XMR; XMP | 14 x 0.5 x 1; 14 x 0.5 x 1000 | 4.54; 0.14 | -0.01; 0.01 | 0.03; -0.03 | 0.43; -0.06 | 0.0, 0.15, 1.96 |
| root sum of squares | | | | | | | 14.0, 3.0, 9.3 |

The same runs give each sample's operating point and loop (ff_hot, 1 Ohm):

| sample | phase margin (deg) | DC gain (dB) | crossing (kHz) | ss - fb (mV) | limiter into vea (uA) | amplifier fb / ss side (uA) | fb-side sink (uA) | fb-side fold (uA) |
|---|---|---|---|---|---|---|---|---|
| nominal | 45.2 | 41.6 | 866 | 49.7 | 7.60 | 16.8 / 8.7 | 18.8 | 1.98 |
| 1 | 31.1 | 42.9 | 1005 | 55.0 | 8.79 | 16.9 / 8.0 | 18.0 | 1.12 |
| 2 | 47.5 | 39.9 | 821 | 43.0 | 6.58 | 15.7 / 9.1 | 17.9 | 2.24 |
| 3 | 38.2 | 35.8 | 879 | 25.4 | 4.54 | 15.7 / 11.0 | 20.5 | 4.81 |
| 4 | 66.2 | 41.5 | 654 | 51.2 | 8.12 | 16.8 / 8.5 | 18.9 | 2.15 |
| 5 | 39.3 | 51.9 | 868 | 66.4 | 9.89 | 19.5 / 8.6 | 19.5 | 0.01 |
| 6 | 51.7 | 39.8 | 826 | 40.2 | 6.76 | 17.8 / 10.3 | 20.4 | 2.68 |
| 7 | 46.6 | 43.9 | 836 | 61.2 | 9.03 | 17.3 / 7.7 | 17.6 | 0.34 |
| 8 | 61.7 | 40.7 | 729 | 52.6 | 8.66 | 18.5 / 9.2 | 21.3 | 2.77 |

The clamp's dead zone and tail carry 91 % of the variance of ss - fb and 86 % of that of the DC
gain, but the phase margin's spread is the output mirrors' (90 % of its variance): the amplifier's
sink fixes MP7's current, so the mirrors' ratio sets the currents, and with them the poles, at g6
and db, and MP6 is a single W=2 L=1 finger. A sample draws the same values at every corner, so
sample 1 is low everywhere by its output mirrors: MP7 and MP6 drew +6.3 and -9.8 mV of threshold,
and with the four mirror devices' draws cancelled by gate sources on its deck it reads 50.6 deg,
while cancelling any other group moves it by at most 3.7 deg. Sample 5 has no such group: its
clamp's draws cut off the amplifier's fb-side folding branch, yet with every soft-start draw
cancelled (ss - fb 49.8 mV, the branch at 0.82 uA) it reads 38.6 deg, any one group or leaf
cancelled leaves 36.1-42.1 deg, and only with every transistor's draw cancelled in all leaves (the
divider's switch subcircuits aside) does it read 45.1 deg. The rows agree with the table
otherwise: the sample sigma of ss - fb is 13.0 mV, and each sample's draws times the
sensitivities give its ss - fb within 1.5 mV, its phase margin within 7.3 deg and its DC gain within
1.2 dB, except sample 5's margin and gain (48.4 deg and 45.7 dB predicted). At ff_cold into 1 Ohm
the same samples read 58.2 deg nominal and 36.2-77.8 deg, the lowest 5, 1 and 7, whose fb-side
folding branches are cut off (DC gain 56.7-66.0 dB against 44.8); the sensitivities were not run
there.

Runs, on the cells of ceaa801 with the script of the commit that adds this table, after
`make merged`: `signoff sim signoff/shrivo.toml limitloop --corner ff_hot --at rload=1 --samples 8 -j 2 --out build/mismatch_limitloop_ff_hot`
and the same at ff_cold; then ngspice on those runs' decks in the sign-off's compatibility mode,
through `python3 benches/blocks/limitloop_offsets.py MODE RUNS` with RUNS
`build/mismatch_limitloop_ff_hot/spec/limitloop/ff_hot_rload_1.0*` and MODE `offsets` (the table),
`samples` (the rows, also on the ff_cold runs) and `undo` (one group's draws cancelled), and with
MODE `cells` on the nominal run and samples 5 and 1 (one leaf's draws cancelled). The script reads a
device's draw as its delvto less the nominal run's; its sample runs give the sign-off's margins.

A2 and its sink (R19): the table above found the limit loop's gain set by where the clamp and
the output mirrors left the amplifier and A2 on each die. Now A2 compares s with vta (vt, or ra6
during the first start) and acts on the soft-start's ramp node, as the outer integrator that R14
allowed. Its tail is six units of the soft-start's ramp mirror (W=6 L=16, gate rampgate), its dead
zone one more unit through an NMOS mirror, and the vt side's current over the dead zone is halved
by a 2:1 NMOS mirror into the ramp node. At the limit the sink must equal the ramp's 0.5 uA, which
by these unit counts is where the pair is balanced, s = vt, at every corner (F36). Below that the
ramp's current holds the node at VIN and the limiter does nothing: onset_ma is the load at which the
node first falls 0.5 V below VIN. Above it the node falls, ss follows a follower's Vgs lower
(shrivo_ss), and the amplifier regulates fb at ss with its designed gain; a released short restarts
from ss near fb on the ramp. The node stays above ~0.6 V even with VOUT shorted, so the sink stays
saturated (F37).

Limit loop: the ramp node's 11 pF integrates the sink, so the loop's gain falls at -20 dB/decade
from DC. Above the output pole (16 kHz at 10 Ohm, 159 kHz at 1 Ohm) the sense also carries C_out's
current and the gain flattens at F = g x 0.77 x 1.5 x (RS / 1000) x C_out / C_ramp, where g, ~2.5 uS,
is the sink's transconductance at the balance and 0.77 the follower's slope; at F ~+3 dB the loop
crosses where the main loop's closed response rolls off with 70 deg or more, and the pair is W=4
L=8 at gm/ID ~7 for that g. The price is the knee: the sink goes from nothing to the ramp's current
over 0.5 uA / g, ~0.2 V of A2's input, a third of vt, and knee x F is fixed by the ramp's rate
(doc/failures.md A4). Below the limit the knee only slows a ramp that runs near the threshold,
which the foldback to 0.75 and the first start's higher threshold keep away. The main loop while
limiting is the ordinary loop at 1-10 Ohm, judged by its phase and gain margins
(limit_main_phase_margin, limit_main_gain_margin). There is no lag network: the ramp node is the
loop's dominant pole.

First start (R20): a latch set while bgood is low and cleared when start first falls switches A2's
threshold from vt to ra6 (1.47 vt at VOUT 1.8 V, 1.42 vt(1.8 V) at 1.2 V), so a start into 45 Ohm
at ss_hot runs on the ramp, not on the limit and its spread. A short in regulation, its release
and a start with no load keep vt's values; at ff_cold the no-load start's input current is no longer
clipped by the limit where the divider's trim inverters switch (VOUT ~0.9 V), which the limit did
before, and reads ~96 mA (startup_inrush).

Fast clamp: s against vclamp. While the limit acts s sits near vt, and the clamp's own 0.25 uA dead
zone takes its leakage (F9), so it adds no fast path to the loop. In a hard short s runs far past
vt before the ramp node can move, and the clamp pulls g6 at once: MP6:MP7 lift vea by up to
17.5 uA, and the clamp holds the current near vclamp / RS for the ~10 us that the soft-start's
clamp and A2's sink take to bring the ramp node down from VIN.

Every mirror is drawn of equal fingers, or as the unit's width at twice its length for half the
current (F5); every array of kit devices carries mult equal to its m, so its mismatch is that of
its fingers.

Layout (layout/ilim.py, 180 x 187 um): the resistors stand between the spines and the
transistor rows, the w=0.69 row (the Miller units and the seven sense units in parallel) and the
w=0.35 threshold string with their tops aligned and dummies at both ends on gnd; C_c lies below
the w=0.69 row, its edge over the string's vout end. Six rows stand beside them, between the
resistors' two channels, since their buses cross the resistors on met2: A2's W=4 L=8 NMOS, the
other NMOS with the threshold mux and the first latch, the fast clamp's pair and A2's pair
A B B A with dummies (each on its own well), and two PMOS rows on vin, where MP7 is ten W=2 L=1
fingers with MP6 as its end finger and a dummy on g6 beyond it. A2's W=4 L=8 NMOS take two
diffusions, with XMN5 between the XMN4 fingers across the break, since da, db, nz and ramp each
have an odd count of fingers and each odd count needs a diffusion end. XMPT2's six fingers and
XMZP share one W=6 L=16 diffusion across the top, over the spines, XMZP at its end since it is one
finger. The replica that the drain hold serves is drawn in the pass array (shrivo_pass).

## Rows over samples

A row that mismatch can move is judged over 30 samples at the corner where an 8-sample reading at
the five corners shows it binds (R19, R20, R23). The reading: `signoff sim` with shrivo_ss and
shrivo_ilim from their schematics and the other leaves extracted, on the cells of de37624, limitloop
at 1 and 10 Ohm, startup, release and limit, `--samples 8` at each corner (one seed). Each cell
gives the least and greatest figure over the 8 samples; the binding corner is in bold.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| limit loop's phase margin, 1 Ohm (deg) | 86.9-92.5 | 80.0-87.1 | 81.6-85.4 | 84.3-88.4 | 93.9-97.8 |
| limit loop's phase margin, 10 Ohm (deg) | 81.3-83.1 | 70.8-83.9 | 94.2-96.0 | **70.9-74.2** | 80.1-81.9 |
| main loop's phase margin while limiting, 1 / 10 Ohm (deg) | 136-145 / 153-158 | 157-176 / 123-159 | 128-135 / 135-151 | 165-174 / 150-156 | 120-126 / 149-156 |
| start, no load, settling (us) | 37.2-38.5 | 45.4-47.1 | **52.7-54.8** | 26.8-27.7 | 31.5-32.6 |
| start, no load, input current (mA) | 63.6-67.7 | 56.7-61.1 | 42.3-44.0 | **92.7-101.2** | 68.8-75.3 |
| released short, input current (mA) | 63.6-70.2 | 58.3-65.2 | 53.4-58.5 | **75.8-84.2** | 69.2-75.5 |
| released short, settling (us) | 42.2-45.3 | 45.8-49.5 | 57.4-61.0 | 31.9-34.7 | 39.8-42.4 |
| limit's onset (mA) | 82.0-88.7 | 75.2-82.3 | **69.1-74.2** | 96.7-105.4 | 88.1-94.5 |
| limit, VOUT 2 % low (mA) | 84.3-91.4 | 75.2-82.3 | **69.8-75.1** | 100.8-110.2 | 93.6-99.8 |

The reading ran with the soft-start clamp's dead zone at 0.6 of its tail; over 30 samples on the
extracted leaves (run 14) the start at ss_hot read 53.0-67.9 us, the clamp sinking the ramp on four
dies, which this 8-sample reading had not drawn (doc/failures.md F43). The limit loop's margin binds at ff_cold into 10 Ohm; ss_cold's wider spread (sigma 4.4 deg)
stays 26 deg above the row. The main loop's margin while limiting is over 119 deg everywhere and is
judged over samples in the same runs. The start into 45 Ohm was not in the reading; it is judged at
ss_hot, where the no-load start binds and the limit is lowest. The released short's settling has
no row over samples; one sample at ss_hot read 61.0 us against the nominal row's 60.

A second reading, on the extracted leaves of 01426a9 (the soft-start's floor and held ss, the
divider's lines that follow VOUT): `signoff sim signoff/shrivo.toml prebias --samples 8 --at
vpre=0.3,1.5` and `signoff sim signoff/shrivo.toml startup --samples 8` at the five corners. The
start rows of the table above predate it: the divider's lines no longer ring the start at ff_cold
(doc/failures.md A5).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| start, no load, settling (us) | 38.3-40.1 | 46.3-48.7 | **53.8-56.4** | 27.7-29.0 | 32.5-34.0 |
| start, no load, input current (mA) | 51.6-53.7 | 42.0-44.6 | 38.3-39.6 | **69.7-73.6** | 63.0-65.1 |
| start into 45 Ohm, settling (us) | 38.5-40.2 | 46.4-48.8 | **54.5-56.8** | 28.0-29.1 | 33.8-34.9 |
| start into 45 Ohm, input current (mA) | 83.7-86.0 | 76.4-78.5 | 68.8-71.2 | 101.8-105.6 | 87.5-90.9 |
| start from VOUT 0.3 V, input current (mA) | 56.4-60.2 | 45.6-47.6 | 43.0-45.5 | **77.0-80.1** | 69.2-74.4 |
| start from VOUT 1.5 V, settling (us) | 38.7-40.5 | 46.7-49.1 | **54.6-57.2** | 28.0-29.3 | 32.8-34.4 |

The start into 45 Ohm draws its 40 mA load on top of the ramp's current; no row limits that input
current, and it passes 100 mA at ff_cold.

Each set's budget, in simulations of the sign-off's benches on this machine's 8 threads (per-run
times from the reading's runs; those of the offset and trim benches estimated):

| row over samples | corner | runs | s a run | budget (min of 8 threads) |
|---|---|---|---|---|
| limiter_stability_mismatch, limit_main_phase_margin_mismatch | ff_cold, 1 and 10 Ohm | 60 | ~15 | 2 |
| startup_settle_mismatch, startup_inrush_mismatch | ss_hot; ff_cold | 60 | ~20 | 2.5 |
| prebias_inrush_mismatch, prebias_settle_mismatch | ff_cold, 0.3 V; ss_hot, 1.5 V | 60 | ~15 | 2 |
| startup_resistive_settle_mismatch | ss_hot, 45 Ohm | 30 | ~20 | 1.5 |
| release_inrush_mismatch | ff_cold | 30 | ~25 | 1.5 |
| limit_onset_mismatch, current_limit_mismatch | ss_hot | 30 | ~60 | 4 |
| offset_operating_point, offset_mean, offset_sigma | tt | 30 | ~10 | 0.5 |
| output_accuracy_mismatch | tt, -40, 27 and 125 C | 90 | ~25 | 5 |

README.md gives what the last fresh-clone run took, set by set (scripts/ci_time.py).

