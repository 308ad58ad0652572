#!/usr/bin/env python3
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model.command import Command  # noqa: E402
from model.raw import read_raw  # noqa: E402

BENCH = Command("trim")
fail, env = BENCH.fail, BENCH.env
VINS = [3.0, 3.3, 3.6]
SEED_CODE = 8
# the load source's steps: 10 mA first, since a fresh operating point at 0.1 mA can fail every
# DC method and land on the start latch's balance
LOADS = [10e-3, 40e-3, 1e-3, 0.1e-3]
PROBES = ["v(VOUT)", "v(xdut.bgood)", "v(VIN)", "v(xdut.vea)", "v(xdut.vg)", "v(xdut.xss.charged)", "v(code)"]


def deck(header, netlist, control, seeds=()):
    # the trim pins follow one swept source and the load a second one, so that the codes and the
    # loads are .dc sweeps; seeds are the nodesets, each a parameter that alterparam can move
    bits = [f"btr{i} TRIM{i} 0 v = v(VIN) * (floor(v(code) / {2 ** i} + 0.01) - "
            f"2 * floor(v(code) / {2 ** (i + 1)} + 0.01))" for i in range(4)]
    table = ", ".join(f"{i}, {load:g}" for i, load in enumerate(LOADS))
    if seeds:
        nodesets = [f".param seed{i} = {value:.6g}\n.nodeset v({node}) = {{seed{i}}}"
                    for i, (node, value) in enumerate(seeds)]
    else:
        nodesets = [".nodeset v(xdut.xbias.pg)=3.3 v(xdut.xbias.ng)=0",
                    "* the start latch in its set state: .op can otherwise land on its metastable balance",
                    ".nodeset v(xdut.xss.charged)=3.3 v(xdut.xss.chargedb)=0",
                    ".nodeset v(xdut.start)=0 v(xdut.xss.keep)=3.3"]
    return "\n".join([
        "Shrivo trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/shrivo_ldo.spice",
        "xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 shrivo_ldo",
        "vvin VIN 0 dc 3.3",
        "ven EN VIN dc 0",
        "vref VREF 0 dc 1.2",
        f"vcode code 0 dc {SEED_CODE}",
        *bits,
        f"vload load 0 dc {LOADS.index(10e-3)}",
        f"bload VOUT 0 i = pwl(v(load), {table})",
        "cout VOUT 0 1u",
        *nodesets,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        # a failed operating point falls back on a transient one, by default 10 us long, which
        # ends mid-start: 300 us reaches the state that a start from the rails settles in
        "optran 1 1 1 100n 300u 0",
        *control, ".endc", ".end", ""])


def seed(header, netlist, folder):
    """node voltages at 27 C, 3.3 V, 10 mA and the middle code, solved from the rails"""
    control = ["option temp=27", "op", "if v(xdut.xss.charged) < v(VIN) - 0.5",
               "optran 0 0 0 100n 300u 0", "op", "end", "write seed.raw"]
    simulate(header, netlist, folder, "trim_seed", control)
    plot = read_raw(os.path.join(folder, "seed.raw"))[-1]
    row = [float(plot[f"v({name})"][0]) for name in ("vout", "xdut.bgood", "vin", "xdut.vea", "xdut.vg",
                                                       "xdut.xss.charged", "code")]
    if not alive(row):
        fail(f"dead seed operating point: vout {row[0]:.3f} V, bgood {row[1]:.3f} V, latch {row[5]:.3f} V")
    # leave the trim tree's inner nodes free: they swing rail to rail between codes
    driven = {"vin", "en", "vref", "code", "load"} | {f"trim{i}" for i in range(4)}
    nodes = [(re.fullmatch(r"v\(([a-z0-9_.]+)\)", name), name) for name in plot.names]
    return [(node[1], float(plot[name][0])) for node, name in nodes
            if node and node[1] not in driven and not node[1].startswith("xdut.xfb.")]


def capture(seeds):
    """every nodeset onto the present operating point; the reset applies them"""
    lines = []
    for i, (node, _) in enumerate(seeds):
        lines += [f"let seed = v({node})", f"alterparam seed{i} = $&seed"]
    return lines + ["reset"]


def sweep(tag, temp, analysis, **fixed):
    # the figures resolve microvolts: from nodesets near the answer Newton's default stop, at
    # 1e-3 of a node's voltage, leaves VOUT tens of microvolts off (a reset restores the default)
    lines = [f"option temp={temp}", "option reltol=1e-6"]
    lines += [f"alter @{name}[dc] = {value}" for name, value in fixed.items()]
    return lines + [analysis, f"wrdata {tag}.txt {' '.join(PROBES)}"]


