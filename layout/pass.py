import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from core import SD, Layout, write  # noqa: E402

W = 14.0          # the kit bins by width at 10-15 um: no finger wider
L = 0.5
PITCH = SD + L
ROWS = 7
FINGERS = 144     # a full row; the centre row holds 2 x 68 and the replica's island
HALF = 68
ROW_PITCH = 16.5
GAP = 1.0         # diffusion break either side of the island
LANES = 6         # met2 straps over a row, vin and vout in turn
LANE = 1.9
COLUMN = 2.8      # met3 columns over the array, vin and vout in turn
COLUMN_PITCH = 4.0
BAR = 5.0
SPINE = 2.0


def fingers(lay, x, yd, sd, gates):
    """one diffusion, gates[k] between sd[k] and sd[k+1]; gates on vin get no met1 head"""
    x1 = x + SD + len(gates) * PITCH
    lay.box("diff", x, yd, x1, yd + W)
    lay.box("psdm", x - 0.13, yd - 0.13, x1 + 0.13, yd + W + 0.13)
    strips, heads = [], []
    for i, net in enumerate(sd):
        cx = x + SD / 2 + i * PITCH
        lay.cuts("licon", cx - 0.085, yd + 0.12, cx + 0.085, yd + W - 0.12, 0.17, 0.17)
        lay.box("li", cx - 0.125, yd + 0.04, cx + 0.125, yd + W - 0.04)
        lay.cuts("mcon", cx - 0.085, yd + 0.12, cx + 0.085, yd + W - 0.12, 0.17, 0.19)
        lay.box("met1", cx - 0.145, yd + 0.06, cx + 0.145, yd + W - 0.06)
        strips.append((net, cx))
    for k, net in enumerate(gates):
        gx = x + SD + k * PITCH
        gc = gx + L / 2
        lay.box("poly", gx, yd - 0.2, gx + L, yd + W + 0.6)
        lay.box("licon", gc - 0.085, yd + W + 0.35, gc + 0.085, yd + W + 0.52)
        lay.box("li", gc - 0.165, yd + W + 0.27, gc + 0.165, yd + W + 0.6)
        if net != "vin":
            lay.box("mcon", gc - 0.085, yd + W + 0.35, gc + 0.085, yd + W + 0.52)
            lay.box("met1", gc - 0.145, yd + W + 0.29, gc + 0.145, yd + W + 0.62)
        heads.append((net, gc))
    lay.box("npc", x, yd + W + 0.25, x1, yd + W + 0.62)
    return strips, heads, x1


def tie_head(lay, yd, gc, cx):
    """a dummy's gate head to a strip, in li over the strip's top end"""
    lay.box("li", cx - 0.125, yd + W - 0.1, cx + 0.125, yd + W + 0.6)
    lay.box("li", min(gc, cx) - 0.165, yd + W + 0.27, max(gc, cx) + 0.165, yd + W + 0.6)


def pass_row(n):
    """a dummy at each end, n fingers between vin and vout strips in turn"""
    sd = ["vin"] + ["vin" if i % 2 == 0 else "vout" for i in range(n + 1)] + ["vin"]
    return sd, ["vin"] + ["vg"] * n + ["vin"]


def tap(lay, x0, x1, y):
    """n tap strip 0.5 high at vin under a row, tied by the vin strips' li"""
    lay.box("tap", x0, y, x1, y + 0.5)
    lay.box("nsdm", x0 - 0.13, y - 0.13, x1 + 0.13, y + 0.63)
    lay.cuts("licon", x0 + 0.2, y + 0.165, x1 - 0.2, y + 0.335, 0.17, 0.3)
    lay.box("li", x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.46)


def lane_y(yd, k):
    gap = (W - 0.4 - LANES * LANE) / (LANES - 1)
    y0 = yd + 0.2 + k * (LANE + gap)
    return y0, y0 + LANE


