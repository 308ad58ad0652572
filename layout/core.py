import os
import sys

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = 5
PIN = 16

# finger geometry
SD = 0.5          # source/drain strip between gates, contact centred (0.165 to the gate)
UNIT_GAP = 1.0    # diffusion break between units
BUS = 0.45        # met2 bus width
BUS_PITCH = 0.9
SPINE = 0.5       # met3 spine width
SPINE_PITCH = 1.2


def snap(v):
    return round(v / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.spine_x = {}
        self.spine_y = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """as many square cuts as fit in the box, centred"""
        nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        ox = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        oy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = ox + i * (size + space)
                y = oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, metal, net, x0, y0, x1, y1):
        number = LAYER[metal][0]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=PIN))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=TEXT))

    # contact stacks
    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # spines: one met3 column a net, joining the rows' buses
    def spine(self, net, x):
        self.spine_x[net] = x

    def reach(self, net, y):
        lo, hi = self.spine_y.get(net, (y, y))
        self.spine_y[net] = (min(lo, y), max(hi, y))

    def bus(self, net, y, x0, x1):
        if net in self.spine_x:
            sx = self.spine_x[net]
            x0 = min(x0, sx - 0.25)
            self.via2(sx, y)
            self.reach(net, y)
        self.box("met2", x0, y - BUS / 2, x1, y + BUS / 2)

    def finish(self, ports, names=(), hvi_margin=1.5):
        for net, x in self.spine_x.items():
            if net not in self.spine_y:
                continue
            lo, hi = self.spine_y[net]
            self.box("met3", x - SPINE / 2, lo - 0.4, x + SPINE / 2, hi + 0.4)
            if net in ports:
                self.label("met3", net, x - SPINE / 2, lo - 0.4, x + SPINE / 2, hi + 0.4)
            elif net in names:
                # a name without a pin: the project's own extraction keeps it for the benches' probes
                self.cell.add(gdstk.Label(net, (snap(x), snap((lo + hi) / 2)),
                                          layer=LAYER["met3"][0], texttype=TEXT))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box("hvi", x0 - hvi_margin, y0 - hvi_margin, x1 + hvi_margin, y1 + hvi_margin)


def unit(lay, x, yd, w, l, sd, gates, kind):
    """one diffusion: gates[k] between sd[k] and sd[k+1]; returns its features and right edge"""
    feats = []
    n = len(gates)
    x1 = x + SD + n * (l + SD)
    lay.box("diff", x, yd, x1, yd + w)
    lay.box("psdm" if kind == "p" else "nsdm", x - 0.13, yd - 0.13, x1 + 0.13, yd + w + 0.13)
    for i, net in enumerate(sd):
        cx = x + SD / 2 + i * (SD + l)
        lay.cuts("licon", cx - 0.085, yd + 0.12, cx + 0.085, yd + w - 0.12, 0.17, 0.17)
        lay.box("li", cx - 0.125, yd + 0.04, cx + 0.125, yd + w - 0.04)
        lay.cuts("mcon", cx - 0.085, yd + 0.12, cx + 0.085, yd + w - 0.12, 0.17, 0.19)
        lay.box("met1", cx - 0.145, yd + 0.06, cx + 0.145, yd + w - 0.06)
        feats.append(("sd", net, cx, yd + w - 0.06))
    for k, net in enumerate(gates):
        gx = x + SD + k * (l + SD)
        gc = gx + l / 2
        lay.box("poly", gx, yd - 0.2, gx + l, yd + w + 0.6)
        lay.box("licon", gc - 0.085, yd + w + 0.35, gc + 0.085, yd + w + 0.52)
        lay.box("li", gc - 0.165, yd + w + 0.27, gc + 0.165, yd + w + 0.6)
        lay.box("mcon", gc - 0.085, yd + w + 0.35, gc + 0.085, yd + w + 0.52)
        lay.box("met1", gc - 0.145, yd + w + 0.29, gc + 0.145, yd + w + 0.62)
        feats.append(("g", net, gc, yd + w + 0.29))
    lay.box("npc", x, yd + w + 0.25, x1, yd + w + 0.62)
    return feats, x1


