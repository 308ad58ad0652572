import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/shrivo.toml"
OUT = ROOT / "build" / "curves"
PLOTS = ROOT / "doc" / "plots"
CORNER = "tt"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)

PSR_LOADS = [0.001, 0.032]
PSR_INPUTS = [3.0, 3.6]
LOOP_LOADS = [0.0001, 0.0003, 0.001, 0.003, 0.01, 0.03, 0.04]
LOOP_ESRS = [0.005, 0.05]


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.params = {}
        for line in (folder / "run.sp").read_text().splitlines():
            if line.startswith(".param ") and "=" in line and " " not in line[7:].strip():
                name, value = line[7:].strip().split("=", 1)
                self.params[name] = value
        self.log = (folder / "run.log").read_text(errors="replace")
        self.figures = {}
        for line in self.log.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def param(self, name):
        return float(self.params[name])

    def where(self):
        return " ".join(f"{k}={v}" for k, v in sorted(self.params.items()) if k in ("vdd", "esr", "iload"))


def fail(message):
    sys.exit(f"curves: {message}")


def simulate(bench, at, needs):
    out = OUT / bench
    # empty the bench's folder first, so that every curve comes from this run
    if out.exists():
        shutil.rmtree(out)
    OUT.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out),
               "--samples", "0", "-j", "2"]
    for name, values in at.items():
        command += ["--at", f"{name}=" + ",".join(str(v) for v in values)]
    print("curves:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.log").write_text(result.stdout + result.stderr)
    folders = sorted((out / "spec" / bench).glob(f"{CORNER}*"))
    if not folders:
        fail(f"{bench}: signoff sim wrote no run folder (exit {result.returncode}); "
             f"see {OUT / (bench + '.log')}")
    runs = [Run(folder) for folder in folders]
    for run in runs:
        check(bench, run, needs)
    return runs


def check(bench, run, needs):
    where = f"{bench} at {CORNER} {run.where()}"
    if "ERROR" in run.log:
        line = next(l for l in run.log.splitlines() if "ERROR" in l)
        fail(f"{where}: {line.strip()} ({run.folder / 'run.log'})")
    for flag in ("op_ok", "start_ok"):
        if flag in run.figures and run.figures[flag] != 1:
            fail(f"{where}: {flag} = {run.figures[flag]:g}, the operating point does not regulate; "
                 f"no curve is drawn from it ({run.folder / 'run.log'})")
    for name in needs:
        if name not in run.figures:
            fail(f"{where}: no {name} printed ({run.folder / 'run.log'})")


def read(run, name):
    path = run.folder / name
    if not path.exists():
        fail(f"{run.folder.name}: {name} was not written ({run.folder / 'run.log'})")
    return np.loadtxt(path, ndmin=2)


def finish(figure, name, label):
    """lay out, stamp with the run and write the plot"""
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=7, color="0.45")
    figure.savefig(PLOTS / name, dpi=100)
    plt.close(figure)


def labels(ax, x, y, legend=None, which="both"):
    ax.set_xlabel(x)
    ax.set_ylabel(y)
    ax.grid(True, which=which, alpha=0.3)
    if legend:
        ax.legend(title=legend, fontsize=8, title_fontsize=8)


def axes(rows=1, columns=1, **keywords):
    figure, ax = plt.subplots(rows, columns, figsize=(6.4, 4.0), **keywords)
    return figure, ax


def psr_plot(runs, label):
    figure, ax = axes()
    for run in sorted(runs, key=lambda r: (r.param("iload"), r.param("vdd"))):
        data = read(run, "psr_ac.txt")
        frequency = data[:, 0]
        vin = np.hypot(data[:, 1], data[:, 2])
        vout = np.hypot(data[:, 4], data[:, 5])
        rejection = 20 * np.log10(vin / vout)
        dashed = "--" if run.param("vdd") > 3.3 else "-"
        ax.semilogx(frequency, rejection, dashed,
                    label=f"{1000 * run.param('iload'):g} mA, {run.param('vdd'):g} V")
        if run.param("iload") == max(PSR_LOADS):
            for mark in (10e3, 2e6):
                value = np.interp(np.log10(mark), np.log10(frequency), rejection)
                ax.plot(mark, value, "k.", markersize=5)
                offset = (4, 4) if run.param("vdd") > 3.3 else (4, -10)
                ax.annotate(f"{value:.1f} dB", (mark, value), xytext=offset, textcoords="offset points",
                            fontsize=8)
    for mark in (10e3, 2e6):
        ax.axvline(mark, color="0.6", linestyle=":", linewidth=1)
    ax.set_xlim(100, 20e6)
    labels(ax, "frequency (Hz)", "supply rejection (dB)", legend="load, VIN")
    finish(figure, "psr.png", label)


def phase_margin_plot(runs, label):
    figure, ax = axes()
    for esr in LOOP_ESRS:
        points = sorted((r.param("iload"), r.figures["pm_deg"]) for r in runs if r.param("esr") == esr)
        load, margin = np.array(points).T
        ax.semilogx(1000 * load, margin, "o-", markersize=4, label=f"{1000 * esr:g} mOhm")
    ax.axhline(45, color="tab:red", linestyle="--", linewidth=1)
    ax.annotate("45 deg limit", (0.1, 45), xytext=(2, -12), textcoords="offset points", fontsize=8,
                color="tab:red")
    ax.set_ylim(30, 90)
    labels(ax, "load current (mA)", "phase margin (deg)", legend="ESR")
    finish(figure, "phase_margin.png", label)


