#!/usr/bin/env python3
"""Block benches."""

import argparse
import concurrent.futures
import hashlib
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

LOCKED = "signoff/reef_delay.limits.toml"
# crossings of the specification's ranges that the locked corners leave out
CROSSINGS = "signoff/crossings.toml"

# block benches that draw device mismatch: their header takes the kit's mismatch library
# of the corner's process (each deck seeds and loops its own samples)
MISMATCH_BENCHES = {"node2mc"}

# corners of the level table
LEVEL_CORNERS = ["ss_cold", "ss_hot", "tt", "ff_cold", "ff_hot_low"]


class BenchError(Exception):
    """A simulation that failed or printed nothing readable."""


def corners_of(config):
    return {c["name"]: c for c in tomllib.loads((ROOT / config).read_text())["corner"]}


def corner_table():
    corners = corners_of(LOCKED)
    corners.update(corners_of(CROSSINGS))
    return corners


# revision-3 blocks, benched alone before they are wired into the filter: each file of
# cells/rev3 stands in for the cell of the same name, and benches/blocks/rev3 for the deck
REVISION3 = "rev3"


def cell_files(revision=None):
    """The cell netlists of the filter, or of revision 3 with its blocks in place of today's."""
    cells = {p.stem: p for p in sorted((ROOT / "cells").glob("*.spice"))}
    if revision:
        cells.update({p.stem: p for p in sorted((ROOT / "cells" / revision).glob("*.spice"))})
    return [cells[name] for name in sorted(cells)]


def header(corner, revision=None, mismatch=False):
    c = corner_table()[corner]
    lines = [
        f"* corner {corner}, written by tools/blocks.py",
        f".lib cornerMOSlv.lib {LIBS[c['process']]}{'_mismatch' if mismatch else ''}",
        f".lib cornerRES.lib res_{PASSIVE[c.get('res')]}",
        f".lib cornerCAP.lib cap_{PASSIVE[c.get('cap')]}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5",
    ]
    lines += [f".include {p}" for p in cell_files(revision)]
    return "\n".join(lines) + "\n"


