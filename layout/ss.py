import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from core import Layout, R_HEAD, R_PITCH, R_W, mim, resistor, row, spines, write  # noqa: E402


def head_to_bus(lay, net, head, y, x0):
    """res_high_po head down or up on met1 to a met2 bus at y"""
    hx, hy = head
    lay.box("mcon", hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
    lay.box("met1", hx - 0.145, min(hy - 0.2, y - 0.2), hx + 0.145, max(hy + 0.2, y + 0.2))
    lay.via1(hx, y)
    lay.bus(net, y, x0, hx + 0.25)


def buses(lay, units, bulk):
    """the sd and gate bus counts that core.row draws for these units"""
    count, kinds = {}, {}
    for _, _, sd, gates in units:
        for kind, nets in (("sd", sd), ("g", gates)):
            for net in nets:
                count[net] = count.get(net, 0) + 1
                kinds.setdefault(kind, set()).add(net)
    count[bulk] = count.get(bulk, 0) + 1
    kinds["sd"].add(bulk)
    return [sum(1 for n in kinds.get(k, ()) if count[n] > 1 or n in lay.spine_x)
            for k in ("sd", "g")]


def side_by_side(lay, x, y, band):
    """rows left to right, each lower than the last so that its sd buses pass under the rows
    before it and its gate buses over their diffusion; returns the right edge and the top"""
    levels = [buses(lay, units, bulk) for units, _, bulk in band]
    yd = y + 2.3 + sum(n_sd for n_sd, _ in levels) * 0.9
    x_end, y_top = x, y
    lowest_gate, highest_sd = None, -1e9
    for (units, kind, bulk), (n_sd, n_g) in zip(band, levels):
        wmax = max(u[0] for u in units)
        if lowest_gate is not None:
            # its gate buses between the sd buses and the gate contacts of the rows before it
            assert yd + wmax + 2.4 + (n_g - 1) * 0.9 + 0.6 < lowest_gate
            assert yd + wmax + 2.4 - 0.9 > highest_sd
        x_end, top, _ = row(lay, x, yd, units, kind, bulk)
        y_top = max(y_top, top)
        lowest_gate = min(lowest_gate or 1e9, yd + min(u[0] for u in units) + 0.29)
        highest_sd = max(highest_sd, yd - 2.3)
        x = x_end + 8.0
        yd -= n_sd * 0.9
    return x_end, y_top


def shrivo_ss():
    lay = Layout("shrivo_ss")
    ports = ["vin", "gnd", "bgood", "ib", "ref", "fb", "vea", "ss", "release", "start", "rampgate",
             "ramp"]
    # units: (w, l, source/drain nets, gate nets)
    precharge_n = [
        # replica diode, the 40 pull-down fingers, k diode and the two copies on one diffusion
        (1, 1, ["rq", "gnd"] + ["pd", "gnd"] * 20 + ["k", "gnd", "det"],
         ["rq"] + ["k"] * 40 + ["k", "rq", "rq"]),
        (1, 1, ["fs", "gnd"], ["fo"]),
        (1, 0.5, ["rs", "rq"], ["start"]),
        # pre-charge and floor switches
        (1, 4, ["vea", "pd", "floordrain"], ["enable", "charged"]),
        (1, 0.5, ["floordrain", "vea"], ["start"]),
        (1, 2, ["gnd", "fo", "gnd", "fa"], ["fa", "fa", "fa"]),
    ]
    analog_n = [
        (4, 2, ["vbn", "gnd"], ["vbn"]),
        # clamp diode (two fingers) and its 20 copies between the follower's sink and the ota tail
        (2, 2, ["d", "gnd", "d"], ["d"] * 2),
        (2, 2, ["ss"] + ["gnd", "ramp"] * 10 + ["gnd", "ot"], ["vbn"] + ["d"] * 20 + ["vbn"]),
        (2.8, 2, ["d", "gnd"], ["vbn"]),
        # ota pair ABBA, W=8 a side in two fingers
        (4, 2, ["oa", "ot", "og", "ot", "oa"], ["ref", "r", "r", "ref"]),
        (4, 1, ["rampgate", "r"], ["og"]),
        (4, 1, ["vin", "ss"], ["ramp"]),
    ]
    logic_n = [
        # bgood inverter, latch, enable and trip pull-downs on one diffusion
        (0.42, 0.5, ["bgb", "gnd", "charged", "gnd", "chargedb", "gnd", "enable", "gnd", "trip"],
         ["bgood", "bgb", "chargedb", "trip", "charged", "bgb", "charged", "det"]),
        (0.42, 0.5, ["release", "gnd", "hold"], ["hold", "charged"]),
        (0.42, 0.5, ["startb", "gnd", "keep"], ["fs", "start"]),
        (1, 0.5, ["start", "sf"], ["startb"]),
        (1, 20, ["sf", "gnd"], ["vbn"]),
        (0.42, 2, ["start", "gnd"], ["keep"]),
        # ramp and ss resets
        (2, 0.5, ["ramp", "z"], ["hold"]),
        (0.42, 0.5, ["ss", "fb"], ["hold"]),
    ]
    analog_p = [
        (4, 2, ["ib", "vin", "vbn"], ["ib", "ib"]),
        (4, 2, ["ct", "vin", "ft"], ["ib", "ib"]),
        (4, 4, ["det", "vin", "fs"], ["ib", "ib"]),
        (1, 2, ["oa", "vin", "og"], ["oa", "oa"]),
    ]
    # ramp mirror: diode, output, diode, each on its own diffusion; one diffusion would put a
    # fourth device beside the output's drain
    mirror_p = [(6, 16, ["vin", "rampgate"], ["rampgate"]),
                (6, 16, ["vin", "ramp"], ["rampgate"]),
                (6, 16, ["vin", "rampgate"], ["rampgate"])]
    logic_p = [
        (4, 2, ["k", "ia"], ["ib"]),
        (4, 4, ["k", "floorsource"], ["ib"]),
        (1, 0.5, ["vin", "floortop", "floorsource"], ["chargedb", "startb"]),
        (1, 0.5, ["ia", "vin", "bgb"], ["charged", "bgood"]),
        (1, 0.5, ["trip", "vin", "hold"], ["det", "charged"]),
        (1, 0.5, ["release", "vin", "startb"], ["hold", "fs"]),
        (1, 0.5, ["keep", "vin"], ["start"]),
        (0.42, 0.5, ["det", "vin", "fs"], ["bgood", "bgood"]),
        (2, 0.5, ["charged", "l1", "vin", "l2", "chargedb"],
         ["chargedb", "bgb", "trip", "charged"]),
        (2, 0.5, ["enable", "e1", "vin", "start"], ["charged", "bgb", "startb"]),
    ]
    # clamp: ref fingers either side of the ss and fb fingers
    clamp_p = [(8, 2, ["gnd", "ct", "gnd"], ["ref", "ref"]),
               (8, 2, ["gnd", "ct", "d"], ["ss", "fb"]),
               (8, 2, ["gnd", "ct", "gnd"], ["ref", "ref"])]
    # start pair: ss fingers either side of the ref finger
    start_p = [(4, 1, ["fa", "ft", "fa"], ["ss", "ss"]),
               (4, 1, ["ft", "fo"], ["ref"]),
               (4, 1, ["fa", "ft", "fa"], ["ss", "ss"])]
    replica_p = [(2, 0.5, ["rs", "n1"], ["vea"])]
    # the two wide single fingers on the left of the top band's small devices
    pass_p = [(14, 0.5, ["n1", "vin"], ["n1"])]
    reset_n = [(16, 1, ["z", "gnd"], ["z"])]
    # bands bottom to top, each one or more rows side by side; R_ss stands beside the bands
    # above the three widest. The clamp's band sits low, which keeps d and vea short
    bands = [[(precharge_n, "n", "gnd")], [(analog_n, "n", "gnd")],
             [(mirror_p, "p", "vin"), (analog_p, "p", "vin")],
             [(clamp_p, "p", "ct"), (start_p, "p", "ft"), (replica_p, "p", "n1")],
             [(logic_n, "n", "gnd")],
             [(reset_n, "n", "gnd"), (pass_p, "p", "vin"), (logic_p, "p", "vin")]]

    # a spine for every port and every net that leaves its row or meets both of its buses;
    # gnd last, beside the mim plate
    where = {}
    for k, (units, _, bulk) in enumerate(g for band in bands for g in band):
        for _, _, sd, gates in units:
            for net in sd + [bulk]:
                where.setdefault(net, set()).add((k, "sd"))
            for net in gates:
                where.setdefault(net, set()).add((k, "g"))
    nets = [n for n in ports if n != "gnd"]
    nets += sorted(n for n, ks in where.items() if len(ks) > 1 and n not in ports)
    nets += [n for n in ("r", "og", "z") if n not in nets]
    x = spines(lay, nets + ["gnd"], 1.0) + 2.0
    x_gnd = lay.spine_x["gnd"]

    # bands, as core.stacked
    y = 0.0
    x_narrow = x
    for k, band in enumerate(bands):
        x_end, y_top = side_by_side(lay, x, y, band)
        if k == 2:
            y_wide = y_top
        elif k > 2:
            x_narrow = max(x_narrow, x_end)
        y = y_top + 3.0
    y_rows = y - 3.0

    # R_ss beside the narrow rows: 25 segments in series from r (first bottom head) to gnd (last top
    # head), one shorted dummy at each end; the bottom buses run in the gap above the wide rows
    length = 100.0
    rx0 = x_narrow + 5.5
    ry0 = y_wide + 3.5
    segments = [resistor(lay, rx0 + i * R_PITCH, ry0, length) for i in range(27)]
    ry1 = ry0 + 2 * R_HEAD + length
    rx1 = rx0 + 26 * R_PITCH + R_W
    lay.box("rpm", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    lay.box("psdm", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    lay.box("npc", rx0 - 0.1, ry0 - 0.1, rx1 + 0.1, ry1 + 0.1)
    chain = segments[1:26]
    for i in range(24):
        end = 1 if i % 2 == 0 else 0
        (xa, ya), (xb, _) = chain[i][end], chain[i + 1][end]
        lay.box("li", xa - 0.175, ya - 0.3, xb + 0.175, ya + 0.3)
    y_top_bus = max(y_rows, ry1) + 2.0
    head_to_bus(lay, "r", chain[0][0], y_wide + 1.0, x)
    head_to_bus(lay, "gnd", segments[0][0], y_wide + 2.2, x)
    head_to_bus(lay, "gnd", segments[26][0], y_wide + 2.2, x)
    head_to_bus(lay, "gnd", chain[24][1], y_top_bus, x)
    head_to_bus(lay, "gnd", segments[26][1], y_top_bus, x)
    head_to_bus(lay, "gnd", segments[0][1], y_top_bus, x)
    # substrate tie beside the resistors
    tx0 = rx1 + 1.5
    lay.box("tap", tx0, ry0, tx0 + 0.5, ry1)
    lay.box("psdm", tx0 - 0.13, ry0 - 0.13, tx0 + 0.63, ry1 + 0.13)
    lay.cuts("licon", tx0 + 0.165, ry0 + 0.2, tx0 + 0.335, ry1 - 0.2, 0.17, 0.5)
    lay.box("li", tx0 + 0.04, ry0 + 0.1, tx0 + 0.46, ry1 - 0.1)
    head_to_bus(lay, "gnd", (tx0 + 0.25, ry1 - 0.3), y_top_bus, x)

    # mim: C_ss as 7 units of 30 x 25 (top plates ramp) and the compensation cap of 22 x 22 (og)
    # in a 3 x 3 grid over the rows, og in the top left slot; the bottom plates are one met3 sheet
    # joined to the gnd spine
    width, height, gap = 30.0, 25.0, 2.0
    mx0 = x_gnd + 2.0
    my0 = 0.0
    slots = [(i, j) for j in range(2) for i in range(3)] + [(1, 2)]
    for i, j in slots:
        mim(lay, mx0 + i * (width + gap), my0 + j * (height + gap), width, height)
    lay.box("met4", mx0, my0, mx0 + 3 * width + 2 * gap, my0 + 2 * height + gap)
    lay.box("met4", mx0 + width + gap, my0, mx0 + 2 * width + gap, my0 + 3 * height + 2 * gap)
    ox, oy = mx0, my0 + 2 * (height + gap)
    mim(lay, ox, oy, 22.0, 22.0)
    lay.box("met3", x_gnd - 0.25, my0 - 1.0, mx0 + 3 * width + 2 * gap + 1.0,
            my0 + 3 * height + 2 * gap + 1.0)
    # top plates to their spines on met4
    for net, yv, xa in (("ramp", my0 + 10.0, mx0), ("og", oy + 11.0, ox)):
        sx = lay.spine_x[net]
        lay.box("met4", sx - 0.5, yv - 0.5, xa + 1.0, yv + 0.5)
        lay.box("via3", sx - 0.1, yv - 0.1, sx + 0.1, yv + 0.1)
        lay.reach(net, yv)
    lay.finish(ports, names=["charged", "chargedb", "keep", "z", "d"])
    return lay.cell


def main(out):
    write(shrivo_ss(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
