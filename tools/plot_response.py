#!/usr/bin/env python3
"""Response plot of a trim run."""

import pathlib
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py TRIM_RUN_FOLDER OUT.png")
    folder, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])

    # find the trimmed codes
    log = (folder / "command.log").read_text()
    codes = {}
    for name in ("ctune_code", "rtune_code"):
        match = re.search(rf"^{name} = (\d+)", log, re.MULTILINE)
        if not match:
            sys.exit(f"{folder}: no {name} in command.log")
        codes[name] = int(match.group(1))
    print(f"plotting ctune {codes['ctune_code']:03b}, rtune {codes['rtune_code']:03b} from {folder}")

    # response and group delay
    table = measure.read_table(folder / f"ac_c{codes['ctune_code']}_r{codes['rtune_code']}.txt", 6)
    freq = table[:, 0]
    response = (table[:, 4] + 1j * table[:, 5]) / (table[:, 1] + 1j * table[:, 2])
    gain = 20 * numpy.log10(numpy.abs(response))
    delay = measure.group_delay(freq, numpy.unwrap(numpy.angle(response)))
    fc = measure.corner_frequency(freq, gain)

    # draw
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    top.semilogx(freq / 1e6, gain)
    top.axvline(fc / 1e6, color="grey", linestyle=":")
    top.set_ylim(-80, 5)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    band = freq <= 2 * fc
    bottom.semilogx(freq[band] / 1e6, delay[band] * 1e9)
    bottom.axvspan(0.3 * fc / 1e6, fc / 1e6, color="grey", alpha=0.15)
    bottom.set_ylabel("group delay (ns)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.grid(True, which="both", alpha=0.3)
    cells = (folder / "cells.spice").read_text()
    netlist = "extracted sec4, other cells schematic" if "extracted by" in cells else "schematic netlist"
    top.set_title(f"bench trim, corner tt, {netlist}; fc {fc / 1e6:.1f} MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
