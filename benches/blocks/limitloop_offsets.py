#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
WORK = os.path.join(ROOT, "build", "limitloop_offsets")
MM_VTH = {"p": 12.0, "n": 8.2}  # sw_mm_vth0 of the g5v0d10v5 devices, mV um
MODEL = {"p": "sky130_fd_pr__pfet_g5v0d10v5", "n": "sky130_fd_pr__nfet_g5v0d10v5"}

# device groups that move the limit-mode state: (group, cell, instance in the merged extraction,
# schematic name, type, w, l, mult). The instance names are those of build/extracted_merged at
# this layout; check() stops if one no longer has the listed size
GROUPS = [
    ("clamp pair", "xss", "x67", "XMCB", "p", 8, 2, 1),
    ("clamp pair", "xss", "x16", "XMCA", "p", 8, 2, 1),
    ("clamp dead zone", "xss", "x71", "XMNZ", "n", 2.4, 2, 1),
    ("clamp dead zone", "xss", "x30", "XMNB", "n", 4, 2, 1),
    ("clamp tail", "xss", "x96", "XMCT", "p", 4, 2, 1),
    ("clamp tail", "xss", "x58", "XMB1", "p", 4, 2, 1),
    ("clamp tail", "xss", "x0", "XMB", "p", 4, 2, 1),
    ("clamp mirror", "xss", "x28", "XMND", "n", 2, 2, 2),
    ("clamp mirror", "xss", "x10", "XMNS", "n", 2, 2, 20),
    ("ramp mirror", "xss", "x12", "XMPR", "p", 6, 4, 2),
    ("ramp mirror", "xss", "x90", "XMPO", "p", 6, 4, 1),
    ("amplifier pair", "xea", "x4", "XMF1-4", "p", 20, 1, 4),
    ("amplifier pair", "xea", "x9", "XMS1-4", "p", 20, 1, 4),
    ("folding sinks", "xea", "x7", "XMN1a-c", "n", 10, 2, 6),
    ("folding sinks", "xea", "x1", "XMN2a-c", "n", 10, 2, 6),
    ("folding sinks", "xea", "x16", "XMNB", "n", 5, 2, 1),
    ("top mirror", "xea", "x11", "XMP1", "p", 11, 2, 2),
    ("top mirror", "xea", "x10", "XMP2", "p", 11, 2, 2),
    ("amplifier tail", "xea", "x5", "XMT", "p", 4, 2, 16),
    ("amplifier tail", "xea", "x20", "XMB0", "p", 4, 2, 1),
    ("A2 pair", "xilim", "x34", "XMPA", "p", 16, 2, 2),
    ("A2 pair", "xilim", "x37", "XMPV", "p", 16, 2, 2),
    ("A2 dead zone", "xilim", "x23", "XMNZ", "n", 2, 4, 1),
    ("A2 dead zone", "xilim", "x39", "XMNB", "n", 2, 4, 2),
    ("A2 tail", "xilim", "x15", "XMPT2", "p", 4, 4, 2),
    ("A2 tail", "xilim", "x29", "XMPB2", "p", 4, 4, 1),
    ("A2 tail", "xilim", "x73", "XMPB", "p", 4, 4, 1),
    ("output mirrors", "xilim", "x28", "XMN4", "n", 2, 2, 1),
    ("output mirrors", "xilim", "x63", "XMN5", "n", 2, 2, 1),
    ("output mirrors", "xilim", "x74", "XMP6", "p", 2, 1, 1),
    ("output mirrors", "xilim", "x3", "XMP7", "p", 2, 1, 10),
    ("replica", "xpass", "x2", "XMR", "p", 14, 0.5, 1),
    ("replica", "xpass", "x0", "XMP", "p", 14, 0.5, 1000),
]
CELL = {"xbias": "shrivo_bias", "xss": "shrivo_ss", "xea": "shrivo_ea", "xbuf": "shrivo_buf", "xpass": "shrivo_pass",
        "xtrack": "shrivo_track", "xilim": "shrivo_ilim", "xfb": "shrivo_fb"}

