#!/usr/bin/env python3
"""Model HD2 under mismatch."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reefdelay import bench, measure, model  # noqa: E402

TONE = 25e6
OUTPUT_PP = 0.4


def main():
    env = bench.Environment()
    params = model.characterise(env, bench.CTUNE_RESET, bench.RTUNE_RESET)
    folder = env.folder / "model"
    freq, response = model.model_ac(folder, params)
    gain = 20 * numpy.log10(numpy.abs(response))
    t, vo, out = model.tone_at_output(folder, params, freq, gain, TONE, OUTPUT_PP)
    levels = measure.harmonics_dbc(t, vo, TONE, orders=(2, 3))
    a2 = ", ".join(f"{name} {params[name]['a2']:.4g}" for name in ("s1", "s2", "s3", "s4", "ob"))
    print(f"* model (Verilog-A, parameters from this sample's block simulations at ctune"
          f" {bench.CTUNE_RESET:03b}, rtune {bench.RTUNE_RESET:03b}): a2 per block (1/V): {a2}")
    print(f"* model at {2 * out * 1e3:.1f} mVpp differential output, 25 MHz")
    print(f"hd2_dbc = {levels[2]:.3f}")
    print(f"model_hd3_dbc = {levels[3]:.3f}")


if __name__ == "__main__":
    bench.run_bench(main)
