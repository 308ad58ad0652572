Design review cases that held for the plan
==========================================

Cases of the second review of the plan (issue 4), entered where they held for the plan as written,
each in a few words with what the design does about it and the run that shows it.

Case 1: C_z's plate capacitance and the vea pole
------------------------------------------------

Held for the plan. C_z's bottom plate over its VIN shield adds capacitance from the tracking node
to VIN, across R_z. With the plan's large R_z (a zero within 3x of the ~3.5 kHz output pole at
32 mA needs R_z || R_p >= 300 kOhm with 50 pF), ~2 pF of plate moves the vea pole to ~250 kHz,
below the ~1 MHz crossing, and the margin falls to ~22 degrees once the core is drawn; the MIM
model has no such term, so schematic rows would pass and the extracted core fail.

What the design does: C_z is 25.5 pF (14 MIM units of 30 x 30 um, 12,600 um2) and M_z || R_p is
sized from the vea pole at each load, ~60 kOhm at 32 mA (cells/shrivo_track.spice, doc/loop.md):
the zero sits above the output pole and below the crossing. The plate capacitance is in the
schematic from the first cut, as a 1.0 pF MIM (XCPAR, 0.08 fF/um2 x 12,600 um2) from the tracking
node to VIN, until extraction replaces it. Run: phase_margin at every load, ESR and corner in the
second whole sign-off run (doc/failures.md names it): worst 47.4 degrees (ss_cold, 5 mOhm,
40 mA); at tt and 30 mA, 53.1 degrees with the crossing at 183 kHz. The drawn plate's value is
checked when the core is laid out (the layout is in signoff/pending).