def run(bench, corner, folder="blocks", extra=None, revision=None):
    deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    if revision:
        folder = f"{folder}-{revision}"
        if (ROOT / "benches" / "blocks" / revision / f"{bench}.sp").exists():
            deck = ROOT / "benches" / "blocks" / revision / f"{bench}.sp"
    work = ROOT / "build" / folder / corner / bench
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name, text in (extra or {}).items():
        (work / name).write_text(text)
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(pdk / ".spiceinit", work / ".spiceinit")
    (work / "header.sp").write_text(header(corner, revision, bench in MISMATCH_BENCHES))
    shutil.copy(deck, work / deck.name)
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                          capture_output=True, text=True)
    (work / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "rror" in proc.stdout + proc.stderr:
        raise BenchError(f"{bench} at {corner}: ngspice failed, see {work / 'run.log'}")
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


def chart_devices(log):
    """Level lines, then (margin, name, values) of the devices and (overdrive, name, values)
    of the switches and tuning drivers, smallest first (sign by polarity)."""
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
        raise BenchError("dcchart: no levels or device table in the log")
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
    return levels, rows, switches


def dcchart(log):
    """Levels and a table of every MOS device sorted by Vds - Vdsat (sign by polarity)."""
    levels, rows, switches = chart_devices(log)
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

# revision 3: S1's node is its output, and vbs2 to vbs4 are the replica X-sink lines
LEVEL_ROWS_REVISION3 = [row for row in LEVEL_ROWS if row[1] != "xdut.xs1.np"] + [
    ("X-sink line vbs2", "xdut.vbs2"), ("X-sink line vbs3", "xdut.vbs3"), ("X-sink line vbs4", "xdut.vbs4")]

# branch currents of the level table: (label, device)
CURRENT_ROWS = [
    ("S1 common gate", "xdut.xs1.xgp.xm1"), ("S2 common gate of Gm1", "xdut.xs2.xhp.xg1.xm1"),
    ("S2 common gate of Gm3", "xdut.xs2.xhp.xg3.xm1"), ("S4 common gate of Gm1", "xdut.xs4.xhp.xg1.xm1"),
    ("S4 common gate of Gm3", "xdut.xs4.xhp.xg3.xm1"), ("S2 B1", "xdut.xs2.xhp.xb1.xm1"),
    ("S2 B2", "xdut.xs2.xhp.xb2.xm1"), ("S1 follower", "xdut.xs1.xbp.xm1"),
    ("S2 node-1 load", "xdut.xs2.xlp"), ("S1 cmfb X sink", "xdut.xs1.xm4"),
]


def chart_values(log):
    """The levels and currents that the dcchart bench prints, by name."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


CURRENT_ROWS_REVISION3 = [row for row in CURRENT_ROWS if row[1] != "xdut.xs1.xbp.xm1"]


def current_key(device):
    """The dcchart name of a CURRENT_ROWS device's drain current."""
    kind = "pmos" if device.split(".")[-1].startswith(("xp", "xl")) else "nmos"
    return f"@n.{device}.nsg13_lv_{kind}[ids]"


def levels(revision=None):
    """dcchart at the level corners, written as an RST table; revision 3 at its seven corners,
    where a corner whose operating point is not found is written as failed."""
    corners = REVISION3_CORNERS if revision else LEVEL_CORNERS
    level_rows = LEVEL_ROWS_REVISION3 if revision else LEVEL_ROWS
    current_rows = CURRENT_ROWS_REVISION3 if revision else CURRENT_ROWS
    columns = {}
    failed = {}
    for corner in corners:
        print(f"levels: dcchart at {corner}", flush=True)
        try:
            _, log = run("dcchart", corner, revision=revision)
        except BenchError as error:
            failed[corner] = str(error).replace(f"{ROOT}/", "")
            continue
        values = chart_values(log)
        chart = dcchart(log)
        # devices that carry current; an off bank switch has no Vds to keep
        margin = min(float(line.split()[-1]) for line in chart.splitlines()[1:]
                     if re.match(r"^  xdut\.xs[1-4]\.", line) and len(line.split()) == 6
                     and abs(float(line.split()[1])) > 1.0)
        columns[corner] = (values, margin)
    corners = [c for c in corners if c in columns]
    width = 12
    head = f"{'=' * 34} " + " ".join("=" * width for _ in corners)
    out = ["..", "   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels"
           + (" REV=3 (the cells of cells/rev3)." if revision else "."), "",
           "Node levels (V)", "---------------", "", head,
           f"{'Node':34s} " + " ".join(f"{c:{width}s}" for c in corners), head]
    def row(label, key, digits, scale=None):
        """One table row; a scaled row is a current, printed as a magnitude."""
        cells = []
        for corner in corners:
            value = columns[corner][0].get(key)
            if value is None:
                sys.exit(f"levels: {key} missing from the dcchart at {corner}")
            if scale is not None:
                value = abs(value) * scale
            cells.append(f"{value:{width}.{digits}f}")
        return f"{label:34s} " + " ".join(cells)

    out += [row(label, node, 3) for label, node in level_rows]
    out += [head, "", "Branch currents (uA)", "--------------------", "", head,
            f"{'Branch':34s} " + " ".join(f"{c:{width}s}" for c in corners), head]
    for label, device in current_rows:
        out.append(row(label, current_key(device), 1, scale=1e6))
    out.append(row("supply current (mA)", "-i(vdd)", 2, scale=1e3))
    out += [head, "", "Smallest Vds - Vdsat of the conducting section devices at rest (V)", "-" * 67, "", head,
            f"{'':34s} " + " ".join(f"{c:{width}s}" for c in corners), head,
            f"{'margin':34s} " + " ".join(f"{columns[c][1]:{width}.3f}" for c in corners), head, ""]
    if failed:
        out += ["Corners whose dcchart run failed:", ""] + [f"- {c}: {r}" for c, r in failed.items()] + [""]
    path = ROOT / "doc" / ("levels_table_rev3.rst" if revision else "levels_table.rst")
    path.write_text("\n".join(out))
    print(f"wrote {path.relative_to(ROOT)}")


# the whole filter's configuration, for the trim at a locked corner
CONFIG = "signoff/reef_delay.toml"

# the headroom rules of the level plan at ss_cold and at each crossing (V)
MIN_MARGIN = 0.05
MIN_OVERDRIVE = 0.15
# an off switch's gate sits at its off rail, so its Vgs (sign by polarity) is reversed or a few
# tens of mV where a bank's node floats; an on switch's gate is at the other rail, 0.57 V or more
ON_VGS = 0.3
# a device that carries less than this (uA) has no Vds to keep
CONDUCTING_UA = 1.0

# the trim bench's figures, in the order of its table
TRIM_FIGURES = ["ctune_code", "rtune_code", "fc_mhz", "fc_error_pct", "fc_untrimmed_error_pct",
                "gd_ripple_pct", "gain_db"]


def sources():
    """The files that the crossing runs read, relative to the root."""
    paths = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "reefdelay").glob("*.py"))
    paths += [ROOT / "benches" / "blocks" / f"{b}.sp" for b in ("gm", "dcchart", "sections")]
    paths += [ROOT / "benches" / "trim.py", ROOT / CONFIG, ROOT / CROSSINGS]
    return [str(path.relative_to(ROOT)) for path in paths]


