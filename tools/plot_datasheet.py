#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import pathlib
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def trimmed(folder):
    log = (folder / "command.log").read_text()
    codes = [re.search(rf"^{name} = (\d+)", log, re.M) for name in ("ctune_code", "rtune_code")]
    if not all(codes):
        raise SystemExit(f"{folder}: no trimmed codes in command.log")
    ctune, rtune = (int(c.group(1)) for c in codes)
    table = measure.read_table(folder / f"ac_c{ctune}_r{rtune}.txt", 6)
    freq = table[:, 0]
    response = (table[:, 4] + 1j * table[:, 5]) / (table[:, 1] + 1j * table[:, 2])
    return ctune, rtune, freq, response


def response_plot(spec, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner in CORNERS:
        folder = spec / "trim" / corner
        if not folder.is_dir():
            raise SystemExit(f"{folder}: missing; the run must hold the trim bench at {corner}")
        ctune, rtune, freq, response = trimmed(folder)
        gain = 20 * numpy.log10(numpy.abs(response))
        delay = measure.group_delay(freq, numpy.unwrap(numpy.angle(response)))
        fc = measure.corner_frequency(freq, gain)
        name = f"{corner} ({ctune:03b}/{rtune:03b}), fc {fc / 1e6:.1f} MHz"
        top.semilogx(freq / 1e6, gain, label=name)
        band = freq <= 2 * fc
        bottom.semilogx(freq[band] / 1e6, delay[band] * 1e9)
    top.set_ylim(-80, 8)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7)
    bottom.axvspan(30, 100, color="grey", alpha=0.12)
    bottom.set_ylabel("group delay (ns)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.grid(True, which="both", alpha=0.3)
    top.set_title(f"trim bench at the trimmed codes (ctune/rtune), extracted sec4\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def offset_plot(spec, label, out):
    values = []
    for log in sorted((spec / "offset").glob("tt_sample_*/run.log")):
        match = re.search(r"^vos_mv = (\S+)", log.read_text(), re.M)
        if not match:
            raise SystemExit(f"{log}: no vos_mv line")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise SystemExit(f"{spec / 'offset'}: {len(values)} samples, the mismatch run needs more")
    values = numpy.array(values)
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    axis.hist(values, bins=12, color="tab:blue", alpha=0.8)
    mean, sigma = values.mean(), values.std(ddof=1)
    for x in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(x, color="k", ls="--", lw=0.8)
    for x in (-15, 15):
        axis.axvline(x, color="tab:red", lw=0.8)
    axis.set_xlabel("output offset (mV, differential)")
    axis.set_ylabel("samples")
    axis.set_title(f"offset bench, tt, {values.size} mismatch samples: mean {mean:+.2f} mV, "
                   f"sigma {sigma:.2f} mV\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=pathlib.Path, help="a signoff run's spec folder")
    parser.add_argument("label", help="the run, as the plots name it (e.g. '.ci/run at commit abc1234')")
    args = parser.parse_args()
    response_plot(args.spec, args.label, ROOT / "doc" / "response_corners.png")
    offset_plot(args.spec, args.label, ROOT / "doc" / "offset_histogram.png")


if __name__ == "__main__":
    main()
