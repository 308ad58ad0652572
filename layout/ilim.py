import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from core import (BUS, BUS_PITCH, TRACK, Layout, chain, channel, mim, resistor_row,  # noqa: E402
                  stacked, top_to_spine, write)

R_PITCH_WIDE = 1.5
R_PITCH_NARROW = 0.8


def shrivo_ilim():
    lay = Layout("shrivo_ilim")
    ports = ["vin", "gnd", "bgood", "ib", "ref", "vout", "rd", "vea", "ramp", "start", "rampgate"]

    # A2's sink side, all W=4 L=8: dead zone, sink mirror, sense diode
    # two diffusions, XMN5 between the XMN4 fingers across the break: da, db, nz and ramp each have
    # an odd count of fingers, and each odd count needs a diffusion end
    sink = [(4, 8, ["nz", "gnd", "db", "gnd", "ramp"], ["nz", "nz", "db", "db"]),
            (4, 8, ["db", "gnd", "da", "gnd", "da"], ["db", "da", "da", "da"])]
    # nmos: bias, A1, clamp mirror, drain hold, threshold mux, first latch
    nmos = [(2, 4, ["gnd", "t1", "gnd", "nb", "gnd"], ["nb"] * 4),
            (2, 4, ["rb1", "vin"], ["nb"]),
            (2, 8, ["clamp_drain", "gnd"], ["nb"]),
            (2, 2, ["a1", "t1", "vc"], ["rd", "vout"]),
            (2, 2, ["clamp_drain", "gnd", "g6"], ["clamp_drain", "clamp_drain"]),
            (5, 1, ["rd", "s", "rd"], ["vc", "vc"]),
            (1, 0.5, ["vt", "vta", "ra6"], ["firstb", "first"]),
            (0.42, 0.5, ["bgoodb", "gnd", "first", "gnd", "firstb", "gnd", "startb"],
             ["bgood", "startb", "firstb", "bgoodb", "first", "start"])]
    clamp = [(4, 1, ["gnd", "clamp_tail", "clamp_drain"], ["s", "vclamp"])]
    # A2's pair ABBA on its own well, dummies at the ends
    dummy = (4, 8, ["t2", "t2"], ["t2"])
    pair = [dummy, (4, 8, ["da", "t2", "db", "t2", "da"], ["s", "vta", "vta", "s"]), dummy]
    # pmos on vin: ib-gated sources, A1's mirror, output mirror
    # MP6 is MP7's end finger, kept off the diffusion's edge by a dummy shorted to g6
    pmos = [(4, 4, ["nb", "vin", "clamp_tail", "vin", "ib"], ["ib"] * 4),
            (1.6, 2, ["a1", "vin", "vc"], ["a1", "a1"]),
            (2, 1, ["g6", "g6", "vin"] + ["vea", "vin"] * 5, ["g6"] * 12)]
    # bleed, pull-up, safe-state switch, first latch
    long_pmos = [(4, 8, ["rd", "vin"], ["ib"]),
                 (1, 10, ["vc", "vin"], ["ib"]),
                 (1, 0.5, ["g6", "vin", "bgoodb"], ["bgood", "bgood"]),
                 (1, 0.5, ["startb", "vin"], ["start"]),
                 (2, 0.5, ["first", "l1", "vin", "l2", "firstb"],
                  ["firstb", "startb", "bgoodb", "first"])]
    # ramp units: XMPT2's six fingers, XMZP at the end
    # keep nz at the right end: the row lies over the spines, and a bus runs right from its spine
    ramp_units = [(6, 16, ["vin", "t2", "vin", "t2", "vin", "t2", "vin", "nz"], ["rampgate"] * 7)]
    column = [(sink, "n", "gnd"), (nmos, "n", "gnd"), (clamp, "p", "clamp_tail"),
              (pair, "p", "t2"), (pmos, "p", "vin"), (long_pmos, "p", "vin")]

    # resistors: 0.69 um units (A1's zero, sense) and 0.35 um units (threshold string)
    wide = ([("gnd", "gnd")] + chain(["cc", "rz1", "rd"]) + [("s", "gnd")] * 7 + [("gnd", "gnd")])
    # the vout end first, under C_c's edge
    narrow = ([("gnd", "gnd")] + chain(["vout"] + ["rb%d" % i for i in range(1, 45)] + ["vt"])
              + chain(["vt", "rc1", "rc2", "rc3", "rc4", "rc5", "gnd"])
              + chain(["vt", "ra9", "ra8", "ra7", "ra6", "ra5", "vclamp", "ra3", "ra2", "ra1", "ref"])
              + [("gnd", "gnd")])

    # a spine for every port and every net that leaves its row or meets both of its buses;
    # cc last, so that C_c's plate reaches it on met3
    where = {}
    for k, (units, _, bulk) in enumerate(column + [(ramp_units, "p", "vin")]):
        for _, _, sd, gates in units:
            for net in sd + [bulk]:
                where.setdefault(net, set()).add((k, "sd"))
            for net in gates:
                where.setdefault(net, set()).add((k, "g"))
    for net in {n for u in wide + narrow for n in u}:
        where.setdefault(net, set()).add(("r", net))
    nets = ports + sorted(n for n, ks in where.items()
                          if len(ks) > 1 and n not in ports and n != "cc") + ["cc"]
    # spines at a 0.9 um pitch, not core.py's 1.2: 0.4 um of met3 between them is enough
    for i, net in enumerate(nets):
        lay.spine(net, 1.0 + i * 0.9)
    x = 1.0 + len(nets) * 0.9 + 0.5

    # resistor rows, tops aligned; the wide row's bottom pins drop past C_c to the shared channel
    ry0 = 0.0
    length_narrow, length_wide = 150.0, 100.0
    ry0_wide = ry0 + length_narrow - length_wide
    cap_side = 22.0
    x_wide = x + 1.0
    pins_wide, x1_wide, ry1 = resistor_row(lay, x_wide, ry0_wide, 0.69, length_wide, R_PITCH_WIDE,
                                           wide)
    x_narrow = x1_wide + 3.0
    pins_narrow, x1_narrow, ry1_narrow = resistor_row(lay, x_narrow, ry0, 0.35, length_narrow,
                                                      R_PITCH_NARROW, narrow)
    assert abs(ry1 - ry1_narrow) < 1e-6
    pins = pins_wide + pins_narrow
    n_top = channel(lay, pins, 1, ry1 + TRACK)
    channel(lay, pins, 0, ry0 - TRACK)
    y_top_channel = ry1 + TRACK + (n_top - 1) * BUS_PITCH

    # C_c below the wide row
    cx = x + 1.0
    cy = ry0 + (ry0_wide - cap_side) / 2
    lay.box("met3", cx - 1.0, cy - 1.0, cx + cap_side + 1.0, cy + cap_side + 1.0)
    mim(lay, cx, cy, cap_side)
    sx = lay.spine_x["cc"]
    lay.box("met3", sx - 0.25, cy + 4.0 - 0.5, cx, cy + 4.0 + 0.5)
    lay.reach("cc", cy + 4.0)
    top_to_spine(lay, "vc", cx + 2.0, cy + 15.0)

    # rows beside the resistors
    # keep every row between the two channels: the rows' buses cross the resistors on met2
    y = stacked(lay, x1_narrow + 6.0, ry0 - TRACK - 0.3, column)
    assert y - 3.0 < ry1 + TRACK - BUS

    # ramp units across the top, over the spines
    stacked(lay, 4.0, max(y, y_top_channel + 3.0), [(ramp_units, "p", "vin")])

    lay.finish(ports, names=["vt", "s", "vta", "first", "firstb"])
    return lay.cell


def main(out):
    write(shrivo_ilim(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
