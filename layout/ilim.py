import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from core import (BUS_PITCH, TRACK, Layout, chain, channel, mim, plate_to_spine,  # noqa: E402
                  resistor_row, row, top_to_spine, write)

R_PITCH_WIDE = 1.5
R_PITCH_NARROW = 0.8


def shrivo_ilim():
    lay = Layout("shrivo_ilim")
    ports = ["vin", "gnd", "bgood", "ib", "ref", "vout", "rd", "vea"]
    inner = ["nb", "vc", "s", "a1", "da", "db", "g6", "rb1", "t2", "clamp_tail",
             "clamp_drain", "filtered", "vt", "vclamp", "cc"]
    # spines at a 0.9 um pitch, not core.py's 1.2: 0.4 um of met3 between them is enough
    for i, net in enumerate(ports + inner):
        lay.spine(net, 1.0 + i * 0.9)
    x = 1.0 + len(ports + inner) * 0.9 + 3.0

    # nmos: mirror and tail, clamp follower, dead zones, A1's pair, A2's and the clamp's mirrors
    nmos = [(2, 4, ["db", "gnd", "t1", "gnd", "nb", "gnd"], ["nb"] * 5),
            (2, 4, ["rb1", "vin"], ["nb"]),
            (2, 8, ["clamp_drain", "gnd"], ["nb"]),
            (2, 2, ["a1", "t1", "vc"], ["rd", "vout"]),
            (2, 2, ["da", "gnd", "db"], ["da", "db"]),
            (2, 2, ["clamp_drain", "gnd", "g6", "gnd"], ["clamp_drain", "clamp_drain", "db"]),
            (5, 1, ["rd", "s", "rd"], ["vc", "vc"])]
    # pmos on vin: ib-gated sources, A1's mirror, output mirror
    # MP6 is MP7's end finger, kept off the diffusion's edge by a dummy shorted to g6
    pmos = [(4, 4, ["nb", "vin", "t2", "vin", "clamp_tail", "vin", "ib"], ["ib"] * 6),
            (1.6, 2, ["a1", "vin", "vc"], ["a1", "a1"]),
            (2, 1, ["g6", "g6", "vin"] + ["vea", "vin"] * 5, ["g6"] * 12)]
    # A2's pair ABBA on its own well, dummies at the ends
    dummy = (16, 2, ["t2", "t2"], ["t2"])
    pair = [dummy, (16, 2, ["da", "t2", "db", "t2", "da"], ["filtered", "vt", "vt", "filtered"]),
            dummy]
    clamp = [(4, 1, ["gnd", "clamp_tail", "clamp_drain"], ["s", "vclamp"])]
    # the long pmos on vin (bleed, pull-up) and the safe-state switch, above the pairs
    long_pmos = [(4, 8, ["rd", "vin"], ["ib"]),
            (1, 10, ["vc", "vin"], ["ib"]),
            (1, 0.5, ["g6", "vin"], ["bgood"])]

    y = 0.0
    for units, kind, bulk in ((nmos, "n", "gnd"), (pmos, "p", "vin")):
        nsd = len({n for u in units for n in u[2]}) + 1
        yd = y + 2.3 + nsd * BUS_PITCH
        _, y_top, _ = row(lay, x, yd, units, kind, bulk)
        y = y_top + 3.0

    # resistors: 0.69 um units (A1's zero, sense, lag) and 0.35 um units (threshold string)
    wide = ([("gnd", "gnd")] + chain(["cc", "rz1", "rd"]) + [("s", "gnd")] * 7
            + chain(["s"] + ["f%d" % i for i in range(1, 12)] + ["filtered"]) + [("gnd", "gnd")])
    narrow = ([("gnd", "gnd")] + chain(["ref"] + ["ra%d" % i for i in range(1, 3)] + ["vclamp"]
                                       + ["ra%d" % i for i in range(4, 8)] + ["vt"])
              + chain(["vt", "rc1", "rc2", "rc3", "gnd"])
              + chain(["vt"] + ["rb%d" % i for i in range(21, 0, -1)] + ["vout"]) + [("gnd", "gnd")])
    ry0 = y + TRACK + 8 * BUS_PITCH
    x_wide = x
    pins_wide, x1_wide, y1_wide = resistor_row(lay, x_wide, ry0, 0.69, 100.0, R_PITCH_WIDE, wide)
    x_narrow = x1_wide + 4.0
    pins_narrow, x1_narrow, y1_narrow = resistor_row(lay, x_narrow, ry0, 0.35, 150.0,
                                                     R_PITCH_NARROW, narrow)
    channel(lay, pins_wide + pins_narrow, 0, ry0 - TRACK)
    channel(lay, pins_wide, 1, y1_wide + TRACK)
    channel(lay, pins_narrow, 1, y1_narrow + TRACK)

    # A2's pair and the clamp's pair over the sense units' top channel, beside the threshold string
    yd = y1_wide + TRACK + 3.0 + 4 * BUS_PITCH
    x_pair, y_top, _ = row(lay, x, yd, pair, "p", "t2")
    # the clamp's well beside the pair's: its buses run inside the pair's diffusion height
    row(lay, x_pair + 9.5, yd + 3.0, clamp, "p", "clamp_tail")
    y = y_top + 3.0
    nsd = len({n for u in long_pmos for n in u[2]}) + 1
    row(lay, x, y + 2.3 + nsd * BUS_PITCH, long_pmos, "p", "vin")

    # C_f over the threshold string: two units, bottom plates on gnd
    fx = x_narrow + (x1_narrow - x_narrow - 30.0) / 2
    fy = ry0 + 6.0
    lay.box("met3", fx - 1.0, fy - 1.0, fx + 31.0, fy + 63.0)
    mim(lay, fx, fy, 30.0)
    mim(lay, fx, fy + 32.0, 30.0)
    lay.box("met4", fx, fy, fx + 30.0, fy + 62.0)
    plate_to_spine(lay, "gnd", fx - 0.5, fy + 47.0)
    top_to_spine(lay, "filtered", fx + 2.0, fy + 15.0)
    # C_c over the sense units, above C_f's straps
    cx = x_wide + (x1_wide - x_wide - 22.0) / 2
    cy = fy + 70.0
    lay.box("met3", cx - 1.0, cy - 1.0, cx + 23.0, cy + 23.0)
    mim(lay, cx, cy, 22.0)
    plate_to_spine(lay, "cc", cx - 0.5, cy + 4.0)
    top_to_spine(lay, "vc", cx + 2.0, cy + 15.0)

    lay.finish(ports, names=["vt"])
    return lay.cell


def main(out):
    write(shrivo_ilim(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