def point(tag, temp, code, vin, load):
    # the start latch's metastable balance is a DC solution too: where .op lands there, take the
    # operating point from a 300 us start from the rails instead
    lines = [f"option temp={temp}", "option reltol=1e-6", f"alter @vvin[dc] = {vin}",
             f"alter @vload[dc] = {load}", f"alter @vcode[dc] = {code}", "op",
             "if v(xdut.xss.charged) < v(VIN) - 0.5", "optran 0 0 0 100n 300u 0", "op",
             "optran 1 1 1 100n 300u 0", "end"]
    return lines + [f"wrdata {tag}.txt {' '.join(PROBES)}"]


def simulate(header, netlist, folder, name, control, seeds=()):
    BENCH.simulate(folder, name, deck(header, netlist, control, seeds))


def settle(temp, seeds, **fixed):
    """the operating point at a group's first point, whose node voltages become the nodesets"""
    return [f"option temp={temp}", "option reltol=1e-3"] + \
        [f"alter @{name}[dc] = {value}" for name, value in fixed.items()] + \
        ["op"] + capture(seeds)


def approach(start, end):
    """the supplies that a settle passes through from start to end: down in 0.1 V steps, up at once"""
    if end >= start - 1e-9:
        return [end]
    count = round((start - end) / 0.1)
    return [round(start - 0.1 * (i + 1), 6) for i in range(count - 1)] + [end]


def table(folder, tag, count):
    path = os.path.join(folder, f"{tag}.txt")
    if not os.path.exists(path):
        fail(f"{path} was not written")
    rows = []
    for line in open(path).read().splitlines()[1:]:
        f = line.split()
        if len(f) != 1 + len(PROBES):
            fail(f"{path}: unparsed line {line!r}")
        rows.append(tuple(float(x) for x in f[1:]))
    if len(rows) != count:
        fail(f"{path}: {len(rows)} points, {count} expected")
    return rows


def alive(row):
    vout, bgood, vin, vea, vg, charged, code = row
    return bgood > vin - 0.3 and vout > 1.0 and charged > vin - 0.5


def measure(header, netlist, folder, name, seeds, plans):
    """plans: (tag, temp, analysis, fixed sources, points as (code, vin, load)) in sweep order.
    A sweep point that lands dead or on the latch's balance is taken again as its own .op."""
    control = sum((sweep(tag, temp, analysis, **fixed) for tag, temp, analysis, fixed, _ in plans), [])
    simulate(header, netlist, folder, name, control, seeds)
    results = {tag: table(folder, tag, len(points)) for tag, _, _, _, points in plans}
    again = [(tag, i, temp, p) for tag, temp, _, _, points in plans
             for i, p in enumerate(points) if not alive(results[tag][i])]
    if again:
        control = sum((point(f"{tag}_{i}", temp, *p) for tag, i, temp, p in again), [])
        simulate(header, netlist, folder, f"{name}_points", control, seeds)
        for tag, i, temp, p in again:
            results[tag][i] = table(folder, f"{tag}_{i}", 1)[0]
    for tag, _, _, _, points in plans:
        for p, row in zip(points, results[tag]):
            if not alive(row):
                fail(f"dead operating point in {tag} at code {p[0]}, {p[1]} V, load step {p[2]}: "
                     f"vout {row[0]:.3f} V, bgood {row[1]:.3f} V, latch {row[5]:.3f} V")
    return results


def mismatch(header):
    return any(line.split() == [".param", "MC_MM_SWITCH=1"] for line in open(header))


