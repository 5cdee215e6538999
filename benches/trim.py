#!/usr/bin/env python3
"""trim: the trim rule, then the whole filter's response at the chosen codes.

Prints fc_error_pct, fc_untrimmed_error_pct, gd_ripple_pct and gain_db.
fc is read 3.01 dB below the gain at 1 MHz; the ripple is
(max - min)/(max + min) of the group delay over 0.3 fc to fc.
"""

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