def startup_plot(run, label):
    data = read(run, "startup_tran.txt")
    time = 1e6 * data[:, 0]
    figure, (top, bottom) = axes(2, 1, sharex=True)
    top.plot(time, data[:, 1])
    top.axhline(1.8, color="0.6", linestyle=":", linewidth=1)
    top.set_ylabel("VOUT (V)")
    bottom.plot(time, 1000 * data[:, 3], color="tab:orange")
    bottom.set_ylabel("input current (mA)")
    bottom.set_xlabel("time (us), EN rises at 5 us")
    bottom.set_xlim(0, time[-1])
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    finish(figure, "startup.png", label)


def step_plot(run, label):
    data = read(run, "step_tran.txt")
    time = 1e6 * data[:, 0]
    figure, (rise, fall) = axes(1, 2, sharey=True)
    # give the falling edge the longer window, since only the 1 mA load discharges its overshoot
    edges = ((rise, 18, 40, "1 to 32 mA at 20 us"), (fall, 78, 140, "32 to 1 mA at 80 us"))
    for ax, start, end, text in edges:
        window = (time >= start) & (time <= end)
        ax.plot(time[window], 1000 * data[window, 1])
        ax.set_xlim(start, end)
        ax.set_xlabel(f"time (us); {text}")
        ax.grid(True, alpha=0.3)
    rise.set_ylabel("VOUT (mV)")
    finish(figure, "load_step.png", label)


def noise_plot(run, label):
    data = read(run, "noise_spectrum.txt")
    figure, ax = axes()
    ax.loglog(data[:, 0], 1e9 * data[:, 1])
    ax.set_xlim(10, 100e3)
    labels(ax, "frequency (Hz)", "output noise (nV/rtHz)")
    finish(figure, "noise.png", label)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "cells", "layout",
                              "signoff", "scripts"], cwd=ROOT, capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if changed.strip() else "")


def main():
    if not (ROOT / "build" / "gds").is_dir():
        fail("build/gds is missing: run `make layout` first")
    PLOTS.mkdir(parents=True, exist_ok=True)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    version = commit()
    label = f"scripts/curves.py, {CORNER}, {version}, {when}"

    psr = simulate("psr", {"vdd": PSR_INPUTS, "esr": [0.05], "iload": PSR_LOADS}, ["psr_10k_db", "psr_2m_db"])
    loop = simulate("loop", {"esr": LOOP_ESRS, "iload": LOOP_LOADS}, ["pm_deg"])
    (startup,) = simulate("startup", {"rload": ["18k"]}, ["settle_us", "inrush_ma"])
    (step,) = simulate("step", {"esr": [0.05]}, ["undershoot_mv", "overshoot_mv"])
    (noise,) = simulate("noise", {}, ["noise_uvrms"])

    psr_plot(psr, label)
    phase_margin_plot(loop, label)
    startup_plot(startup, label)
    step_plot(step, label)
    noise_plot(noise, label)

    full = {r.param("vdd"): r for r in psr if r.param("iload") == max(PSR_LOADS)}
    margins = [r.figures["pm_deg"] for r in loop]
    rows = [
        ("psr.png", "Supply rejection 20 log10 \\|v(VIN)/v(VOUT)\\| against frequency at 1 mA and 32 mA, "
         "3.0 and 3.6 V; at 32 mA it is "
         + " and ".join(f"{full[v].figures['psr_2m_db']:.1f} dB" for v in PSR_INPUTS)
         + " at 2 MHz (3.0 and 3.6 V).",
         "psr", "ESR 50 mOhm, VIN 3.0 and 3.6 V, load 1 and 32 mA"),
        ("phase_margin.png", "Loop phase margin against load at both ends of the capacitor's ESR, "
         f"from {min(margins):.1f} to {max(margins):.1f} deg; the limit is 45 deg.",
         "loop", "VIN 3.3 V, ESR 5 and 50 mOhm, load 0.1 to 40 mA"),
        ("startup.png", "VOUT and the input current after EN rises at 5 us; VOUT stays within 1.5 % "
         f"of 1.8 V from {startup.figures['settle_us']:.1f} us after EN, and the input current peaks "
         f"at {startup.figures['inrush_ma']:.1f} mA.",
         "startup", "VIN 3.3 V, ESR 50 mOhm, 18 kOhm load (0.1 mA)"),
        ("load_step.png", "VOUT on the 1 to 32 mA load step (100 ns edges) and its return; undershoot "
         f"{step.figures['undershoot_mv']:.1f} mV, overshoot {step.figures['overshoot_mv']:.1f} mV.",
         "step", "VIN 3.3 V, ESR 50 mOhm"),
        ("noise.png", "Output noise density against frequency with a noiseless reference; "
         f"{noise.figures['noise_uvrms']:.1f} uVrms from 10 Hz to 100 kHz.",
         "noise", "VIN 3.3 V, ESR 50 mOhm, load 32 mA"),
    ]
    lines = [
        "# Datasheet curves",
        "",
        "Generated by scripts/curves.py (`make curves`); do not edit by hand. Every curve is simulated "
        f"at the {CORNER} corner, 27 C, with every leaf from the project's own extraction of its "
        f"layout (`make merged`), in one run: {when}, commit {version}.",
        "",
        "| plot | curve | bench | conditions |",
        "| --- | --- | --- | --- |",
    ]
    for name, caption, bench, conditions in rows:
        lines.append(f"| [{name}]({name}) | {caption} | benches/{bench}.sp | {conditions} |")
    (PLOTS / "curves.md").write_text("\n".join(lines) + "\n")
    print(f"curves: {len(rows)} plots in {PLOTS.relative_to(ROOT)}, run {when}, commit {version}")


if __name__ == "__main__":
    main()
