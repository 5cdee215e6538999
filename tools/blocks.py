#!/usr/bin/env python3
"""Block benches: design aids that carry no row of the specification.

    python3 tools/blocks.py BENCH [--corner NAME]

Writes build/blocks/CORNER/BENCH/, with a header of the corner's device
models (read from the locked corner table) and every cell netlist, runs
the deck benches/blocks/BENCH.sp there with ngspice, and prints what the
bench measures.  A failed simulation or an unreadable output is an error.
"""

import argparse
import re
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from reefdelay import sections  # noqa: E402

LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


def corner_table():
    text = (ROOT / "signoff" / "reef_delay.limits.toml").read_bytes()
    return {c["name"]: c for c in tomllib.loads(text.decode())["corner"]}


def header(corner):
    c = corner_table()[corner]
    lines = [
        f"* corner {corner}, written by tools/blocks.py",
        f".lib cornerMOSlv.lib {LIBS[c['process']]}",
        f".lib cornerRES.lib res_{PASSIVE[c.get('res')]}",
        f".lib cornerCAP.lib cap_{PASSIVE[c.get('cap')]}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".options method=gear reltol=1e-4",
    ]
    lines += [f".include {p}" for p in sorted((ROOT / "cells").glob("*.spice"))]
    return "\n".join(lines) + "\n"


def run(bench, corner):
    deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    work = ROOT / "build" / "blocks" / corner / bench
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(pdk / ".spiceinit", work / ".spiceinit")
    (work / "header.sp").write_text(header(corner))
    shutil.copy(deck, work / deck.name)
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                          capture_output=True, text=True)
    (work / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "rror" in proc.stdout + proc.stderr:
        sys.exit(f"{bench} at {corner}: ngspice failed, see {work / 'run.log'}")
    return work, proc.stdout


def printed(log):
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().replace("_", "").isalnum():
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    return values


def dcchart(log):
    """Levels and a table of every MOS device sorted by Vds - Vdsat (sign by polarity)."""
    levels = [line for line in log.splitlines() if re.match(r"^\S+ = ", line)]
    devices = {}
    block = []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            block = words[1:]
            for name in block:
                devices.setdefault(name, {})
        elif block and words[0] in ("ids", "vgs", "vds", "vdss", "vth") and len(words) == len(block) + 1:
            for name, value in zip(block, words[1:]):
                if not value.startswith("?"):
                    devices[name][words[0]] = float(value)
    mos = {n: d for n, d in devices.items() if n.startswith("n.") and "vdss" in d}
    if not mos or not levels:
        sys.exit("dcchart: no levels or device table in the log")
    rows, switches = [], []
    for name, d in mos.items():
        short = name[2:].rsplit(".", 1)[0]
        parts = short.split(".")
        if parts[-1].startswith("xs") and parts[-2][:2] in ("xc", "xr") or "xtune" in parts:
            # a switch or tuning-driver device: on switches need overdrive, not Vds
            switches.append((abs(d["vgs"]) - abs(d["vth"]), short, d))
        else:
            rows.append((abs(d["vds"]) - abs(d["vdss"]), short, d))
    rows.sort()
    switches.sort()
    out = ["* written by tools/blocks.py dcchart; regenerate with make dcchart CORNER=NAME", "node levels (V):"] + ["  " + line for line in levels]
    out.append("devices, smallest |Vds| - |Vdsat| first (V):")
    out.append(f"  {'device':36s} {'Id uA':>8s} {'Vgs':>7s} {'Vds':>7s} {'Vdsat':>7s} {'margin':>7s}")
    for margin, name, d in rows:
        out.append(f"  {name:36s} {d['ids'] * 1e6:8.1f} {d['vgs']:7.3f} {d['vds']:7.3f} "
                   f"{d['vdss']:7.3f} {margin:7.3f}")
    out.append("switches and tuning drivers, |Vgs| - |Vth| (V), negative is off:")
    for over, name, d in switches:
        out.append(f"  {name:36s} {d['ids'] * 1e6:8.1f} {d['vgs']:7.3f} {d['vds']:7.3f} "
                   f"{d['vth']:7.3f} {over:7.3f}")
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["gm", "sections", "dcchart"])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    work, log = run(args.bench, args.corner)
    values = printed(log)
    if args.bench == "sections":
        table = np.loadtxt(work / "sections.txt")
        for name, fit in sections.fit_all(table).items():
            values.update({f"{name}_{k}": v for k, v in fit.items()})
    if args.bench == "dcchart":
        values = {}
        print(dcchart(log))
        return
    if not values:
        sys.exit(f"{args.bench} at {args.corner}: nothing printed")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