# operating-point figures: a name, an expression in the deck's vectors
CURRENT = "@m.xdut.{}.{}.m{}[id]"
PROBES = [
    ("ss_fb_mv", "1000*(v(xdut.ss) - v(xdut.fb))"),
    ("fb_mv", "1000*v(xdut.fb)"),
    ("vea_v", "v(xdut.vea)"),
    ("ilim_ua", "1e6*v.xdut.vprb_lim#branch"),
    ("clamp_fb_ua", "1e6*" + CURRENT.format("xss", "x67", MODEL["p"])),
    ("clamp_ss_ua", "1e6*" + CURRENT.format("xss", "x16", MODEL["p"])),
    ("clamp_dead_zone_ua", "1e6*" + CURRENT.format("xss", "x71", MODEL["n"])),
    ("clamp_sink_ua", "1e6*" + CURRENT.format("xss", "x10", MODEL["n"])),
    ("ea_fb_ua", "1e6*" + CURRENT.format("xea", "x4", MODEL["p"])),
    ("ea_ss_ua", "1e6*" + CURRENT.format("xea", "x9", MODEL["p"])),
    ("ea_sink_fb_ua", "1e6*" + CURRENT.format("xea", "x7", MODEL["n"])),
    ("ea_sink_out_ua", "1e6*" + CURRENT.format("xea", "x1", MODEL["n"])),
    ("ea_fold_fb_ua", "1e6*" + CURRENT.format("xea", "x15", MODEL["n"])),
    ("ea_fold_out_ua", "1e6*" + CURRENT.format("xea", "x6", MODEL["n"])),
    ("ea_mirror_out_ua", "1e6*" + CURRENT.format("xea", "x14", MODEL["p"])),
    ("a2_vt_ua", "1e6*" + CURRENT.format("xilim", "x37", MODEL["p"])),
    ("a2_dead_zone_ua", "1e6*" + CURRENT.format("xilim", "x23", MODEL["n"])),
]


def leaf_devices(cells):
    """every mosfet placed directly in a leaf, as a group of its cell (the divider's switch
    subcircuits are not reached)"""
    devices, cell = [], None
    for l in cells.splitlines():
        t = l.split()
        if l.startswith(".subckt "):
            cell = t[1]
        inst = {v: k for k, v in CELL.items()}.get(cell)
        if inst and t and t[0].startswith("X") and len(t) > 5 and t[5] in MODEL.values():
            p = dict(a.split("=") for a in t[6:] if "=" in a)
            devices.append((f"cell {cell}", inst, t[0].lower(), t[0], "p" if "pfet" in t[5] else "n",
                            float(p["w"]), float(p["l"]), int(p.get("mult", 1))))
    return devices


def sigma(g):
    return MM_VTH[g[4]] / math.sqrt(g[5] * g[6] * g[7])


def key(g):
    return f"{g[1]}.{g[2]}"


def check(cells):
    text = open(cells).read()
    for g in GROUPS:
        body = re.search(rf"^\.subckt {CELL[g[1]]} .*?^\.ends", text, re.M | re.S).group(0)
        line = re.search(rf"^{g[2]} .*$", body, re.M | re.I)
        want = [f"w={g[5]:g}", f"l={g[6]:g}", MODEL[g[4]]] + ([f"mult={g[7]}"] if g[7] > 1 else [])
        if not line or not all(w in line.group(0).split() for w in want):
            sys.exit(f"limitloop_offsets.py: {CELL[g[1]]} {g[2]} is not {g[3]} ({' '.join(want)})")


def write(path, text):
    """write only a changed file, so that an unchanged run is not simulated again"""
    if not os.path.exists(path) or open(path).read() != text:
        open(path, "w").write(text)