def row(lay, x, yd, units, kind, bulk, well=True):
    """a row of units on one tap strip; S/D buses below, gate buses above; returns (x_end, y_top)"""
    feats = []
    xs = x
    wmax = max(u[0] for u in units)
    for w, l, sd, gates in units:
        f, xs = unit(lay, xs, yd, w, l, sd, gates, kind)
        feats += f
        xs += UNIT_GAP
    x_end = xs - UNIT_GAP
    # tap ring, contacted at its lower left corner; no diffusion may sit 15 um from a tap (latch-up)
    t0, t1 = x - 2.0, x_end + 1.5
    b0, b1 = yd - 1.5, yd + wmax + 1.4
    ring(lay, t0, b0, t1, b1, "n" if kind == "p" else "p")
    tx = t0 + 0.25
    lay.box("mcon", tx - 0.085, yd - 1.335, tx + 0.085, yd - 1.165)
    feats.append(("sd", bulk, tx, yd - 1.1))
    if kind == "p" and well:
        lay.box("nwell", t0 - 1.0, b0 - 1.0, t1 + 1.0, b1 + 1.0)
    # buses, for nets of more than one feature or with a spine
    sd_nets, gate_nets = [], []
    for kind_, net, _, _ in feats:
        group = sd_nets if kind_ == "sd" else gate_nets
        if net not in group:
            group.append(net)
    count = {}
    for f in feats:
        count[f[1]] = count.get(f[1], 0) + 1
    sd_nets = [n for n in sd_nets if count[n] > 1 or n in lay.spine_x]
    gate_nets = [n for n in gate_nets if count[n] > 1 or n in lay.spine_x]
    ybus = {}
    for i, net in enumerate(sd_nets):
        ybus[("sd", net)] = yd - 2.3 - i * BUS_PITCH
    for i, net in enumerate(gate_nets):
        ybus[("g", net)] = yd + wmax + 2.4 + i * BUS_PITCH
    for (kind_, net), y in ybus.items():
        xs_ = [f[2] for f in feats if f[0] == kind_ and f[1] == net]
        lay.bus(net, y, min(xs_) - 0.25, max(xs_) + 0.25)
    for kind_, net, cx, yend in feats:
        y = ybus.get((kind_, net))
        if y is None:
            continue
        if kind_ == "sd":
            lay.box("met1", cx - 0.145, y - 0.225, cx + 0.145, yend)
        else:
            lay.box("met1", cx - 0.145, yend, cx + 0.145, y + 0.225)
        lay.via1(cx, y)
    y_top = max(yd + wmax + 2.4 + (len(gate_nets) - 1) * BUS_PITCH + BUS, b1 + 1.0)
    y_bottom = yd - 2.3 - (len(sd_nets) - 1) * BUS_PITCH - BUS
    return x_end, y_top, y_bottom


