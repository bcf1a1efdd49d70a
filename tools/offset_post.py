#!/usr/bin/env python3
"""Raw offset of a single zero-weighted conversion, in LSB, from the controller's line, then the
calibrated offset of the model with the controller on this sample's raw offset."""
import os
import statistics
import sys
from pathlib import Path

from column_post import BenchError, read_conversions

import model_bench
import model_parameters

HEIGHT = 2
SEED_BASE = 7100
# The post step has no corner header to run the noise deck with, so the model takes the noise
# row's bound, the most noise that a passing column may have.
NOISE_BOUND_LSB = 0.25


def raw_lsb(text):
    return read_conversions(text, 1)[0].raw / 8


def calibration_parameters(raw_offset_lsb):
    """Ideal model whose zero-weighted conversion reads raw_offset_lsb, with the bound's noise.

    The offset sits at P in every bit plane, which weights it by 1/2 + 1/4 + 1/8 + 1/16."""
    values = dict(model_parameters.IDEAL)
    for height in range(4):
        values[f"offset_h{height}"] = raw_offset_lsb * model_parameters.LSB_V * 16 / 15
    values["noise_rms_v"] = model_parameters.noise_per_output(NOISE_BOUND_LSB)
    return values


def calibration_jobs(seed):
    zero = model_bench.convert_line(HEIGHT, 0, 0, [0.0] * 8)
    return [f"noise 1 {seed}", f"calibrate {HEIGHT}"] + [zero] * model_bench.OFFSET_CONVERSIONS


def calibrated(conversions):
    """Mean output code and mean unquantized residual, in LSB, of the conversions after calibration."""
    if len(conversions) != model_bench.OFFSET_CONVERSIONS:
        raise BenchError(f"{len(conversions)} conversions after the calibration, "
                         f"{model_bench.OFFSET_CONVERSIONS} expected")
    offsets = {item.offset for item in conversions}
    if len(offsets) != 1:
        raise BenchError("the offset word changed after the calibration")
    residual = [(item.unquantized - item.offset / 16) / 8 for item in conversions]
    return statistics.fmean(item.result for item in conversions), statistics.fmean(residual)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        value = raw_lsb((folder / "run.log").read_text(errors="replace"))
    except (BenchError, OSError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"raw_lsb = {value:.4g}")

    try:
        seed = SEED_BASE + int(os.environ.get("SIGNOFF_SEED", "0"))
        parameters = folder / "model.parameters"
        model_parameters.write_parameters(parameters, calibration_parameters(value),
                                          [f"ideal column model with the raw offset {value:.4g} LSB"])
        conversions = model_bench.run_model(folder, "calibration", calibration_jobs(seed), parameters)
        code, residual = calibrated(conversions)
    except (BenchError, model_bench.BenchError, model_parameters.ExtractionError, OSError, ValueError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"model: calibration with noise seed {seed}, offset word {conversions[0].offset}, "
          f"mean unquantized residual {residual:+.4f} LSB")
    print(f"calibrated_unquantized_lsb = {abs(residual):.4g}")
    print(f"calibrated_lsb = {abs(code):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
