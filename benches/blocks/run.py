#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
# process, temp, vdd, res/cap; the first five are signoff/shrivo.limits.toml's corners
CORNERS = {
    "tt": ("tt", 27, 3.3, "nom"),
    "ss_cold": ("ss", -40, 3.0, "high"),
    "ss_hot": ("ss", 125, 3.0, "high"),
    "ff_cold": ("ff", -40, 3.6, "low"),
    "ff_hot": ("ff", 125, 3.6, "low"),
    # crossings that the ranges allow, outside the sign-off's five corners
    "ss_rclow_cold": ("ss", -40, 3.0, "low"),
    "ss_rclow_hot": ("ss", 125, 3.0, "low"),
    "ff_3v0_hot": ("ff", 125, 3.0, "low"),
    "ff_3v0_cold": ("ff", -40, 3.0, "low"),
    "tt_rchigh": ("tt", 27, 3.3, "high"),
    "tt_rclow": ("tt", 27, 3.3, "low"),
}


def header(corner):
    """the model files that signoff's run header loads for the corner, in the same order"""
    proc, temp, vdd, rc = CORNERS[corner]
    if not os.environ.get("PDK_ROOT"):
        sys.exit("run.py: PDK_ROOT is not set; point it at the folder that holds sky130A")
    kit = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    if not os.path.isdir(kit):
        sys.exit(f"run.py: kit not found at {kit}")
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[rc]
    c = os.path.join(kit, "continuous")
    lines = [f"* block bench at {corner}: {proc}, {vdd} V, {temp} C"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                        "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {c}/parameters_fet_{proc}.spice", f".include {c}/parameters_res_{rc}.spice",
              f".include {c}/parameters_cap_{rc}.spice"]
    lines += [f".include {c}/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{proc}.spice", f".include {kit}/corners/{proc}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice"]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3 or sys.argv[2] not in CORNERS:
        sys.exit(f"usage: run.py DECK CORNER  (CORNER one of {' '.join(CORNERS)})")
    deck, corner = sys.argv[1], sys.argv[2]
    with open(deck) as f:
        body = f.read().splitlines()[1:]  # the deck's title line is replaced by the header's
    body = [l.replace(".include cells/", f".include {ROOT}/cells/") for l in body]
    run = os.path.join(ROOT, "build", "blocks", f"{os.path.splitext(os.path.basename(deck))[0]}_{corner}")
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "run.sp"), "w") as f:
        f.write(header(corner) + "\n".join(body) + "\n")
    with open(os.path.join(run, "run.log"), "w") as log:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(run, "run.log")) as f:
        text = f.read()
    printed = [l for l in text.splitlines() if " = " in l and not l.startswith(("Note", "Warning", "Doing"))]
    print("\n".join(printed))
    bad = p.returncode != 0 or "error" in text.lower() and "no error" not in text.lower()
    if bad:
        print(f"run.py: ngspice reported an error; see {os.path.relpath(run, ROOT)}/run.log", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
