#!/usr/bin/env python3
import json
import os
import re
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLE = re.compile(r"_sample_\d+$")


def run_span(folder):
    # report.json times only whole checks: a run's time is read from its folder, from the command
    # file written just before ngspice starts to the last file written
    starts = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
              if f.endswith(".log.cmd")]
    if not starts:
        return None
    ends = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)]
    return min(starts), max(ends)


def table(title, groups):
    print(f"\n{title}")
    print(f"| {'set':<44} | runs | sum of runs (s) | first start to last end (s) |")
    print(f"|{'-' * 46}|------|-----------------|-----------------------------|")
    for key in sorted(groups):
        spans = groups[key]
        total = sum(b - a for a, b in spans)
        wall = max(b for _, b in spans) - min(a for a, _ in spans)
        print(f"| {key:<44} | {len(spans):>4} | {total:>15.0f} | {wall:>27.0f} |")


def main(name):
    out = os.path.join(ROOT, "build", "signoff", name)
    report = os.path.join(out, "report.json")
    if not os.path.isfile(report):
        sys.exit(f"ci_time.py: no {report}: run `signoff run signoff/{name}.toml` first")
    checks = json.load(open(report))["checks"]
    print(f"{name}: seconds by check, from report.json")
    for check, body in checks.items():
        print(f"  {check:<10} {body.get('seconds', 0.0):8.1f}")
    benches, samples = defaultdict(list), defaultdict(list)
    spec = os.path.join(out, "spec")
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in os.listdir(folder):
            span = run_span(os.path.join(folder, run))
            if span is None:
                continue
            if SAMPLE.search(run):
                samples[f"{bench} {SAMPLE.sub('', run)}"].append(span)
            else:
                benches[bench].append(span)
    faults = os.path.join(out, "faults")
    for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
        span = run_span(os.path.join(faults, fault))
        if span is not None:
            benches[f"fault {fault}"].append(span)
    table("runs at the corners, by bench", benches)
    table("mismatch sample sets, by bench and corner", samples)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "shrivo")
