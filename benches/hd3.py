#!/usr/bin/env python3
"""HD3 bench."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import bench, measure  # noqa: E402

TONE = 25e6
OUTPUT_PP = 0.4
# the output must reach OUTPUT_PP within this share before the FFT
TOLERANCE = 0.01
ATTEMPTS = 5


def main():
    env = bench.Environment()
    chosen = bench.trim(env)
    freq, response = bench.ac_response(env, chosen["ctune"], chosen["rtune"])
    gain = 10 ** (measure.gain_at(freq, 20 * numpy.log10(numpy.abs(response)), TONE) / 20)
    # scale the source until the output tone reaches 400 mVpp; a filter that compresses
    # before it is a miss, so the bench fails with the level it reached
    amplitude = OUTPUT_PP / 2 / gain
    for attempt in range(ATTEMPTS):
        t, vi, vo = bench.transient(env, f"hd3_{attempt}", "25 MHz tone for harmonics", chosen["ctune"],
                                    chosen["rtune"], [(TONE, amplitude)], stop=300e-9 + 4 / TONE,
                                    step=40e-12, window=(300e-9, 4, TONE, 500))
        out, _ = measure.tone(t, vo, TONE)
        print(f"* attempt {attempt + 1}: source {2 * amplitude * 1e3:.1f} mVpp, output {2 * out * 1e3:.1f} mVpp")
        if abs(2 * out - OUTPUT_PP) < TOLERANCE * OUTPUT_PP:
            break
        if attempt < ATTEMPTS - 1:
            amplitude *= OUTPUT_PP / (2 * out)
    else:
        raise measure.MeasureError(f"the output reached {2 * out * 1e3:.1f} mVpp differential, not "
                                   f"{OUTPUT_PP * 1e3:.0f} mVpp within {TOLERANCE:.0%}, after {ATTEMPTS} "
                                   f"attempts (last source {2 * amplitude * 1e3:.1f} mVpp)")
    levels = measure.harmonics_dbc(t, vo, TONE, orders=(2, 3))
    print(f"* trimmed codes: ctune {chosen['ctune']:03b}, rtune {chosen['rtune']:03b}; "
          f"output {2 * out * 1e3:.1f} mVpp differential")
    print(f"hd3_dbc = {levels[3]:.3f}")
    print(f"hd2_dbc = {levels[2]:.3f}")


if __name__ == "__main__":
    bench.run_bench(main)