def deck(run, folder, offsets=()):
    """a copy of a limitloop run's deck with the probes, and sources of offset (mV) in series with
    devices' gates, positive raising the gate"""
    os.makedirs(folder, exist_ok=True)
    cells = open(os.path.join(run, "cells.spice")).read()
    lines, cell = cells.splitlines(), None
    for i, l in enumerate(lines):
        if l.startswith(".subckt "):
            cell = l.split()[1]
        t = l.split()
        for g, mv in offsets:
            if cell == CELL[g[1]] and t and t[0].lower() == g[2]:
                t[2], gate = f"{t[2]}__offset_{g[2]}", t[2]
                lines[i] = " ".join(t) + f"\nvoffset_{g[2]} {gate}__offset_{g[2]} {gate} dc {mv / 1000:.6g}"
    cells = "\n".join(lines) + "\n"
    write(os.path.join(folder, "cells.spice"), cells)
    text = open(os.path.join(run, "run.sp")).read()
    probe = [f"let {n} = {e}\necho \"{n} = ${n}\"".replace(f"${n}", f"$&{n}") for n, e in PROBES]
    probe += [f"let vth_{key(g).replace('.', '_')} = 1000*@m.xdut.{key(g)}.m{MODEL[g[4]]}[delvto]\n"
              f"echo \"vth_{key(g).replace('.', '_')} = $&vth_{key(g).replace('.', '_')}\"" for g in leaf_devices(cells)]
    anchor = 'echo "op_ok = $&op_ok"\n'
    if anchor not in text:
        sys.exit("limitloop_offsets.py: the deck has no op_ok line to probe after")
    write(os.path.join(folder, "run.sp"), text.replace(anchor, anchor + "\n".join(probe) + "\n", 1))
    # the sign-off runs ngspice in its hspice compatibility mode; without it the margins differ
    init = os.path.join(run, "..", "..", "..", "spice", ".spiceinit")
    write(os.path.join(folder, ".spiceinit"), "".join(l for l in open(init) if not l.startswith("setcs sourcepath")))
    return folder


def simulate(folder):
    log = os.path.join(folder, "run.log")
    newest = max(os.path.getmtime(os.path.join(folder, f)) for f in ("run.sp", "cells.spice", ".spiceinit"))
    if not os.path.exists(log) or os.path.getmtime(log) < newest or "pm_deg" not in open(log).read():
        ngspice(folder)
    figures = {}
    for l in open(log):
        m = re.match(r"^(\w+)\s+=\s+(\S+)", l)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figures


def ngspice(folder):
    # ngspice's notes go to stderr and would split the figures' lines
    with open(os.path.join(folder, "run.log"), "w") as log, open(os.path.join(folder, "run.err"), "w") as err:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err)


FIGURES = ["pm_deg", "gain_dc_db", "ugf_hz", "ss_fb_mv", "ea_fold_fb_ua", "ilim_ua"]