def ring(lay, x0, y0, x1, y1, implant):
    """tap ring 0.5 wide on the box's inside, contacted all round"""
    plus = "nsdm" if implant == "n" else "psdm"
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
             (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    for a, b, c, d in sides:
        lay.box("tap", a, b, c, d)
        lay.box("li", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
    lay.box(plus, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + 0.63)
    lay.box(plus, x0 - 0.13, y1 - 0.63, x1 + 0.13, y1 + 0.13)
    lay.box(plus, x0 - 0.13, y0 - 0.13, x0 + 0.63, y1 + 0.13)
    lay.box(plus, x1 - 0.63, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    lay.cuts("licon", x0 + 0.9, y0 + 0.165, x1 - 0.9, y0 + 0.335, 0.17, 0.3)
    lay.cuts("licon", x0 + 0.9, y1 - 0.335, x1 - 0.9, y1 - 0.165, 0.17, 0.3)
    lay.cuts("licon", x0 + 0.165, y0 + 0.9, x0 + 0.335, y1 - 0.9, 0.17, 0.3)
    lay.cuts("licon", x1 - 0.335, y0 + 0.9, x1 - 0.165, y1 - 0.9, 0.17, 0.3)


def spines(lay, nets, x0):
    for i, net in enumerate(nets):
        lay.spine(net, x0 + i * SPINE_PITCH)
    return x0 + len(nets) * SPINE_PITCH + 1.0


def stacked(lay, x, y, rows):
    """rows bottom to top: (units, kind, bulk); each placed above the last"""
    for units, kind, bulk in rows:
        nsd = len({n for u in units for n in u[2]}) + 1
        yd = y + 2.3 + nsd * BUS_PITCH
        _, y_top, _ = row(lay, x, yd, units, kind, bulk)
        y = y_top + 3.0
    return y


def p4(n, net_sd, gate, w=4, l=2):
    """n unit fingers between vin and net_sd, gates on one net"""
    sd = ["vin" if i % 2 == 0 else net_sd for i in range(n + 1)]
    return (w, l, sd, [gate] * n)


def shrivo_ea():
    lay = Layout("shrivo_ea")
    ports = ["vin", "gnd", "bgood", "ib", "ref", "ss", "fb", "vea"]
    x = spines(lay, ports + ["t", "f1", "f2", "vbn", "vbnc", "vbpc", "d1", "s1", "s2"], 1.0)
    x += 2.0
    # nmos: sinks ABBA ABBA ABBA (6 x W=10 a side), cascodes ABBA, bias diodes
    sinks = [(10, 2, ["f1", "gnd", "f2", "gnd"] * 3 + ["f1"], ["vbn"] * 12)]
    cascodes = [(5, 1, ["d1", "f1", "d1"], ["vbnc", "vbnc"]),
                (5, 1, ["vea", "f2", "vea"], ["vbnc", "vbnc"]),
                (5, 1, ["vea", "f2", "vea"], ["vbnc", "vbnc"]),
                (5, 1, ["d1", "f1", "d1"], ["vbnc", "vbnc"]),
                (5, 2, ["vbn", "gnd", "vbpc"], ["vbn", "vbn"]),
                (1.6, 4, ["vbnc", "gnd"], ["vbnc"])]
    # input pair: fb (A) against ref/ss (B), rows A BBBB A and BB AA BB, dummies at the ends
    dummy = (20, 1, ["t", "t"], ["t"])
    pair_low = [dummy,
                (20, 1, ["f1", "t", "f2"], ["fb", "ref"]),
                (20, 1, ["f2", "t", "f2"], ["ss", "ss"]),
                (20, 1, ["f2", "t", "f1"], ["ref", "fb"]),
                dummy]
    pair_high = [dummy,
                 (20, 1, ["f2", "t", "f2"], ["ref", "ss"]),
                 (20, 1, ["f1", "t", "f1"], ["fb", "fb"]),
                 (20, 1, ["f2", "t", "f2"], ["ss", "ref"]),
                 dummy]
    # pmos mirror ABBA (2 x W=11 a side), cascodes ABBA (4 x W=11 a side)
    mirror = [(11, 2, ["s1", "vin", "s2", "vin", "s1"], ["d1", "d1", "d1", "d1"])]
    pcasc = [(11, 1, ["d1", "s1", "d1"], ["vbpc", "vbpc"]),
             (11, 1, ["vea", "s2", "vea"], ["vbpc", "vbpc"]),
             (11, 1, ["vea", "s2", "vea"], ["vbpc", "vbpc"]),
             (11, 1, ["d1", "s1", "d1"], ["vbpc", "vbpc"])]
    bias = [p4(1, "ib", "ib"), p4(16, "t", "ib"), p4(1, "vbn", "ib"), p4(1, "vbnc", "ib"),
            (3.5, 4, ["vin", "vbpc"], ["vbpc"]), (2, 0.5, ["vin", "vea"], ["bgood"])]
    y = stacked(lay, x, 0.0, [(sinks, "n", "gnd"), (cascodes, "n", "gnd")])
    y += 3.0
    y = stacked(lay, x, y, [(pair_low, "p", "t")])
    y = stacked(lay, x, y - 3.0 + 0.5, [(pair_high, "p", "t")])
    y += 3.0
    stacked(lay, x, y, [(mirror, "p", "vin"), (pcasc, "p", "vin"), (bias, "p", "vin")])
    lay.finish(ports)
    return lay.cell


def shrivo_buf():
    lay = Layout("shrivo_buf")
    ports = ["vin", "gnd", "bgood", "ib", "vea", "vg"]
    x = spines(lay, ports, 1.0) + 2.0
    follower = [(12, 0.5, ["vg", "gnd", "vg", "gnd", "vg"], ["vea"] * 4)]
    source = [p4(25, "vg", "ib")]
    rest = [p4(1, "ib", "ib"), (14, 0.5, ["vin", "vg"], ["vg"]), (4, 0.5, ["vin", "vg"], ["bgood"])]
    y = stacked(lay, x, 0.0, [(follower, "p", "vg")])
    y += 3.0
    stacked(lay, x, y, [(source, "p", "vin"), (rest, "p", "vin")])
    # substrate tie to gnd under the follower's well
    lay.box("tap", x, -4.0, x + 10, -3.5)
    lay.box("psdm", x - 0.13, -4.13, x + 10.13, -3.37)
    lay.cuts("licon", x + 0.2, -3.835, x + 9.8, -3.665, 0.17, 0.3)
    lay.box("li", x + 0.1, -3.96, x + 9.9, -3.54)
    lay.box("mcon", x + 0.415, -3.835, x + 0.585, -3.665)
    lay.box("met1", x + 0.355, -3.95, x + 0.645, -3.55)
    lay.via1(x + 0.5, -3.75)
    lay.bus("gnd", -3.75, x + 0.2, x + 0.8)
    lay.finish(ports)
    return lay.cell


# tracking branch
R_PITCH = 1.5
R_W = 0.69
R_HEAD = 2.08     # poly beyond the resistor marker: 0.19 x 2.0 slot with 0.08 around
MIM = 30.0
MIM_PITCH = 32.0


def resistor(lay, x, y0, length, width=R_W):
    """one res_high_po segment, vertical; returns the head contact centres (bottom, top)"""
    y1 = y0 + R_HEAD + length + R_HEAD
    lay.box("poly", x, y0, x + width, y1)
    lay.box("polyres", x, y0 + R_HEAD, x + width, y1 - R_HEAD)
    cx = x + width / 2
    heads = []
    for ya in (y0 + 0.08, y1 - 0.08 - 2.0):
        lay.box("licon", cx - 0.095, ya, cx + 0.095, ya + 2.0)
        lay.box("li", cx - 0.175, ya - 0.08, cx + 0.175, ya + 2.08)
        heads.append((cx, ya + 1.0))
    return heads


TRACK = 1.2       # first channel track from a resistor row's end


def chain(nodes):
    """series units from nodes[0] to nodes[-1], entering at the bottom: (bottom, top) a unit"""
    units = []
    for i in range(len(nodes) - 1):
        a, b = nodes[i], nodes[i + 1]
        units.append((a, b) if i % 2 == 0 else (b, a))
    return units


def resistor_row(lay, x0, y0, width, length, pitch, units):
    """units side by side; equal neighbouring ends strapped in li; returns the outside pins"""
    heads = [resistor(lay, x0 + i * pitch, y0, length, width) for i in range(len(units))]
    y1 = y0 + 2 * R_HEAD + length
    x1 = x0 + (len(units) - 1) * pitch + width
    lay.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    lay.box("psdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    lay.box("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    pins = []
    for end in (0, 1):
        for i, unit_nets in enumerate(units):
            net = unit_nets[end]
            cx, cy = heads[i][end]
            if i + 1 < len(units) and units[i + 1][end] == net:
                xb = heads[i + 1][end][0]
                lay.box("li", cx - 0.175, cy - 0.3, xb + 0.175, cy + 0.3)
            if net in lay.spine_x:
                pins.append((end, net, cx, cy))
    return pins, x1, y1


def channel(lay, pins, end, y_track):
    """one met2 track a net beyond the given ends, met1 stubs from each head's contact"""
    nets = []
    for e, net, _, _ in pins:
        if e == end and net not in nets:
            nets.append(net)
    step = -BUS_PITCH if end == 0 else BUS_PITCH
    ys = {net: y_track + i * step for i, net in enumerate(nets)}
    for net in nets:
        xs = [p[2] for p in pins if p[0] == end and p[1] == net]
        lay.bus(net, ys[net], min(xs) - 0.25, max(xs) + 0.25)
    for e, net, cx, cy in pins:
        if e != end:
            continue
        y = ys[net]
        lay.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        if end == 0:
            lay.box("met1", cx - 0.145, y - 0.225, cx + 0.145, cy + 0.2)
        else:
            lay.box("met1", cx - 0.145, cy - 0.2, cx + 0.145, y + 0.225)
        lay.via1(cx, y)
    return len(nets)


def plate_to_spine(lay, net, x_plate, y):
    """a mim's bottom plate (met3) down to a met2 track and along it to the net's spine"""
    lay.bus(net, y, x_plate - 1.0, x_plate + 0.3)
    lay.via2(x_plate, y)


def top_to_spine(lay, net, x_top, y):
    """a mim's top plate (met4) along a met4 strap to the net's spine, down on via3"""
    sx = lay.spine_x[net]
    lay.box("met4", sx - 0.5, y - 0.5, x_top, y + 0.5)
    lay.box("via3", sx - 0.1, y - 0.1, sx + 0.1, y + 0.1)
    lay.reach(net, y)


def shrivo_track():
    lay = Layout("shrivo_track")
    ports = ["vin", "vg", "vea", "release"]
    x = spines(lay, ["vin", "x", "vg", "release"], 1.0) + 2.0
    # m_z units in a row (source vin, drain x), the start hold beside them
    mz = [(4, 0.5, ["x", "z1", "z2", "z3", "vin"], ["vg"] * 4), (2, 0.5, ["x", "vin"], ["release"])]
    row_y = 2.3 + 2 * BUS_PITCH + 2.0
    x_row_end, y_row_top, _ = row(lay, x, row_y, mz, "p", "vin")
    # vin rail from the spine to the shield
    y_rail = y_row_top + 1.5
    lay.bus("vin", y_rail, x, x + 3)
    # r_p: 21 segments over an n-well at vin, in series from vin (bottom) to x (top)
    # draw the marker (66/13) 0.16 um longer than the body: its length is the extracted l
    length = 100.0
    ry0 = y_rail + 3.0
    rx0 = x + 3.0
    segments = [resistor(lay, rx0 + i * R_PITCH, ry0, length) for i in range(21)]
    ry1 = ry0 + 2 * R_HEAD + length
    rx1 = rx0 + 20 * R_PITCH + R_W
    lay.box("rpm", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    lay.box("psdm", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    lay.box("npc", rx0 - 0.1, ry0 - 0.1, rx1 + 0.1, ry1 + 0.1)
    for i in range(20):
        end = 1 if i % 2 == 0 else 0
        (xa, ya), (xb, _) = segments[i][end], segments[i + 1][end]
        lay.box("li", xa - 0.175, ya - 0.3, xb + 0.175, ya + 0.3)
    # well tap left of the resistors, tied down to the vin rail
    tx0 = x
    lay.box("tap", tx0, ry0, tx0 + 0.5, ry1)
    lay.box("nsdm", tx0 - 0.13, ry0 - 0.13, tx0 + 0.63, ry1 + 0.13)
    lay.cuts("licon", tx0 + 0.165, ry0 + 0.2, tx0 + 0.335, ry1 - 0.2, 0.17, 0.5)
    lay.box("li", tx0 + 0.04, ry0 + 0.1, tx0 + 0.46, ry1 - 0.1)
    lay.box("mcon", tx0 + 0.165, ry0 + 0.2, tx0 + 0.335, ry0 + 0.37)
    lay.box("met1", tx0 + 0.1, y_rail - 0.2, tx0 + 0.4, ry0 + 0.43)
    lay.via1(tx0 + 0.25, y_rail)
    lay.box("nwell", tx0 - 1.0, ry0 - 1.5, rx1 + 1.5, ry1 + 1.5)
    # r_p ends: first bottom head to the vin rail, last top head up to the x strip (met3)
    (bx, by) = segments[0][0]
    lay.box("mcon", bx - 0.085, by - 0.085, bx + 0.085, by + 0.085)
    lay.box("met1", bx - 0.145, y_rail - 0.2, bx + 0.145, by + 0.2)
    lay.via1(bx, y_rail)
    lay.box("met2", tx0, y_rail - BUS / 2, bx + 0.3, y_rail + BUS / 2)
    y_x = ry1 + 3.0
    (ex, ey) = segments[20][1]
    lay.box("mcon", ex - 0.085, ey - 0.085, ex + 0.085, ey + 0.085)
    lay.box("met1", ex - 0.145, ey - 0.2, ex + 0.145, y_x + 0.2)
    lay.via1(ex, y_x)
    lay.box("met2", ex - 0.2, y_x - 0.2, ex + 0.2, y_x + 0.2)
    lay.via2(ex, y_x)
    # c_z: 14 units in 5 x 3 slots, bottom plates (x) one met3 sheet over a met2 shield at vin;
    # c_vea takes the last slot with a plate of its own at vin
    ax = rx1 + 6.0
    ay = ry0
    top = ay + 2 * MIM_PITCH + MIM + 1.0
    lay.box("met3", ax - 1.0, ay - 1.0, ax + 4 * MIM_PITCH + MIM + 1.0, ay + MIM_PITCH + MIM + 1.0)
    lay.box("met3", ax - 1.0, ay - 1.0, ax + 3 * MIM_PITCH + MIM + 1.0, top)
    cz_units = [(i, j) for j in range(3) for i in range(5)][:14]
    for i, j in cz_units:
        mim(lay, ax + i * MIM_PITCH, ay + j * MIM_PITCH, MIM)
    vx, vy = ax + 4 * MIM_PITCH + 9.0, ay + 2 * MIM_PITCH + 9.0
    lay.box("met3", vx - 2.0, vy - 2.0, vx + 14.0, vy + 14.0)
    mim(lay, vx, vy, 12.0)
    for k in range(4):
        lay.via2(vx - 1.0, vy + 1.0 + 3.0 * k)
    lay.box("met4", ax, ay, ax + 4 * MIM_PITCH + MIM, ay + 2 * MIM_PITCH + MIM)
    lay.label("met4", "vea", ax + 10, ay + 10, ax + 12, ay + 12)
    lay.box("met2", ax - 3.0, y_rail - BUS / 2, ax + 4 * MIM_PITCH + MIM + 3.0,
            ay + 2 * MIM_PITCH + MIM + 3.0)
    lay.box("met2", bx, y_rail - BUS / 2, ax, y_rail + BUS / 2)
    # x: the strip over the resistors, from the spine to the plate
    lay.box("met3", lay.spine_x["x"] - 0.25, y_x - 0.3, ax + 10.0, y_x + 0.3)
    lay.box("met3", ax + 5.0, top - 0.5, ax + 10.0, y_x + 0.3)
    lay.reach("x", y_x)
    lay.finish(ports)
    return lay.cell


def mim(lay, x, y, size, height=None):
    """one cap_mim_m3_1 of size x height (square by default): capm on the met3 plate, via3 array
    to met4 (top plate)"""
    height = size if height is None else height
    lay.box("capm", x, y, x + size, y + height)
    lay.box("met4", x, y, x + size, y + height)
    pitch = 3.0
    nx = int((size - 2.0) // pitch) + 1
    ny = int((height - 2.0) // pitch) + 1
    ox = (size - (nx - 1) * pitch) / 2
    oy = (height - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = x + ox + i * pitch, y + oy + j * pitch
            lay.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def write(cell, out):
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(os.path.join(out, cell.name + ".gds"))


def main(out):
    for make in (shrivo_ea, shrivo_buf, shrivo_track):
        write(make(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
