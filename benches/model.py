#!/usr/bin/env python3
"""Model against the transistors."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import bench, measure, model  # noqa: E402

TONE = 25e6
OUTPUT_PP = 0.4


def main():
    env = bench.Environment()
    chosen = bench.trim(env)
    ctune, rtune = chosen["ctune"], chosen["rtune"]
    freq, response = bench.ac_response(env, ctune, rtune, points_per_decade=200)
    fc_tr = measure.corner_frequency(freq, 20 * numpy.log10(numpy.abs(response)))

    params = model.characterise(env, ctune, rtune)
    folder = env.folder / "model"
    mfreq, mresponse = model.model_ac(folder, params)
    mgain = 20 * numpy.log10(numpy.abs(mresponse))
    fc_model = measure.corner_frequency(mfreq, mgain)

    t, vo, out = model.tone_at_output(folder, params, mfreq, mgain, TONE, OUTPUT_PP)
    levels = measure.harmonics_dbc(t, vo, TONE, orders=(2, 3))

    print(f"* trimmed codes: ctune {ctune:03b}, rtune {rtune:03b}")
    print(f"* transistors (this corner, trimmed codes): fc {fc_tr / 1e6:.3f} MHz")
    print(f"* model (Verilog-A, parameters from this run's block simulations): fc {fc_model / 1e6:.3f} MHz,"
          f" 1 MHz gain {measure.gain_at(mfreq, mgain, 1e6):.3f} dB")
    print(f"* model at {2 * out * 1e3:.1f} mVpp differential output, 25 MHz: HD3 {levels[3]:.2f} dBc,"
          f" HD2 {levels[2]:.2f} dBc")
    print(f"transistor_fc_mhz = {fc_tr / 1e6:.4f}")
    print(f"model_fc_mhz = {fc_model / 1e6:.4f}")
    print(f"fc_error_pct = {(fc_model - fc_tr) / fc_tr * 100:.4f}")
    print(f"model_hd3_dbc = {levels[3]:.3f}")
    print(f"model_hd2_dbc = {levels[2]:.3f}")


if __name__ == "__main__":
    bench.run_bench(main)