def state():
    """The commit, the read files that differ from it, and a digest of those files."""
    files = sources()
    digest = hashlib.sha256(b"".join((ROOT / f).read_bytes() for f in files)).hexdigest()[:12]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *files], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    return commit, [line[3:] for line in changed if line], digest


def crossing_corners():
    """ss_cold, the locked slow, cold, low-supply corner, then those of CROSSINGS."""
    return ["ss_cold"] + list(corners_of(CROSSINGS))


def chart_figures(work, log, misses):
    """Levels, currents and headroom of one dcchart run; rule misses go to misses."""
    values = chart_values(log)
    _, rows, switches = chart_devices(log)
    (work / "chart.txt").write_text(dcchart(log) + "\n")
    figures = {f"{label} (V)": values[node] for label, node in LEVEL_ROWS}
    figures.update({f"{label} (uA)": abs(values[current_key(device)]) * 1e6 for label, device in CURRENT_ROWS})
    figures["supply current (mA)"] = abs(values["-i(vdd)"]) * 1e3
    conducting = [(m, n) for m, n, d in rows if abs(d["ids"]) * 1e6 > CONDUCTING_UA]
    section = [(m, n) for m, n in conducting if re.match(r"^xdut\.xs[1-4]\.", n)]
    on = [(o, n) for o, n, d in switches if d["vgs"] > ON_VGS]
    for label, group in (("section devices", section), ("all devices", conducting)):
        figures[f"smallest margin, {label} (V)"] = group[0][0]
        figures[f"its device, {label}"] = group[0][1]
        figures[f"{label} under {MIN_MARGIN * 1000:.0f} mV"] = sum(m < MIN_MARGIN for m, _ in group)
    figures["on switches and drivers"] = len(on)
    figures["smallest on overdrive (V)"] = on[0][0]
    figures["its switch"] = on[0][1]
    figures[f"on switches under {MIN_OVERDRIVE * 1000:.0f} mV"] = sum(o < MIN_OVERDRIVE for o, _ in on)
    misses += [f"device {n}: {round(m * 1000)} mV of Vds - Vdsat at rest" for m, n in conducting if m < MIN_MARGIN]
    misses += [f"on switch {n}: {round(o * 1000)} mV of overdrive" for o, n in on if o < MIN_OVERDRIVE]
    return figures


def section_figures(work, log, misses):
    """Each section's fit against its design f0 and Q, and the filter's gains."""
    figures = printed(log)
    for name, fit in sections.fit_all(np.loadtxt(work / "sections.txt")).items():
        figures[f"{name}_f0_mhz"] = fit["f0_mhz"]
        figures[f"{name}_f0_error_pct"] = (fit["f0_mhz"] / fit["f0_design_mhz"] - 1) * 100
        if "q" in fit:
            figures[f"{name}_q"] = fit["q"]
            figures[f"{name}_q_error_pct"] = (fit["q"] / fit["q_design"] - 1) * 100
        figures[f"{name}_gain_db"] = fit["gain_db"]
        figures[f"{name}_excess_deg"] = fit["excess_deg"]
    errors = [figures[f"s{k}_f0_error_pct"] for k in range(1, 5)]
    figures["f0_error_spread_pct"] = max(errors) - min(errors)
    return figures


