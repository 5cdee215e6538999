#!/usr/bin/env python3
"""hd3: harmonics at 400 mVpp differential output, 25 MHz, at the trimmed codes.

Trim, read the trimmed gain at 25 MHz from one .ac, set the source so that
the output is 400 mVpp differential, run 300 ns of settling and 4 periods,
and take HD2 and HD3 of the differential output by coherent FFT.
"""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import bench, measure  # noqa: E402

TONE = 25e6
OUTPUT_PP = 0.4


def main():
    env = bench.Environment()
    chosen = bench.trim(env)
    freq, response = bench.ac_response(env, chosen["ctune"], chosen["rtune"])
    gain = 10 ** (measure.gain_at(freq, 20 * numpy.log10(numpy.abs(response)), TONE) / 20)
    # pins see the source through 50 ohm: one more iteration corrects the amplitude
    amplitude = OUTPUT_PP / 2 / gain
    for attempt in range(2):
        t, vi, vo = bench.transient(env, f"hd3_{attempt}", "25 MHz tone for harmonics", chosen["ctune"],
                                    chosen["rtune"], [(TONE, amplitude)], stop=300e-9 + 4 / TONE,
                                    step=40e-12, window=(300e-9, 4, TONE, 500))
        out, _ = measure.tone(t, vo, TONE)
        if abs(2 * out - OUTPUT_PP) < 0.01 * OUTPUT_PP:
            break
        amplitude *= OUTPUT_PP / (2 * out)
    levels = measure.harmonics_dbc(t, vo, TONE, orders=(2, 3))
    print(f"* trimmed codes: ctune {chosen['ctune']:03b}, rtune {chosen['rtune']:03b}; "
          f"output {2 * out * 1e3:.1f} mVpp differential")
    print(f"hd3_dbc = {levels[3]:.3f}")
    print(f"hd2_dbc = {levels[2]:.3f}")


if __name__ == "__main__":
    bench.run_bench(main)
