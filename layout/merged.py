import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                  "libs.tech/magic/sky130A.magicrc")


def ports(cell):
    for line in open(os.path.join(ROOT, "cells", cell + ".spice")):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise SystemExit(f"merged.py: no .subckt {cell} in cells/{cell}.spice")


def net(word):
    """the substrate on ground; Magic's '#' in a generated name becomes '_n', so that every node
    reads as v(name) in a bench's nodesets"""
    if word == "VSUBS":
        return "0"
    return word if "=" in word else word.replace("#", "_n")


def rewrite(cell, text):
    # Magic writes the coupling capacitors in its hash order, which changes from run to run and
    # moves every figure in its last digits: write them sorted by their nets, so that each
    # extraction of one layout is the same netlist
    out, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            found = set(words[2:])
            missing = set(ports(cell)) - found
            if missing:
                raise SystemExit(f"merged.py: {cell}: ports {sorted(missing)} not labelled in the layout")
            line = " ".join([".subckt", cell] + ports(cell))
        elif words and words[0][0] in "Xx":
            words = [net(w) for w in words]
            pins = [w for w in words[1:] if "=" not in w][:-1]
            # a dummy with every pin on one net carries nothing, and Magic gives it the whole
            # diffusion's junction area, which a merged m would multiply
            if len(pins) == 4 and len(set(pins)) == 1:
                continue
            words = [re.sub(r"^M=(\d+)$", r"m=\1 mult=\1", w) for w in words]
            line = " ".join(words)
        elif words and words[0][0] in "Cc":
            capacitors.append(sorted(net(w) for w in words[1:3]) + words[3:])
            continue
        elif words[:1] == [".ends"]:
            out += ["C%d %s" % (i, " ".join(c)) for i, c in enumerate(sorted(capacitors))]
            capacitors = []
        out.append(line)
    return "\n".join(out) + "\n"


def main(gds, folder, cells):
    os.makedirs(folder, exist_ok=True)
    for cell in cells:
        env = dict(os.environ, CELL=cell, GDS=os.path.abspath(gds))
        with open(os.path.join(folder, cell + ".magic.log"), "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC,
                            os.path.join(ROOT, "layout/extract.tcl")],
                           cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, check=True)
        raw = os.path.join(folder, cell + ".magic.spice")
        if not os.path.exists(raw):
            raise SystemExit(f"merged.py: Magic wrote no netlist for {cell}; see {cell}.magic.log")
        with open(os.path.join(folder, cell + ".spice"), "w") as f:
            f.write(rewrite(cell, open(raw).read()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
