#!/usr/bin/env python3
"""gm/ID tables of the SKY130 g5v0d10v5 devices, from ngspice sweeps, and the look-up used to size Shrivo.

    python3 sizing/gmid.py            # runs the sweeps and writes sizing/tables/*.csv
    python3 sizing/gmid.py --check    # only says whether the kit, ngspice and models are found

Each table is one device, one length, one corner: a DC sweep of |Vgs| from 0 to 3.3 V at
|Vds| = 1.2 V (about where the error amplifier, follower and pass device sit), Vsb = 0,
W = 10 um, single finger. Columns: vgs (V, magnitude), id (A), gm (S), gds (S), cgg (F),
gm_id (1/V), id_w (A/um), gm_gds, ft (Hz). A committed table says in its first line that it is
generated and by what.

The look-up (class Table) interpolates against gm/ID on the branch where gm/ID falls with Vgs
(from weak towards strong inversion), which is the branch a designer sizes on.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.interpolate import interp1d

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
LENGTHS = [0.5, 1.0, 2.0, 4.0]
CORNERS = [("tt", 27), ("ss", -40), ("ff", 125)]
W_UM = 10.0
VDS = 1.2
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "gm_gds", "ft"]


class SetupError(Exception):
    pass


def kit_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: the SKY130 kit is needed for the sweeps")
    lib = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise SetupError(f"model file not found: {lib}")
    return lib


def check_setup():
    lib = kit_lib()
    if shutil.which("ngspice") is None:
        raise SetupError("ngspice is not on PATH")
    with open(lib) as f:
        text = f.read()
    for corner, _ in CORNERS:
        if f".lib {corner}\n" not in text:
            raise SetupError(f"corner {corner} is missing from {lib}")
    return lib


def name(dev, length):
    return f"{dev}_L{length:g}"


def deck(lib, corner, temp, outfile):
    """One deck a corner: eight devices, gate and drain swept together by magnitude."""
    lines = [f"gm/ID sweep {corner} {temp}C", f'.lib "{lib}" {corner}', f".temp {temp}",
             ".option scale=1e-6", "VG g 0 0", f"VD d 0 {VDS}"]
    saves = []
    for dev, model in DEVICES.items():
        for L in LENGTHS:
            n = name(dev, L).replace(".", "p")
            ad = W_UM * 0.29  # drain/source strip 0.29 um long, the kit's minimum contacted length
            pd = 2 * (W_UM + 0.29)
            if dev == "nfet":
                lines.append(f"X{n} d g 0 0 {model} w={W_UM} l={L} ad={ad} as={ad} pd={pd} ps={pd}")
            else:  # pfet: source at 3.3 V, gate and drain below it by the swept magnitudes
                lines.append(f"E{n}g pg{n} 0 vol='3.3 - v(g)'")
                lines.append(f"E{n}d pd{n} 0 vol='3.3 - v(d)'")
                lines.append(f"X{n} pd{n} pg{n} vs vs {model} w={W_UM} l={L} ad={ad} as={ad} pd={pd} ps={pd}")
            inner = f"m.x{n.lower()}.m{model}"
            for p in ("id", "gm", "gds", "cgg"):
                saves.append(f"@{inner}[{p}]")
    lines.append("VS vs 0 3.3")
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              "dc VG 0 3.3 0.01", f"wrdata {outfile} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(outfile):
    """wrdata writes (x, y) pairs for each vector; return vgs and one array a vector."""
    data = np.loadtxt(outfile)
    if data.ndim != 2 or data.shape[0] < 300:
        raise SetupError(f"{outfile}: sweep output is short or unreadable")
    vgs = data[:, 0]
    return vgs, [data[:, 2 * i + 1] for i in range(data.shape[1] // 2)]


def table_from(vgs, idd, gm, gds, cgg):
    idd, gm, gds, cgg = (np.abs(x) for x in (idd, gm, gds, cgg))
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = gm / idd
        ft = gm / (2 * np.pi * cgg)
        gm_gds = gm / gds
    return np.column_stack([vgs, idd, gm, gds, cgg, gm_id, idd / W_UM, gm_gds, ft])


def sweep(jobs=3):
    lib = check_setup()
    results = {}
    with tempfile.TemporaryDirectory() as tmp:
        procs = []
        for corner, temp in CORNERS:
            out = os.path.join(tmp, f"{corner}.txt")
            path = os.path.join(tmp, f"{corner}.sp")
            with open(path, "w") as f:
                f.write(deck(lib, corner, temp, out))
            procs.append((corner, temp, out, subprocess.Popen(
                ["ngspice", "-b", path], cwd=tmp, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
        for corner, temp, out, p in procs:
            log, _ = p.communicate()
            if p.returncode != 0 or not os.path.isfile(out):
                raise SetupError(f"ngspice failed at {corner}:\n{log[-2000:]}")
            vgs, vecs = parse(out)
            k = 0
            for dev in DEVICES:
                for L in LENGTHS:
                    results[(dev, L, corner, temp)] = table_from(vgs, *vecs[k:k + 4])
                    k += 4
    return results


def write_tables(results, folder=TABLES):
    """Write every table to a scratch folder first, so a failure leaves no partial set."""
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    scratch = tempfile.mkdtemp(dir=os.path.dirname(folder))
    try:
        for (dev, L, corner, temp), t in results.items():
            fn = os.path.join(scratch, f"{name(dev, L)}_{corner}.csv")
            head = (f"generated by sizing/gmid.py (ngspice sweep, {DEVICES[dev]}, L={L:g} um, W={W_UM:g} um, "
                    f"|Vds|={VDS} V, {corner} {temp} C); do not edit\n" + ",".join(COLUMNS))
            np.savetxt(fn, t, delimiter=",", header=head, fmt="%.6e")
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        os.replace(scratch, folder)
    finally:
        if os.path.isdir(scratch):
            shutil.rmtree(scratch)


class Table:
    """Look-up on one table: given gm/ID, the other quantities at that bias."""

    def __init__(self, path_or_array):
        t = np.loadtxt(path_or_array, delimiter=",") if isinstance(path_or_array, str) else np.asarray(path_or_array)
        self.t = t
        self.col = {c: t[:, i] for i, c in enumerate(COLUMNS)}
        g = self.col["gm_id"]
        # below 1 nA/um the sweep reads junction and gate leakage, not the channel
        ok = np.isfinite(g) & (self.col["id_w"] > 1e-9)
        i_peak = int(np.argmax(np.where(ok, g, -np.inf)))
        # the falling branch: from the gm/ID peak (weak inversion) up to the end of the sweep
        sel = np.arange(i_peak, len(g))
        sel = sel[ok[sel]]
        g = g[sel]
        keep = np.concatenate([[True], np.diff(g) < 0])  # strictly falling
        self.sel = sel[keep]
        self.gmax = float(g[0])
        self.gmin = float(g[keep][-1])

    def at(self, gm_id, what):
        """Value of column `what` at a gm/ID on the falling branch."""
        if not (self.gmin <= gm_id <= self.gmax):
            raise ValueError(f"gm/ID {gm_id} outside the table's {self.gmin:.2f}..{self.gmax:.2f}")
        x = self.col["gm_id"][self.sel][::-1]
        y = self.col[what][self.sel][::-1]
        return float(interp1d(x, y)(gm_id))

    def size(self, gm_id, current):
        """Width (um), gm, gds, Vgs and fT for a current at a gm/ID."""
        id_w = self.at(gm_id, "id_w")
        return {"w_um": current / id_w, "gm": gm_id * current, "gds": gm_id * current / self.at(gm_id, "gm_gds"),
                "vgs": self.at(gm_id, "vgs"), "ft": self.at(gm_id, "ft")}


def load(dev, L, corner, folder=TABLES):
    path = os.path.join(folder, f"{name(dev, L)}_{corner}.csv")
    if not os.path.isfile(path):
        raise SetupError(f"table not found: {path} (run python3 sizing/gmid.py)")
    return Table(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    try:
        if a.check:
            print("kit:", check_setup())
            return 0
        write_tables(sweep())
    except SetupError as e:
        print(f"gmid.py: {e}", file=sys.stderr)
        return 1
    print(f"wrote {len(os.listdir(TABLES))} tables to {os.path.relpath(TABLES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