def gm_figures(work, log, misses):
    """Everything the gm bench prints."""
    figures = printed(log)
    if not figures:
        raise BenchError("gm printed nothing")
    return figures


def op_fallbacks(folder):
    """How many of a run's ngspice logs found the operating point only by ngspice's transient
    fallback, after gmin and source stepping failed: (count, logs)."""
    logs = [log for log in folder.glob("*.log") if log.name != "command.log"]
    return sum("Transient op started" in log.read_text() for log in logs), len(logs)


def trim_rows():
    """The locked rows that judge trim figures: figure -> (row, min, max)."""
    rows = tomllib.loads((ROOT / LOCKED).read_text())["spec"]
    return {r["figure"].split(".", 1)[1]: (r["name"], r.get("min"), r.get("max"))
            for r in rows if r["figure"].startswith("trim.") and ("min" in r or "max" in r)}


def run_trim(corner):
    """The trim bench through signoff sim, one ngspice at a time: (figures, run record)."""
    config = CONFIG if corner in corners_of(LOCKED) else CROSSINGS
    out = f"build/crossings/{corner}/trim"
    command = ["signoff", "sim", config, "trim", "--corner", corner, "-j", "1", "--out", out]
    record = {"command": " ".join(command), "folder": out, "netlist": "not stated by signoff"}
    # signoff exits 1 where a figure misses a row, so the run is judged by its figures
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    said = proc.stdout + proc.stderr
    match = re.search(r"Not a sign-off\. ([^;]+);", said)
    if match:
        record["netlist"] = match.group(1)
    folder = ROOT / out / "spec" / "trim" / corner
    record["fallbacks"] = op_fallbacks(folder)
    log = folder / "command.log"
    text = log.read_text() if log.exists() else said
    figures = printed(text)
    missing = [f for f in TRIM_FIGURES if f not in figures]
    if missing:
        lines = [line for line in text.splitlines() if line.strip()]
        reason = lines[-1] if lines else f"signoff exited {proc.returncode} and said nothing"
        raise BenchError(f"{reason} (no {', '.join(missing)})".replace(f"{ROOT}/", ""), record)
    return figures, record


def run_block(bench, corner, reader):
    """One block bench at one corner in build/crossings: (figures, misses, run record)."""
    record = {"command": f"ngspice -b {bench}.sp (deck benches/blocks/{bench}.sp, header of tools/blocks.py)",
              "folder": f"build/crossings/{corner}/{bench}",
              "netlist": "schematic: cells/*.spice"}
    misses = []
    try:
        work, log = run(bench, corner, "crossings")
        record["fallbacks"] = op_fallbacks(work)
        figures = reader(work, log, misses)
    except (BenchError, sections.MeasureError, OSError, ValueError, KeyError, IndexError) as error:
        reason = f"{type(error).__name__}: {error}"
        record["fallbacks"] = op_fallbacks(ROOT / record["folder"])
        log = ROOT / record["folder"] / "run.log"
        said = [line for line in log.read_text().splitlines() if line.startswith("Error:")] if log.exists() else []
        if said:
            reason += f" ({said[0]})"
        raise BenchError(reason.replace(f"{ROOT}/", ""), record) from error
    return figures, misses, record


def rst_table(head, rows):
    widths = [max(len(row[i]) for row in [head] + rows) for i in range(len(head))]
    rule = " ".join("=" * w for w in widths)
    def line(row):
        return " ".join(f"{cell:{w}s}" for cell, w in zip(row, widths)).rstrip()
    return [rule, line(head), rule] + [line(row) for row in rows] + [rule, ""]