def stack(lay, x0, y0, x1, y1):
    """met1 to met3 over one box"""
    lay.cuts("via1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.15, 0.17)
    lay.box("met2", x0, y0, x1, y1)
    lay.cuts("via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.2)


def shrivo_pass():
    lay = Layout("shrivo_pass")
    x0 = 0.0
    width = SD + (FINGERS + 2) * PITCH
    x_end = x0 + width
    left, right = x0 - 3.5, x_end + 1.5
    lanes = {"vin": [], "vout": []}
    for r in range(ROWS):
        yd = r * ROW_PITCH
        if r == ROWS // 2:
            # the replica on its island at the centre, dummies either side, between two half rows
            sd, gates = pass_row(HALF)
            a, ha, xa = fingers(lay, x0, yd, sd, gates)
            b, hb, xb = fingers(lay, xa + GAP, yd, ["vin", "vin", "rd", "rd"], ["vin", "vg", "rd"])
            c, hc, _ = fingers(lay, xb + GAP, yd, sd, gates)
            parts = [(a, ha), (c, hc)]
            strips = a + b + c
            tie_head(lay, yd, hb[0][1], b[0][1])
            yc, island = yd, (b, hb)
        else:
            strips, heads, _ = fingers(lay, x0, yd, *pass_row(FINGERS))
            parts = [(strips, heads)]
        for part_strips, part_heads in parts:
            tie_head(lay, yd, part_heads[0][1], part_strips[0][1])
            tie_head(lay, yd, part_heads[-1][1], part_strips[-1][1])
        # well tap below, tied by every vin strip's li
        tap(lay, x0, x_end, yd - 1.2)
        for net, cx in strips:
            if net == "vin":
                lay.box("li", cx - 0.125, yd - 1.16, cx + 0.125, yd + 0.1)
        # straps: a lane a net in turn, via1 on every strip of its net
        for k in range(LANES):
            net = "vin" if k % 2 == 0 else "vout"
            low, high = lane_y(yd, k)
            lay.box("met2", x0, low, x_end, high)
            lanes[net].append((low, high))
            for strip_net, cx in strips:
                if strip_net == net:
                    lay.cuts("via1", cx - 0.075, low + 0.1, cx + 0.075, high - 0.1, 0.15, 0.17)
        # gate ladder: met1 over the heads to a met3 spine at each end, broken at the island
        yb0, yb1 = yd + W + 0.29, yd + W + 0.9
        vg = [[gc for n, gc in part_heads if n == "vg"] for _, part_heads in parts]
        if len(vg) == 1:
            lay.box("met1", left, yb0, right + SPINE, yb1)
        else:
            lay.box("met1", left, yb0, max(vg[0]) + 0.145, yb1)
            lay.box("met1", min(vg[1]) - 0.145, yb0, right + SPINE, yb1)
        for sx in (left, right):
            stack(lay, sx, yb0 - 0.1, sx + SPINE, yb1 + 0.1)
    # replica drain: both strips and the second dummy's head joined in met1, which goes up to a met2 track
    # out to the left; that dummy sits between rd strips, so its gate is on rd too and it stays off
    b, hb = island
    rd_strips = [cx for n, cx in b if n == "rd"]
    gr = hb[1][1]
    ya = yc + W
    lay.box("met1", rd_strips[0] - 0.145, yc + W - 0.1, rd_strips[0] + 0.145, ya + 0.9)
    lay.box("met1", rd_strips[1] - 0.145, yc + W - 0.1, rd_strips[1] + 0.145, ya + 1.9)
    lay.box("met1", rd_strips[0] - 0.145, ya + 0.3, rd_strips[1] + 0.145, ya + 0.9)
    lay.cuts("via1", rd_strips[1] - 0.075, ya + 1.45, rd_strips[1] + 0.075, ya + 1.75, 0.15, 0.17)
    lay.box("met2", left - 2.5, ya + 1.35, rd_strips[1] + 0.145, ya + 1.85)
    lay.label("met2", "rd", left - 2.5, ya + 1.35, left - 1.5, ya + 1.85)
    # replica gate: its own met2 track to the right spine
    lay.box("met1", gr - 0.145, ya + 0.29, gr + 0.145, ya + 1.06)
    lay.cuts("via1", gr - 0.075, ya + 0.6, gr + 0.075, ya + 1.0, 0.15, 0.17)
    lay.box("met2", gr - 0.3, ya + 0.55, right + SPINE, ya + 1.05)
    # top tap, tied by the top row's vin strips over the gate heads
    y_last = (ROWS - 1) * ROW_PITCH
    y_tap = y_last + W + 1.3
    tap(lay, x0, x_end, y_tap)
    for net, cx in strips:
        if net == "vin":
            lay.box("li", cx - 0.125, y_last + W - 0.1, cx + 0.125, y_tap + 0.1)
    lay.box("nwell", x0 - 1.5, -2.7, x_end + 1.5, y_tap + 1.5)
    # vg spines
    y_low, y_high = W + 0.19, y_last + W + 1.0
    for sx in (left, right):
        lay.box("met3", sx, y_low, sx + SPINE, y_high)
    lay.label("met3", "vg", left, y_low, left + SPINE, y_high)
    # met3 columns in turn, vin up to its bar above the array, vout down to its bar below
    n = int((width + COLUMN_PITCH - COLUMN) // COLUMN_PITCH)
    cx0 = x0 + (width - (n - 1) * COLUMN_PITCH - COLUMN) / 2
    y_vin = y_tap + 2.0
    y_vout = -3.0
    for k in range(n):
        net = "vin" if k % 2 == 0 else "vout"
        start = cx0 + k * COLUMN_PITCH
        stop = start + COLUMN
        if net == "vin":
            lay.box("met3", start, lanes[net][0][0], stop, y_vin)
        else:
            lay.box("met3", start, y_vout, stop, lanes[net][-1][1])
        for low, high in lanes[net]:
            lay.cuts("via2", start + 0.1, low + 0.1, stop - 0.1, high - 0.1, 0.2, 0.2)
    start, stop = cx0, cx0 + (n - 1) * COLUMN_PITCH + COLUMN
    lay.box("met3", start, y_vin, stop, y_vin + BAR)
    lay.label("met3", "vin", start, y_vin, stop, y_vin + BAR)
    lay.box("met3", start, y_vout - BAR, stop, y_vout)
    lay.label("met3", "vout", start, y_vout - BAR, stop, y_vout)
    lay.finish([])
    return lay.cell


def main(out):
    write(shrivo_pass(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
