#!/usr/bin/env python3
"""Shrivo trim bench: a signoff command bench over the eight leaf cells.

It builds one ngspice deck from $SIGNOFF_HEADER (the corner's models, seed, temperature, supply),
$SIGNOFF_NETLIST (the leaf cells) and cells/shrivo_ldo.spice (the wiring), and runs it once, so
that a mismatch sample is the same die in every step:

  1. at 27 C, 3.3 V in, 10 mA: VOUT at each of the 16 codes; the code nearest 1.8 V is chosen
     (the specification's "chosen at typical, 27 C");
  2. at the run's temperature and supply, 10 mA: VOUT at each code, for span_pct and step_pct;
  3. at the run's temperature, the chosen code held: VOUT over 3.0/3.3/3.6 V x 0.1/1/10/40 mA,
     for error_pct (the worst |VOUT - 1.8| / 1.8); vea and vg at 40 mA and 3.0 V (R1).

Every operating point is checked: bgood high and VOUT above 1 V, or the bench exits non-zero
(a dead regulator is a failed simulation, not a figure). Prints `name = number` lines.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VINS = [3.0, 3.3, 3.6]
LOADS = [0.1e-3, 1e-3, 10e-3, 40e-3]


def fail(msg):
    print(f"trim bench error: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set: run this bench through signoff")
    return v


def bits(code, vin):
    return [vin if (code >> b) & 1 else 0.0 for b in range(4)]


def point(tag, code, vin, iload):
    """Control lines for one operating point, printed as 'res TAG vout bgood vin vea vg'."""
    b = bits(code, vin)
    lines = [f"alter @vvin[dc] = {vin}", f"alter @iload[dc] = {iload:g}"]
    lines += [f"alter @vtr{i}[dc] = {b[i]}" for i in range(4)]
    # the start latch's metastable balance is a DC solution too: where .op lands there, take the
    # operating point from a 300 us start from the rails instead (Newton skipped)
    lines += ["op", "if v(xdut.xss.charged) < v(VIN) - 0.5", "optran 0 0 0 100n 300u 0", "op",
              "optran 1 1 1 100n 300u 0", "end", "let r_vo = v(VOUT)", "let r_bg = v(xdut.bgood)", "let r_vi = v(VIN)",
              "let r_ea = v(xdut.vea)", "let r_vg = v(xdut.vg)",
              f'echo "res {tag} $&r_vo $&r_bg $&r_vi $&r_ea $&r_vg"']
    return lines


def deck(header, netlist, temp, vdd, code=None):
    # a failed operating point falls back on a transient one, by default 10 us long, which ends
    # mid-start: 300 us reaches the state that a start from the rails settles in
    ctl = ["set num_threads=1", "option klu", "optran 1 1 1 100n 300u 0", "option temp=27"]
    if code is None:
        ctl += sum((point(f"pick {c}", c, 3.3, 10e-3) for c in range(16)), [])
        ctl += [f"option temp={temp}"]
        ctl += sum((point(f"span {c}", c, vdd, 10e-3) for c in range(16)), [])
    else:
        ctl += [f"option temp={temp}"]
        ctl += sum((point(f"hold {vin} {il:g}", code, vin, il) for vin in VINS for il in LOADS), [])
    return "\n".join([
        "Shrivo trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/shrivo_ldo.spice",
        "xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 shrivo_ldo",
        "vvin VIN 0 dc 3.3",
        "ven EN VIN dc 0",
        "vref VREF 0 dc 1.2",
        "vtr0 TRIM0 0 dc 0", "vtr1 TRIM1 0 dc 0", "vtr2 TRIM2 0 dc 0", "vtr3 TRIM3 0 dc 3.3",
        "iload VOUT 0 dc 10m",
        "cout VOUT 0 1u",
        "* the start latch in its set state: .op can otherwise land on its metastable balance",
        f".nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0",
        ".control", *ctl, ".endc", ".end", ""])


def run(text, name, folder):
    sp = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(sp, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", sp], cwd=folder, stdout=f, stderr=subprocess.DEVNULL)
    out = open(log).read()
    if p.returncode != 0 or re.search(r"^\s*error", out, re.I | re.M):
        fail(f"ngspice failed in {name}; see {log}")
    rows = {}
    for line in out.splitlines():
        m = re.match(r"res ((?:pick|span|hold)(?: \S+)+?)((?: [-+0-9.eE]+){5})\s*$", line)
        if m:
            f = ["res"] + m.group(1).split()[:] + m.group(2).split()
            key = tuple(f[1:-5])
            vals = [float(x) for x in f[-5:]]
            vout, bgood, vin = vals[:3]
            if bgood < vin - 0.3 or vout < 1.0:
                fail(f"dead operating point at {' '.join(key)}: vout {vout:.3f} V, bgood {bgood:.3f} V")
            rows[key] = vals
    return rows


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = env("SIGNOFF_DIR")
    temp = float(env("SIGNOFF_TEMP"))
    vdd = float(env("SIGNOFF_VDD"))

    r1 = run(deck(header, netlist, temp, vdd), "trim_pick", folder)
    pick = [r1[("pick", str(c))][0] for c in range(16)]
    span = [r1[("span", str(c))][0] for c in range(16)]
    if len(pick) != 16 or len(span) != 16:
        fail("missing code points")
    code = min(range(16), key=lambda c: abs(pick[c] - 1.8))

    r3 = run(deck(header, netlist, temp, vdd, code), "trim_hold", folder)
    held = [r3[("hold", str(v), f"{il:g}")] for v in VINS for il in LOADS]
    error = max(abs(h[0] - 1.8) / 1.8 * 100 for h in held)
    worst = r3[("hold", "3.0", f"{40e-3:g}")]

    print(f"code = {code}")
    print(f"vout_pick_v = {pick[code]:.6f}")
    print(f"error_pct = {error:.4f}")
    print(f"span_pct = {(span[15] - span[0]) / 1.8 * 100:.4f}")
    print(f"step_pct = {max(abs(span[c + 1] - span[c]) for c in range(15)) / 1.8 * 100:.4f}")
    print(f"step_min_pct = {min(abs(span[c + 1] - span[c]) for c in range(15)) / 1.8 * 100:.4f}")
    print(f"vea_40m_3v0 = {worst[3]:.4f}")
    print(f"vg_40m_3v0 = {worst[4]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