def choose(window):
    """ngspice's own pick of the code nearest 1.8 V, so that the hold runs in the same deck"""
    return ["let error = abs(v(VOUT) - 1.8)", f"compose codes values {' '.join(map(str, window))}",
            "let best = vecmax((error le vecmin(error)) * codes)", "set best = $&best"]


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = env("SIGNOFF_DIR")
    temp = float(env("SIGNOFF_TEMP"))
    vdd = float(env("SIGNOFF_VDD"))
    ten_ma = LOADS.index(10e-3)
    sample = mismatch(header)
    typical = (temp, vdd) == (27, 3.3)
    hold_sweep = f"dc vload 0 {len(LOADS) - 1} 1"

    # pick at 27 C, 3.3 V, 10 mA, then hold at the run's temperature, in one deck
    # codes 7-9 cover the offset (~0.5 code a sigma); widen only where 1.8 V lies beyond them
    # ngspice's HSPICE compatibility, which the sign-off sets, starts each .dc point from the rails:
    # every group after the pick starts from nodesets moved onto its first point (a reset keeps
    # the sample's mismatch)
    seeds = seed(header, netlist, folder)
    window = list(range(16)) if typical and not sample else list(range(7, 10))
    span_here = not sample and not typical
    while True:
        control = sweep("pick", 27, f"dc vcode {window[0]} {window[-1]} 1", vvin=3.3, vload=ten_ma)
        control += choose(window)
        at = 3.3
        if span_here:
            control += settle(temp, seeds, vvin=vdd, vload=ten_ma, vcode=SEED_CODE)
            control += sweep("span", temp, "dc vcode 0 15 1", vvin=vdd, vload=ten_ma, vcode=SEED_CODE)
            at = vdd
        # the supplies below the pick's first, each reached in 0.1 V steps: from nodesets 0.3 V
        # above it, the 3.0 V operating point fails every DC method and takes the 300 us transient
        previous = at
        for vin in sorted(VINS, key=lambda v: (v > at, abs(v - at))):
            for step in approach(previous, vin):
                control += settle(temp, seeds, vvin=step, vload=ten_ma, vcode="$best")
            control += sweep(f"hold_{vin}", temp, hold_sweep, vvin=vin, vcode="$best")
            previous = vin
        simulate(header, netlist, folder, "trim", control, seeds)
        rows = table(folder, "pick", len(window))
        if not all(alive(r) for r in rows):
            rows = measure(header, netlist, folder, "trim_pick", seeds,
                           [("pick", 27, f"dc vcode {window[0]} {window[-1]} 1",
                             {"vvin": 3.3, "vload": ten_ma}, [(c, 3.3, ten_ma) for c in window])])["pick"]
        pick = {c: r[0] for c, r in zip(window, rows)}
        if any(pick[b] <= pick[a] for a, b in zip(window, window[1:])):
            fail(f"VOUT does not rise with the code: {pick}")
        if pick[window[0]] > 1.8 and window[0] > 0:
            window = list(range(max(0, window[0] - 5), window[-1] + 1))
        elif pick[window[-1]] < 1.8 and window[-1] < 15:
            window = list(range(window[0], min(16, window[-1] + 6)))
        else:
            break
    code = min(pick, key=lambda c: abs(pick[c] - 1.8))

    held_points = [(code, vin, i) for vin in VINS for i in range(len(LOADS))]
    held = []
    for k, vin in enumerate(VINS):
        rows = table(folder, f"hold_{vin}", len(LOADS))
        if not all(alive(h) and round(h[6]) == code for h in rows):
            rows = measure(header, netlist, folder, f"trim_hold_{vin}", seeds,
                           [(f"hold_{vin}", temp, hold_sweep, {"vvin": vin, "vcode": code},
                             held_points[k * len(LOADS):(k + 1) * len(LOADS)])])[f"hold_{vin}"]
        held += rows
    error = max(abs(h[0] - 1.8) / 1.8 * 100 for h in held)
    worst = held[held_points.index((code, 3.0, LOADS.index(40e-3)))]

    print(f"code = {code}")
    print(f"vout_pick_v = {pick[code]:.6f}")
    print(f"error_pct = {error:.4f}")
    print(f"vea_40m_3v0 = {worst[3]:.4f}")
    print(f"vg_40m_3v0 = {worst[4]:.4f}")
    if sample:
        return 0

    # span and steps at the run's temperature and supply
    if typical:
        span = [pick[c] for c in range(16)]
    else:
        span_points = [(c, vdd, ten_ma) for c in range(16)]
        rows = table(folder, "span", 16)
        if not all(alive(r) for r in rows):
            rows = measure(header, netlist, folder, "trim_span", seeds,
                           [("span", temp, "dc vcode 0 15 1", {"vvin": vdd, "vload": ten_ma},
                             span_points)])["span"]
        span = [r[0] for r in rows]
    print(f"span_pct = {(span[15] - span[0]) / 1.8 * 100:.4f}")
    print(f"step_pct = {max(abs(span[c + 1] - span[c]) for c in range(15)) / 1.8 * 100:.4f}")
    print(f"step_min_pct = {min(abs(span[c + 1] - span[c]) for c in range(15)) / 1.8 * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