def cell(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def crossings():
    """Every block bench and the trim at ss_cold and each crossing, into doc/crossings.rst."""
    corners = crossing_corners()
    table = corner_table()
    blocks = [("gm", gm_figures), ("dcchart", chart_figures), ("sections", section_figures)]
    results = {}
    commit, changed, digest = state()

    def trims():
        for corner in corners:
            print(f"crossings: trim at {corner}\n", end="", flush=True)
            try:
                figures, record = run_trim(corner)
                results["trim", corner] = (figures, [], record, None)
            except BenchError as error:
                results["trim", corner] = (None, [], error.args[1], error.args[0])

    # the trim's ngspice runs beside the block benches': two at most at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(trims)
        for corner in corners:
            for bench, reader in blocks:
                print(f"crossings: {bench} at {corner}\n", end="", flush=True)
                try:
                    figures, misses, record = run_block(bench, corner, reader)
                    results[bench, corner] = (figures, misses, record, None)
                except BenchError as error:
                    results[bench, corner] = (None, [], error.args[1], error.args[0])
        pending.result()
    moved = state()[2] != digest

    rules = trim_rows()
    for corner in corners:
        figures, misses, _, _ = results["trim", corner]
        for name, (row, low, high) in rules.items():
            value = (figures or {}).get(name)
            if value is not None and (low is not None and value < low or high is not None and value > high):
                misses.append(f"row {row}: {name} = {value:.4g}, outside {low} to {high}")

    out = ["..", "   Generated by tools/blocks.py crossings (make crossings); do not edit by hand.", "",
           "Crossing corners", "================", "",
           "This file is written by ``make crossings`` (``python3 tools/blocks.py crossings``), which",
           "runs outside CI. At ss_cold and at each crossing of the specification's ranges that the",
           "locked corners leave out, it runs each block bench (gm, dcchart and sections, on the",
           "schematic netlists ``cells/*.spice``, one ngspice thread each) and the whole filter's trim",
           f"through ``signoff sim``. The crossing corners are in ``{CROSSINGS}``, which signoff reads",
           f"as a configuration of its own; ss_cold is the locked corner of ``{LOCKED}``.",
           "The trim simulates the drawn sec4 extracted, as every row does; the block benches",
           "use the schematic, where sec4 has no wire loads.",
           "A run that failed is written as failed, with its reason.", "",
           f"Netlists and benches: commit {commit}"
           + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")
           + f" (digest {digest} of the files that the runs read).", ""]
    if moved:
        out += ["**The netlists or benches changed while these runs went on, so the figures below",
                "mix two states: run make crossings again.**", ""]
    out += rst_table(["Corner", "Process", "vdd (V)", "Temp (C)", "Passives", "From"],
                     [[c, table[c]["process"], cell(table[c]["vdd"]), cell(table[c]["temp"]),
                       f"{table[c].get('res', 'typ')} res, {table[c].get('cap', 'typ')} cap",
                       LOCKED if c in corners_of(LOCKED) else CROSSINGS] for c in corners])
    out += ["Rules: every conducting device keeps 50 mV of Vds - Vdsat and every on switch 150 mV of",
            "overdrive (level plan). The dcchart bench holds the circuit at rest, so a device at a",
            "moving node needs its swing on top of the 50 mV; that is not checked here. The trim",
            "figures are judged against the locked rows that name them. A run whose operating point",
            "came only from ngspice's transient fallback, after gmin and source stepping failed, is",
            "marked so: such a point can be a wrong or metastable one.", ""]
    titles = {
        "trim": ("Whole filter trim", "the trim rule, then the response at the chosen codes (benches/trim.py)"),
        "gm": ("Transconductors (gm)", "r_x and node resistances of gm1pf and gm3pf (benches/blocks/gm.sp)"),
        "dcchart": ("DC levels and headroom (dcchart)",
                    "levels, branch currents and headroom at rest, codes 011 and 100 (benches/blocks/dcchart.sp)"),
        "sections": ("Sections (sections)",
                     "each section's fitted f0, Q and gain in the whole filter, codes 011 and 100 "
                     "(benches/blocks/sections.sp)"),
    }
    for bench in ["trim"] + [b for b, _ in blocks]:
        title, about = titles[bench]
        out += [title, "-" * len(title), "", f"{about[0].upper()}{about[1:]}.", ""]
        names = []
        for corner in corners:
            for name in results[bench, corner][0] or {}:
                if name not in names:
                    names.append(name)
        rows = []
        for name in names:
            row = [name]
            for corner in corners:
                figures = results[bench, corner][0]
                row.append("failed" if figures is None else cell(figures[name]) if name in figures else "missing")
            rows.append(row)
        if not rows:
            rows = [["(no figure)"] + ["failed"] * len(corners)]
        out += rst_table(["Figure"] + corners, rows)
        out += ["Runs:", ""]
        for corner in corners:
            _, _, record, reason = results[bench, corner]
            status = f"**failed**: {reason}" if reason else "ran"
            if record.get("fallbacks", (0, 0))[0]:
                status += (", operating point only by ngspice's transient fallback in "
                           "{} of {} simulations".format(*record["fallbacks"]))
            out.append(f"- {corner}: {status}; ``{record['command']}`` in ``{record['folder']}``, "
                       f"{record['netlist']}")
        misses = [f"- {corner}: {miss}" for corner in corners for miss in results[bench, corner][1]]
        if misses:
            out += ["", "Misses:", ""] + misses
        out.append("")
    path = ROOT / "doc" / "crossings.rst"
    path.write_text("\n".join(out))
    print(f"wrote {path.relative_to(ROOT)}")
    if moved:
        print("crossings: the netlists or benches changed during the runs; run again")
    failed = [f"{bench} at {corner}" for (bench, corner), result in results.items() if result[3]]
    if failed:
        print(f"crossings: failed runs: {', '.join(failed)}")


def codes_deck(ctune, rtune, vdd):
    """The code pins' sources for a deck, each bit at 0 or vdd."""
    lines = [f"* codes ctune {ctune:03b}, rtune {rtune:03b}, written by tools/blocks.py"]
    for name, code in (("ctune", ctune), ("rtune", rtune)):
        for bit in range(3):
            lines.append(f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}")
    return "\n".join(lines) + "\n"


def gain(args, revision=None):
    """Each stage's 1 MHz gain inside the filter at the trimmed codes, with its budget terms."""
    ctune, rtune = args.ctune, args.rtune
    if revision and (ctune is None or rtune is None):
        # the trim rule runs through signoff on the filter's own cells, not on revision 3
        ctune, rtune = 0b011, 0b100
        print("gain: revision 3 at the reset codes (the trim rule runs on today's filter only)")
    if ctune is None or rtune is None:
        print(f"gain: trim rule at {args.corner} (signoff sim, extracted sec4)", flush=True)
        figures, record = run_trim(args.corner)
        ctune, rtune = int(figures["ctune_code"]), int(figures["rtune_code"])
        print(f"gain: trimmed codes ctune {ctune:03b}, rtune {rtune:03b}, "
              f"trim gain_db = {figures['gain_db']:.4f} ({record['folder']})")
    vdd = corner_table()[args.corner]["vdd"]
    _, log = run("gain", args.corner, extra={"codes.sp": codes_deck(ctune, rtune, vdd)}, revision=revision)
    values = printed(log)
    if not values:
        sys.exit(f"gain at {args.corner}: nothing printed")
    print(f"gain: schematic netlists, codes ctune {ctune:03b}, rtune {rtune:03b}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# the revision-3 block benches and their corners, for doc/revision3_blocks.rst
REVISION3_BENCHES = [
    ("gm", "Transconductors", "r_x, r_x/R, alpha, T0 and sink margins of gm1pf fed from vref and from "
     "vrl and of gm3pf fed from B1's level (benches/blocks/rev3/gm.sp)"),
    ("node2", "Node 2", "node-2 resistance at rest and at the half-swing peaks, the fold's phase and ratio, "
     "and the margins of the fold, its cascode, the node-2 sink and B2 (benches/blocks/rev3/node2.sp)"),
    ("node2mc", "Node 2 under mismatch", "30 mismatch samples of node 2 at tt: the smallest margins "
     "and node-2 resistances over the samples (benches/blocks/rev3/node2mc.sp)"),
    ("sec1", "S1", "S1 alone into S2's R1 and a gm1pf X node: gain, f0, HD3 at its half swing, levels, "
     "margins and its cmfb loop (benches/blocks/rev3/sec1.sp)"),
    ("outstage", "Output stage", "the +6.02 dB output stage alone into 1 pF and 10 kohm: gain, bandwidth, "
     "HD3 at 400 mVpp, pin level, source resistances, loop and margins (benches/blocks/rev3/outstage.sp)"),
]
REVISION3_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low", "ss_cold_bcs", "ff_cold_wcs"]


def corners_of_bench(bench):
    """The corners a revision-3 bench runs at: the mismatch bench at tt alone."""
    return ["tt"] if bench in MISMATCH_BENCHES else REVISION3_CORNERS


def revision3():
    """Every revision-3 block bench at every corner and crossing, into doc/revision3_blocks.rst."""
    commit, changed, _ = state()
    results = {}
    jobs = [(bench, corner) for bench, _, _ in REVISION3_BENCHES for corner in corners_of_bench(bench)]

    def one(job):
        bench, corner = job
        print(f"revision3: {bench} at {corner}", flush=True)
        try:
            _, log = run(bench, corner, "revision3", revision=REVISION3)
            values = printed(log)
            if not values:
                raise BenchError(f"{bench} at {corner}: nothing printed")
            return job, values, None
        except BenchError as error:
            return job, None, str(error).replace(f"{ROOT}/", "")

    # two ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for job, values, reason in pool.map(one, jobs):
            results[job] = (values, reason)
    out = ["..", "   Generated by tools/blocks.py revision3 (make revision3); do not edit by hand.", "",
           "Revision-3 blocks", "=================", "",
           "Each revision-3 block of ``cells/rev3`` is simulated alone, in its own block bench, with",
           "``cells/rev3`` standing in for the cells of the same name and the rest from ``cells/``",
           "(schematic netlists, one ngspice thread each). These blocks are not wired into the",
           "sections or the top cell yet, so no row of the specification judges them. A run that",
           "failed is written as failed, with its reason.", "",
           f"Netlists and benches: commit {commit}"
           + (f", with uncommitted changes to {', '.join(changed)}" if changed else "") + ".", ""]
    for bench, title, about in REVISION3_BENCHES:
        out += [title, "-" * len(title), "", f"{about[0].upper()}{about[1:]}.", ""]
        corners = corners_of_bench(bench)
        names = []
        for corner in corners:
            for name in results[bench, corner][0] or {}:
                if name not in names:
                    names.append(name)
        rows = [[name] + [("failed" if results[bench, c][0] is None else
                           cell(results[bench, c][0][name]) if name in results[bench, c][0] else "missing")
                          for c in corners] for name in names]
        out += rst_table(["Figure"] + corners, rows or [["(no figure)"] + ["failed"] * len(corners)])
        failed = [f"- {c}: **failed**: {results[bench, c][1]}" for c in corners if results[bench, c][1]]
        if failed:
            out += ["Failed runs:", ""] + failed + [""]
    path = ROOT / "doc" / "revision3_blocks.rst"
    path.write_text("\n".join(out))
    print(f"wrote {path.relative_to(ROOT)}")
    failed = [f"{b} at {c}" for (b, c), (v, r) in results.items() if r]
    if failed:
        print(f"revision3: failed runs: {', '.join(failed)}")


def main():
    if sys.argv[1:] == ["revision3"]:
        revision3()
        return
    if sys.argv[1:] == ["levels"]:
        levels()
        return
    if sys.argv[1:] == ["levels", "--revision", "3"]:
        levels(REVISION3)
        return
    if sys.argv[1:] == ["crossings"]:
        crossings()
        return
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["gm", "sections", "dcchart", "b2", "hd3sec", "gain",
                                          "node2", "node2mc", "sec1", "outstage"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--ctune", type=int, help="gain: capacitor code (default: the trim rule's)")
    ap.add_argument("--rtune", type=int, help="gain: resistor code (default: the trim rule's)")
    ap.add_argument("--revision", choices=["2", "3"], default="2",
                    help="3: the revision-3 blocks of cells/rev3 in place of today's")
    args = ap.parse_args()
    revision = REVISION3 if args.revision == "3" else None
    if args.bench == "gain":
        gain(args, revision)
        return
    work, log = run(args.bench, args.corner, revision=revision)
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
    try:
        main()
    except BenchError as error:
        sys.exit(error.args[0])