def main():
    usage = ("usage: limitloop_offsets.py samples RUN...  |  offsets NOMINAL_RUN SAMPLE_RUN...  |"
             "  undo|cells NOMINAL_RUN SAMPLE_RUN...")
    if len(sys.argv) < 3 or sys.argv[1] not in ("samples", "offsets", "undo", "cells"):
        sys.exit(usage)
    mode, runs = sys.argv[1], [os.path.abspath(r) for r in sys.argv[2:]]
    for r in runs:
        check(os.path.join(r, "cells.spice"))
    nominal = runs[0]
    with ThreadPoolExecutor(2) as pool:
        base = dict(zip([os.path.basename(r) for r in runs],
                        pool.map(lambda r: simulate(deck(r, os.path.join(WORK, os.path.basename(r)))), runs)))
    cols = FIGURES + [n for n, _ in PROBES[1:]]
    print("run " + " ".join(cols))
    for name, res in base.items():
        print(name + " " + " ".join(f"{res.get(c, float('nan')):.4g}" for c in cols))
    if mode == "samples":
        return 0
    nom = base[os.path.basename(nominal)]
    names = list(dict.fromkeys(g[0] for g in GROUPS))
    if mode in ("undo", "cells"):
        # each sample again with one group's draws (or every mosfet's of one leaf, or of all leaves)
        # cancelled by gate sources of the draw
        devices = GROUPS if mode == "undo" else leaf_devices(open(os.path.join(nominal, "cells.spice")).read())
        names = list(dict.fromkeys(g[0] for g in devices)) + (["all leaves"] if mode == "cells" else [])
        jobs = []
        for r in runs[1:]:
            res = base[os.path.basename(r)]
            for n in names:
                offsets = [(g, res[f"vth_{key(g).replace('.', '_')}"] - nom[f"vth_{key(g).replace('.', '_')}"])
                           for g in devices if g[0] == n or n == "all leaves"]
                folder = os.path.join(WORK, f"{os.path.basename(r)}_without_{n.replace(' ', '_')}")
                jobs.append((os.path.basename(r), n, deck(r, folder, offsets)))
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda j: simulate(j[2]), jobs))
        print("\nrun figure read " + " ".join(f"'{n}'" for n in names) + "  (each: the figure without that group's draws)")
        for r in runs[1:]:
            for c in FIGURES:
                print(f"{os.path.basename(r)} {c} {base[os.path.basename(r)][c]:.4g} "
                      + " ".join(f"{res.get(c, float('nan')):.4g}" for j, res in zip(jobs, results)
                                 if j[0] == os.path.basename(r)))
        return 0
    jobs = []
    for g in GROUPS:
        for sign in (1, -1):
            name = f"{os.path.basename(nominal)}_{key(g)}_{'plus' if sign > 0 else 'minus'}"
            jobs.append((name, (g, sign), deck(nominal, os.path.join(WORK, name), [(g, sign * sigma(g))])))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda j: simulate(j[2]), jobs))
    nom = base[os.path.basename(nominal)]
    slope = {}
    print("\ngroup device schematic w l mult sigma_mv " + " ".join(f"d_{c}_per_mv" for c in FIGURES))
    for g in GROUPS:
        up = results[[j[1] for j in jobs].index((g, 1))]
        down = results[[j[1] for j in jobs].index((g, -1))]
        slope[key(g)] = {c: (up[c] - down[c]) / (2 * sigma(g)) for c in FIGURES}
        print(f"'{g[0]}' {key(g)} {g[3]} {g[5]:g} {g[6]:g} {g[7]} {sigma(g):.3f} "
              + " ".join(f"{slope[key(g)][c]:.4g}" for c in FIGURES)
              + "  (+sigma " + " ".join(f"{up[c] - nom[c]:+.3g}" for c in FIGURES)
              + "; -sigma " + " ".join(f"{down[c] - nom[c]:+.3g}" for c in FIGURES) + ")")
    print("\ngroup sigma_of " + " ".join(FIGURES) + "  (root sum over the group's devices, one sigma each)")
    total = {c: 0.0 for c in FIGURES}
    for name in dict.fromkeys(g[0] for g in GROUPS):
        s = {c: math.sqrt(sum((slope[key(g)][c] * sigma(g)) ** 2 for g in GROUPS if g[0] == name)) for c in FIGURES}
        for c in FIGURES:
            total[c] += s[c] ** 2
        print(f"'{name}' " + " ".join(f"{s[c]:.4g}" for c in FIGURES))
    print("'root sum' " + " ".join(f"{math.sqrt(total[c]):.4g}" for c in FIGURES))
    # the kit's draw of each device is its delvto less the nominal run's; a positive delvto is a gate
    # lowered by as much, for either type
    print("\nrun figure read linear " + " ".join(f"'{n}'" for n in names))
    for name, res in base.items():
        if name == os.path.basename(nominal):
            continue
        terms = {key(g): -(res[f"vth_{key(g).replace('.', '_')}"] - nom[f"vth_{key(g).replace('.', '_')}"])
                 for g in GROUPS}
        for c in FIGURES:
            part = {n: sum(slope[key(g)][c] * terms[key(g)] for g in GROUPS if g[0] == n) for n in names}
            print(f"{name} {c} {res[c]:.4g} {nom[c] + sum(part.values()):.4g} "
                  + " ".join(f"{part[n]:+.3g}" for n in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
