#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
WORK = os.path.join(ROOT, "build", "start_offset")
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"

CONTROL = """.control
set num_threads=1
optran 1 1 1 100n 300u 0
save v(VOUT) v(xdut.ss) v(xdut.fb) v(xdut.start) @m.xdut.xss.{sink}.{nfet}[id] @m.xdut.xss.{ramp}.{pfet}[id]
tran 0.1u {stop}u 0 0.1u
let ss_mv = 1000*v(xdut.ss)
let ss_fb_mv = 1000*(v(xdut.ss) - v(xdut.fb))
let sink_ua = 1e6*@m.xdut.xss.{sink}.{nfet}[id]
let ramp_ua = 1e6*@m.xdut.xss.{ramp}.{pfet}[id]
meas tran vout_end find v(VOUT) at={stop}u
meas tran ss_end_mv find ss_mv at={stop}u
meas tran ss_fb_end_mv find ss_fb_mv at={stop}u
meas tran sink_end_ua find sink_ua at={stop}u
meas tran ramp_end_ua find ramp_ua at={stop}u
meas tran start_end find v(xdut.start) at={stop}u
meas tran ss_fb_at_50mv find ss_fb_mv when v(xdut.ss)=0.05 rise=1
meas tran sink_at_50mv find sink_ua when v(xdut.ss)=0.05 rise=1
meas tran started_us when v(VOUT)=1.764 rise=1
.endc
"""


def deck(run, folder, vos_mv, diode_fingers, stop_us):
    """the limit bench's deck as a start from en into 60 ohm, with vos_mv in series with the
    amplifier's fb input (positive: the amplifier holds fb below ss)"""
    os.makedirs(folder, exist_ok=True)
    cells = open(os.path.join(run, "cells.spice")).read()
    schematic = "XMNS ss d gnd gnd" in cells
    if diode_fingers:
        if not schematic:
            sys.exit("start_offset.py: the diode's fingers can be set on the schematic only")
        cells, n = re.subn(r"^(XMND d d gnd gnd \S+ w=2 l=2) m=2 mult=2", rf"\1 m={diode_fingers} mult={diode_fingers}",
                           cells, flags=re.M)
        if n != 1:
            sys.exit("start_offset.py: XMND is not two fingers in this netlist")
    open(os.path.join(folder, "cells.spice"), "w").write(cells)
    text = open(os.path.join(run, "run.sp")).read()
    edits = [
        ("xea    VIN GND bgood ib_ea VREF ss fb vea shrivo_ea",
         f"xea    VIN GND bgood ib_ea VREF ss fb_ea vea shrivo_ea\nvos_ea fb_ea fb dc {vos_mv / 1000:.6g}"),
        # en rises at 5 us, as in the startup bench
        ("ven   EN  0 dc {vdd}", "ven   EN  0 pwl(0 0 5u 0 5.1u {vdd})"),
        ("vrc   rc 0 pwl(0 60 3m 1 4m 1)", "vrc   rc 0 dc 60"),
    ]
    for old, new in edits:
        if old not in text:
            sys.exit(f"start_offset.py: the deck has no line '{old}'")
        text = text.replace(old, new, 1)
    names = {"sink": "xmns", "ramp": "xmpo"} if schematic else {"sink": "x10", "ramp": "x90"}
    # the lines after .endc carry the corner's parameters and stay
    end = text.index(".endc") + len(".endc\n")
    text = text[:text.index(".control")] + CONTROL.format(nfet=NFET, pfet=PFET, stop=stop_us, **names) + text[end:]
    open(os.path.join(folder, "run.sp"), "w").write(text)
    init = os.path.join(run, "..", "..", "..", "spice", ".spiceinit")
    open(os.path.join(folder, ".spiceinit"), "w").write(
        "".join(l for l in open(init) if not l.startswith("setcs sourcepath")))
    return folder


def simulate(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    figures = {}
    for l in open(os.path.join(folder, "run.log")):
        m = re.match(r"^(\w+)\s+=\s+(\S+)", l)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figures


def main():
    args = sys.argv[1:]
    fingers = 0
    if args[:1] == ["--diode-fingers"]:
        fingers, args = int(args[1]), args[2:]
    if len(args) < 2:
        sys.exit("usage: start_offset.py [--diode-fingers N] LIMIT_RUN VOS_MV...")
    run, offsets = os.path.abspath(args[0]), [float(v) for v in args[1:]]
    label = f"{os.path.basename(os.path.dirname(os.path.dirname(os.path.dirname(run))))}_{fingers or 'as_drawn'}"
    folders = [deck(run, os.path.join(WORK, f"{label}_{v:+g}mV"), v, fingers, 300) for v in offsets]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(simulate, folders))
    cols = ["vout_end", "ss_end_mv", "ss_fb_end_mv", "sink_end_ua", "ramp_end_ua", "start_end",
            "ss_fb_at_50mv", "sink_at_50mv", "started_us"]
    print("vos_mv " + " ".join(cols))
    for v, res in zip(offsets, results):
        res["started_us"] = res["started_us"] * 1e6 if "started_us" in res else float("nan")
        print(f"{v:+g} " + " ".join(f"{res.get(c, float('nan')):.4g}" for c in cols))
    return 0


if __name__ == "__main__":
    sys.exit(main())
