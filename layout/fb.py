import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from core import (BUS_PITCH, R_HEAD, R_PITCH, R_W, SPINE_PITCH, TRACK, Layout, chain,  # noqa: E402
                  channel, mim, resistor_row, row, spines, stacked, write)

CELL = 12.0       # selector pitch: two taps of the divider
COLUMN = 0.4      # met3 column width
BUFFER_GAP = 2.5  # from a buffer's last spine to its rows
BUFFER_WIDTH = 16.5


def via_stack(lay, x, y):
    """met1 to met3 at (x, y): via1 below, via2 0.4 um above it"""
    lay.via1(x, y)
    lay.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.6)
    lay.via2(x, y + 0.4)


def column(lay, x, y0, y1, stops=()):
    """met3 column from y0 to y1, via2 down to the met2 buses at stops"""
    lay.box("met3", x - COLUMN / 2, min(y0, y1) - 0.2, x + COLUMN / 2, max(y0, y1) + 0.2)
    for y in stops:
        lay.via2(x, y)


def substrate_tie(lay, x, y0, y1):
    lay.box("tap", x, y0, x + 0.5, y1)
    lay.box("psdm", x - 0.13, y0 - 0.13, x + 0.63, y1 + 0.13)
    lay.cuts("licon", x + 0.165, y0 + 0.2, x + 0.335, y1 - 0.2, 0.17, 0.5)
    lay.box("li", x + 0.04, y0 + 0.1, x + 0.46, y1 - 0.1)


def selector(lay, cx, y_n, nets, gates):
    """one 2:1 selector in a CELL-wide column: the NMOS pair on gnd, then the a and b PMOS, each in
    a well of its own tied to its source; returns the met3 columns' x and their via heights"""
    a, b, y = nets
    s, sb, sn, sbn = gates
    xp = cx + 3.0
    y_pa = y_n + 8.3
    y_pb = y_pa + 11.4
    # nmos pair, two fingers each
    row(lay, xp - 1.0, y_n, [(1, 0.5, [a, y, a], [sbn, sbn]), (1, 0.5, [b, y, b], [sn, sn])],
        "n", "gnd")
    # pmos, four fingers each; wells drawn 0.5 um round the rings to keep 3 um between columns
    for yd, src, gate in ((y_pa, a, s), (y_pb, b, sb)):
        row(lay, xp, yd, [(5, 0.5, [src, y, src, y, src], [gate] * 4)], "p", src, well=False)
        lay.box("nwell", xp - 2.5, yd - 2.0, xp + 6.5, yd + 6.9)
    return {
        "a": (xp - 0.5, [y_n - 2.3, y_pa - 2.3]),
        "y": (xp + 1.5, [y_n - 3.2, y_pa - 3.2, y_pb - 3.2]),
        "b": (xp + 3.6, [y_n - 4.1, y_pb - 2.3]),
        "top": y_pb + 7.625,
    }


def buffer(lay, k, x, y):
    """trim-pin buffer k: rows bottom to top, the vout inverters first and the vin ones last, so
    that the VIN-level lines sit farthest from the tree"""
    t, p, n = "t%d" % k, "t%dp" % k, "t%dn" % k
    pn, nn, q, qn = "t%dpn" % k, "t%dnn" % k, "t%dq" % k, "t%dqn" % k
    vout_p = [(1, 0.5, [qn, "vout", q], [p, qn])]
    nmos = [(0.42, 0.5, [n, "gnd", p], [t, n]),
            (0.42, 0.5, [pn, "start", nn], [p, n]),
            (0.42, 0.5, [pn, "gnd", nn], [n, p]),
            (0.42, 0.5, [q, "gnd", qn, "vout", q], [n, p, n, p])]
    start_p = [(1, 0.5, [pn, "start", nn], [n, p])]
    vin_p = [(1, 0.5, [n, "vin", p], [t, n])]
    return stacked(lay, x, y, [(vout_p, "p", "vout"), (nmos, "n", "gnd"), (start_p, "p", "start"),
                               (vin_p, "p", "vin")])


def tracks(nets):
    """channel tracks: nets whose spans are apart share one; returns {net: track index}"""
    order = sorted(nets, key=lambda n: nets[n][0])
    ends, index = [], {}
    for net in order:
        lo, hi = nets[net]
        for i, end in enumerate(ends):
            if end < lo - 1.5:
                ends[i] = hi
                index[net] = i
                break
        else:
            index[net] = len(ends)
            ends.append(hi)
    return index


