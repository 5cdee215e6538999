#!/usr/bin/env python3
"""Block benches: design aids that carry no row of the specification.

    python3 tools/blocks.py BENCH [--corner NAME]
    python3 tools/blocks.py levels

Writes build/blocks/CORNER/BENCH/, with a header of the corner's device
models (the locked corner table, plus the crossing corners below) and every
cell netlist, runs the deck benches/blocks/BENCH.sp there with ngspice, and
prints what the bench measures.  levels runs dcchart at the five corners of
the level plan and writes doc/levels_table.rst.  A failed simulation or an
unreadable output is an error.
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


# crossings of the specification's ranges that the locked corners leave out
CROSSINGS = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"},
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
]

# corners of the level table
LEVEL_CORNERS = ["ss_cold", "ss_hot", "tt", "ff_cold", "ff_hot_low"]


def corner_table():
    text = (ROOT / "signoff" / "reef_delay.limits.toml").read_bytes()
    corners = {c["name"]: c for c in tomllib.loads(text.decode())["corner"]}
    corners.update({c["name"]: c for c in CROSSINGS})
    return corners


def header(corner):
    c = corner_table()[corner]
    lines = [
        f"* corner {corner}, written by tools/blocks.py",
        f".lib cornerMOSlv.lib {LIBS[c['process']]}",
        f".lib cornerRES.lib res_{PASSIVE[c.get('res')]}",
        f".lib cornerCAP.lib cap_{PASSIVE[c.get('cap')]}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5",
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


# rows of the level table: (label, node of the dcchart levels)
LEVEL_ROWS = [
    ("S1 node", "xdut.xs1.np"), ("S1 midpoint reference vrl", "xdut.vrl"), ("S1 X", "xdut.xp"),
    ("S1 output", "xdut.o1p"),
] + [row for k in (2, 3, 4) for row in (
    (f"S{k} X1", f"xdut.xs{k}.x1p"), (f"S{k} node 1", f"xdut.xs{k}.n1p"), (f"S{k} B1 output", f"xdut.xs{k}.b1p"),
    (f"S{k} X3", f"xdut.xs{k}.x3p"), (f"S{k} node 2", f"xdut.xs{k}.n2p"), (f"S{k} output", f"xdut.o{k}p"))] + [
    ("output pins", "outp"), ("section output reference vref", "xdut.vref")]

# branch currents of the level table: (label, device)
CURRENT_ROWS = [
    ("S1 common gate", "xdut.xs1.xgp.xm1"), ("S2 common gate of Gm1", "xdut.xs2.xhp.xg1.xm1"),
    ("S2 common gate of Gm3", "xdut.xs2.xhp.xg3.xm1"), ("S4 common gate of Gm1", "xdut.xs4.xhp.xg1.xm1"),
    ("S4 common gate of Gm3", "xdut.xs4.xhp.xg3.xm1"), ("S2 B1", "xdut.xs2.xhp.xb1.xm1"),
    ("S2 B2", "xdut.xs2.xhp.xb2.xm1"), ("S1 follower", "xdut.xs1.xbp.xm1"),
    ("S2 node-1 load", "xdut.xs2.xlp"), ("S1 cmfb X sink", "xdut.xs1.xm4"),
]


def levels():
    """dcchart at the level corners, written as an RST table."""
    columns = {}
    for corner in LEVEL_CORNERS:
        print(f"levels: dcchart at {corner}", flush=True)
        _, log = run("dcchart", corner)
        values = {}
        for line in log.splitlines():
            match = re.match(r"^(\S+) = (\S+)$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        chart = dcchart(log)
        # devices that carry current; an off bank switch has no Vds to keep
        margin = min(float(line.split()[-1]) for line in chart.splitlines()[1:]
                     if re.match(r"^  xdut\.xs[1-4]\.", line) and len(line.split()) == 6
                     and abs(float(line.split()[1])) > 1.0)
        columns[corner] = (values, margin)
    width = 12
    head = f"{'=' * 34} " + " ".join("=" * width for _ in LEVEL_CORNERS)
    out = ["..", "   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels.", "",
           "Node levels (V)", "---------------", "", head,
           f"{'Node':34s} " + " ".join(f"{c:{width}s}" for c in LEVEL_CORNERS), head]
    def row(label, key, digits, scale=None):
        """One table row; a scaled row is a current, printed as a magnitude."""
        cells = []
        for corner in LEVEL_CORNERS:
            value = columns[corner][0].get(key)
            if value is None:
                sys.exit(f"levels: {key} missing from the dcchart at {corner}")
            if scale is not None:
                value = abs(value) * scale
            cells.append(f"{value:{width}.{digits}f}")
        return f"{label:34s} " + " ".join(cells)

    out += [row(label, node, 3) for label, node in LEVEL_ROWS]
    out += [head, "", "Branch currents (uA)", "--------------------", "", head,
            f"{'Branch':34s} " + " ".join(f"{c:{width}s}" for c in LEVEL_CORNERS), head]
    for label, device in CURRENT_ROWS:
        kind = "pmos" if device.split(".")[-1].startswith(("xp", "xl")) else "nmos"
        out.append(row(label, f"@n.{device}.nsg13_lv_{kind}[ids]", 1, scale=1e6))
    out.append(row("supply current (mA)", "-i(vdd)", 2, scale=1e3))
    out += [head, "", "Smallest Vds - Vdsat of the conducting section devices at rest (V)", "-" * 67, "", head,
            f"{'':34s} " + " ".join(f"{c:{width}s}" for c in LEVEL_CORNERS), head,
            f"{'margin':34s} " + " ".join(f"{columns[c][1]:{width}.3f}" for c in LEVEL_CORNERS), head, ""]
    path = ROOT / "doc" / "levels_table.rst"
    path.write_text("\n".join(out))
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    if sys.argv[1:] == ["levels"]:
        levels()
        return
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
