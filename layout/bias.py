import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from core import BUS_PITCH, R_HEAD, R_PITCH, Layout, resistor, row, spines, stacked, write


def shrivo_bias():
    lay = Layout("shrivo_bias")
    ports = ["vin", "gnd", "en", "bgood", "ib_ea", "ib_buf", "ib_lim", "ib_ss"]
    x = spines(lay, ports + ["enb", "pg", "ng", "ns", "s", "u2"], 1.0) + 2.0
    # logic, sense and kick; two bus slots below are left for the resistor's ends
    logic = [(8, 4, ["s", "gnd"], ["ng"]),
             (0.42, 0.5, ["enb", "gnd", "ng"], ["en", "enb"]),
             (0.42, 0.5, ["x3", "gnd", "bgood"], ["en", "s"]),
             (0.42, 4, ["pg", "x3"], ["s"])]
    yd = 2.3 + 9 * BUS_PITCH
    x_end, y_top, _ = row(lay, x, yd, logic, "n", "gnd")
    # beta resistor: 12 units in one row, a shorted dummy at each end
    rx0 = x_end + 5.5
    ry0 = yd - 1.5
    length = 10.0
    segments = [resistor(lay, rx0 + i * R_PITCH, ry0, length) for i in range(14)]
    ry1 = ry0 + 2 * R_HEAD + length
    rx1 = rx0 + 13 * R_PITCH + 0.69
    lay.box("rpm", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    lay.box("psdm", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
    lay.box("npc", rx0 - 0.1, ry0 - 0.1, rx1 + 0.1, ry1 + 0.1)
    for i in range(11):
        end = 1 if i % 2 == 0 else 0
        (xa, ya), (xb, _) = segments[i + 1][end], segments[i + 2][end]
        lay.box("li", xa - 0.175, ya - 0.3, xb + 0.175, ya + 0.3)
    for k in (0, 13):
        (xa, ya), (_, yb) = segments[k]
        lay.box("li", xa - 0.175, ya, xa + 0.175, yb)
    y_ns = yd - 2.3 - 7 * BUS_PITCH
    y_gnd = yd - 2.3 - 8 * BUS_PITCH
    for k, y in ((0, y_gnd), (1, y_ns), (12, y_gnd), (13, y_gnd)):
        bx, by = segments[k][0]
        lay.box("mcon", bx - 0.085, by - 0.085, bx + 0.085, by + 0.085)
        lay.box("met1", bx - 0.145, y - 0.2, bx + 0.145, by + 0.2)
        lay.via1(bx, y)
    lay.bus("ns", y_ns, segments[1][0][0] - 0.25, segments[1][0][0] + 0.25)
    lay.bus("gnd", y_gnd, segments[0][0][0] - 0.25, segments[13][0][0] + 0.25)
    # beta pair MN1:MN2 = 1:4 in W=8 fingers, common centroid B B A B B between the output sinks
    pair = [(8, 4, ["ib_ea", "gnd", "ib_buf"], ["ng", "ng"]),
            (8, 4, ["ns", "pg", "ns"], ["ng", "ng"]),
            (8, 4, ["gnd", "ng"], ["ng"]),
            (8, 4, ["ns", "pg", "ns"], ["ng", "ng"]),
            (8, 4, ["ib_lim", "gnd", "ib_ss"], ["ng", "ng"])]
    y = stacked(lay, x, y_top + 3.0, [(pair, "n", "gnd")])
    # pmos mirror, pull-up chain folded over two rows, switches
    mirror = [(0.42, 20, ["vin", "u1", "u2"], ["gnd", "gnd"]),
              (6, 4, ["pg", "vin", "ng"], ["pg", "pg"])]
    switches = [(0.42, 20, ["u2", "u3", "s"], ["gnd", "gnd"]),
                (1, 0.5, ["enb", "vin"], ["en"]),
                (0.42, 0.5, ["pg", "vin"], ["en"]),
                (1, 0.5, ["bgood", "vin"], ["s"])]
    stacked(lay, x, y + 3.0, [(mirror, "p", "vin"), (switches, "p", "vin")])
    lay.finish(ports, names=["pg", "ng", "s"])
    return lay.cell


def main(out):
    write(shrivo_bias(), out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