def shrivo_fb():
    lay = Layout("shrivo_fb")
    ports = ["vin", "gnd", "vout", "start", "t0", "t1", "t2", "t3", "fb"]
    x = spines(lay, ["gnd", "vout", "vin", "start"], 1.0) + 1.0

    # divider: 155 units in one row, a shorted dummy at each end
    top = chain(["vout"] + ["top%d" % i for i in range(1, 29)] + ["tap0"])
    quads = []
    for k in range(16):
        lo, hi = "tap%d" % k, ("tap%d" % (k + 1) if k < 15 else "quad")
        quads += [(hi, lo)] * 4 if k % 2 == 0 else [(lo, hi)] * 4
    bottom = [(b, a) for a, b in chain(["quad"] + ["bottom%d" % i for i in range(1, 60)] + ["gnd"])]
    units = [("gnd", "gnd")] + top + quads + bottom + [("gnd", "gnd")]
    rx0 = x + 2.0
    ry0 = TRACK + 2 * BUS_PITCH + 1.0
    pins, rx1, ry1 = resistor_row(lay, rx0, ry0, R_W, 10.0, R_PITCH, units)
    y_head = (ry0 + R_HEAD / 2, ry1 - R_HEAD / 2)
    for k in (0, len(units) - 1):
        hx = rx0 + k * R_PITCH + R_W / 2
        lay.box("li", hx - 0.175, y_head[0], hx + 0.175, y_head[1])
    channel(lay, pins, 0, ry0 - TRACK)
    for tx in (rx0 - 1.5, rx1 + 1.0):
        substrate_tie(lay, tx, ry0, ry1)
        lay.box("mcon", tx + 0.165, ry0 + 0.2, tx + 0.335, ry0 + 0.37)
        lay.box("met1", tx + 0.1, ry0 - TRACK - 0.2, tx + 0.4, ry0 + 0.43)
        lay.via1(tx + 0.25, ry0 - TRACK)
    lay.box("met2", rx0 - 1.5, ry0 - TRACK - 0.225, rx1 + 1.5, ry0 - TRACK + 0.225)

    # taps, in code order
    # the odd taps sit on the bottom heads: their met1 climbs through the gap between two quads
    y_via = ry1 + 1.0
    tap_x = []
    for k in range(16):
        gx = rx0 + (29 + 4 * k) * R_PITCH + R_W / 2 + R_PITCH / 2
        hy = y_head[1] if k % 2 == 0 else y_head[0]
        lay.box("mcon", gx - 0.085, hy - 0.085, gx + 0.085, hy + 0.085)
        lay.box("met1", gx - 0.15, hy - 0.2, gx + 0.15, y_via + 0.2)
        via_stack(lay, gx, y_via)
        tap_x.append(gx)

    # each level's gate spines, then its buffer's VIN-level ones; those reach no lower than the
    # buffers, since a VIN line across the taps puts VIN's ripple on fb
    def gate_spines(k, x0):
        nets = ["t%d%s" % (k, suffix) for suffix in ("q", "qn", "pn", "nn")]
        nets += ["t%d" % k, "t%dp" % k, "t%dn" % k]
        for i, net in enumerate(nets):
            lay.spine(net, x0 + i * SPINE_PITCH)
        return x0 + 4 * SPINE_PITCH + 1.5

    def gates(k):
        return ["t%d%s" % (k, suffix) for suffix in ("q", "qn", "pn", "nn")]

    def after_buffer(k):
        return lay.spine_x["t%dn" % k] + BUFFER_GAP + BUFFER_WIDTH + 1.0

    # level 1 over the quads
    y_jog = y_via + 1.8
    y_n1 = y_jog + 1.5 + 5.225
    cx1 = [tap_x[0] + 0.5 - 3.0 + CELL * j for j in range(8)]
    gate_spines(0, cx1[0] - 6.0)
    level1 = []
    for j in range(8):
        cell = selector(lay, cx1[j], y_n1, ("tap%d" % (2 * j), "tap%d" % (2 * j + 1), "l1_%d" % j),
                        gates(0))
        x_a, stops_a = cell["a"]
        x_b, stops_b = cell["b"]
        column(lay, x_a, y_via + 0.4, max(stops_a), stops_a)
        x_odd = tap_x[2 * j + 1]
        column(lay, x_odd, y_via + 0.4, y_jog)
        lay.box("met3", x_b - COLUMN / 2, y_jog - COLUMN / 2, x_odd + COLUMN / 2, y_jog + COLUMN / 2)
        column(lay, x_b, y_jog, max(stops_b), stops_b)
        level1.append(cell)
    y_band1 = level1[0]["top"]

    # levels 2, 3 and 4 in one band, each after its spines and wide enough for its buffer above
    band2 = []
    x_next = after_buffer(0)
    for k, count in ((1, 4), (2, 2), (3, 1)):
        x_cells = gate_spines(k, x_next)
        # half a cell off level 1's grid, so that the columns of the two bands interleave
        x_cells += (cx1[0] + CELL / 2 - x_cells) % CELL
        for i in range(count):
            out = "l%d_%d" % (k + 1, i) if k < 3 else "fb"
            band2.append((x_cells + CELL * i, ("l%d_%d" % (k, 2 * i), "l%d_%d" % (k, 2 * i + 1), out),
                          gates(k)))
        x_next = max(x_cells + CELL * (count - 1) + 11.0, after_buffer(k))
    # channel between the bands
    spans = {}
    for cx, (a, b, out), _ in band2:
        spans.setdefault(a, []).append(cx + 2.5)
        spans.setdefault(b, []).append(cx + 6.6)
        if out != "fb":
            spans.setdefault(out, []).append(cx + 4.5)
    for j, cell in enumerate(level1):
        spans["l1_%d" % j].append(cell["y"][0])
    index = tracks({n: (min(xs), max(xs)) for n, xs in spans.items()})
    y_track0 = y_band1 + 1.5
    y_n2 = y_track0 + (max(index.values()) + 1) * BUS_PITCH + 1.0 + 5.225
    y_of = {n: y_track0 + 0.225 + i * BUS_PITCH for n, i in index.items()}
    for net, xs in spans.items():
        lay.box("met2", min(xs) - 0.3, y_of[net] - 0.225, max(xs) + 0.3, y_of[net] + 0.225)
    for j, cell in enumerate(level1):
        xy, sy = cell["y"]
        net = "l1_%d" % j
        column(lay, xy, min(sy), y_of[net], sy + [y_of[net]])
    for cx, nets, gate in band2:
        cell = selector(lay, cx, y_n2, nets, gate)
        a, b, out = nets
        for key, net in (("a", a), ("b", b)):
            xc, stops = cell[key]
            column(lay, xc, y_of[net], max(stops), stops + [y_of[net]])
        xy, sy = cell["y"]
        if out == "fb":
            y_fb = max(sy) + 1.5
            column(lay, xy, min(sy), y_fb + 0.3, sy)
            fb_cell = (cx, xy, y_fb)
        else:
            column(lay, xy, y_of[out], max(sy), sy + [y_of[out]])
    y_band2 = cell["top"]

    # C_ff beside the last selector, fb's only wire a short met4 strap
    cx4, x_fb, y_fb = fb_cell
    mx = cx4 + 12.5
    my = y_n2 - 3.0
    lay.box("met3", mx - 1.0, my - 1.0, mx + 31.0, my + 31.0)
    mim(lay, mx, my, 30.0)
    lay.box("via3", x_fb - 0.1, y_fb - 0.1, x_fb + 0.1, y_fb + 0.1)
    lay.box("met4", x_fb - 0.3, y_fb - 0.3, mx + 1.0, y_fb + 0.3)
    lay.label("met4", "fb", mx + 10, my + 10, mx + 12, my + 12)

    # trim buffers
    y_buffers = y_band2 + 3.0
    for k in range(4):
        x_k = lay.spine_x["t%dn" % k] + BUFFER_GAP
        buffer(lay, k, x_k, y_buffers)
    # C_ff's bottom plate from the last buffer's vout bus, its second below the first row
    y_vout = y_buffers + 3 * BUS_PITCH
    x_strap = mx + 2.0
    lay.box("met2", lay.spine_x["t3n"] + BUFFER_GAP, y_vout - 0.225, x_strap + 0.3, y_vout + 0.225)
    lay.via2(x_strap, y_vout)
    lay.box("met3", x_strap - 0.3, my + 30.0, x_strap + 0.3, y_vout + 0.3)
    lay.finish(ports)
    return lay.cell


def main(out):
    write(shrivo_fb(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
