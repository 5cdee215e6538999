#!/usr/bin/env python3
"""Whole-filter function bench."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import bench, measure  # noqa: E402

PASS = 10e6
STOP = 400e6


def main():
    env = bench.Environment()
    chosen = bench.trim(env)
    # 300 ns settling, then 2 periods of 10 MHz sampled at 25 ps (100 points per 400 MHz period)
    t, vi, vo = bench.transient(env, "function", "10 MHz and 400 MHz tones", chosen["ctune"],
                                chosen["rtune"], [(PASS, 0.1), (STOP, 0.1)], stop=500e-9,
                                step=25e-12, window=(300e-9, 2, PASS, 4000))
    gains = {}
    for f in (PASS, STOP):
        out, _ = measure.tone(t, vo, f)
        inp, _ = measure.tone(t, vi, f)
        gains[f] = 20 * math.log10(out / inp)
    print(f"* trimmed codes: ctune {chosen['ctune']:03b}, rtune {chosen['rtune']:03b}")
    print(f"pass_gain_db = {gains[PASS]:.4f}")
    print(f"stop_atten_db = {gains[PASS] - gains[STOP]:.4f}")


if __name__ == "__main__":
    bench.run_bench(main)
