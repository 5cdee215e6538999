#!/usr/bin/env python3
"""Trim bench."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import bench, measure  # noqa: E402


def main():
    env = bench.Environment()
    chosen = bench.trim(env)
    freq, response = bench.ac_response(env, chosen["ctune"], chosen["rtune"], points_per_decade=200)
    gain = 20 * numpy.log10(numpy.abs(response))
    fc = measure.corner_frequency(freq, gain)
    ripple = measure.group_delay_ripple(freq, numpy.unwrap(numpy.angle(response)), fc)
    print(f"* trimmed codes: ctune {chosen['ctune']:03b}, rtune {chosen['rtune']:03b}")
    print(f"ctune_code = {chosen['ctune']}")
    print(f"rtune_code = {chosen['rtune']}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"fc_error_pct = {(fc - bench.FC_TARGET) / bench.FC_TARGET * 100:.4f}")
    print(f"fc_untrimmed_error_pct = {(chosen['fc_untrimmed'] - bench.FC_TARGET) / bench.FC_TARGET * 100:.4f}")
    print(f"gd_ripple_pct = {ripple * 100:.4f}")
    print(f"gain_db = {measure.gain_at(freq, gain, 1e6):.4f}")


if __name__ == "__main__":
    bench.run_bench(main)
