#!/usr/bin/env python3
"""Raw offset of one zero-weighted transistor conversion, then the calibrated offset that the model
with the controller gives on zero-sum images when it carries this sample's offset."""
import os
import statistics
import sys
from pathlib import Path

from column_post import BenchError, read_conversions

import model_bench
import model_parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEIGHT = 2
SEED_BASE = 7100
IMAGE_CONVERSIONS = 64
# The post step has no corner header to run the block decks or the noise deck with. The block terms
# come from a file that the block runs wrote at the corner, and the noise is the noise row's bound,
# the most that a passing column may have.
NOISE_BOUND_LSB = 0.25
# Slots 0 and 1 at 0.7 V and +8/16, slots 2 and 3 at 0.8 V and -7/16: T is zero and P_k is +175,
# -200, -200 and -200 mV, so the image takes other decisions and references than the calibration.
IMAGE_LINES = (0.7, 0.7, 0.8, 0.8, 0.0, 0.0, 0.0, 0.0)
IMAGE_COEFFICIENTS = (8, 8, -7, -7, 0, 0, 0, 0)
# Placing the sample's offset is repeated until the model's zero-weighted result is this close (F units).
PLACEMENT_TOLERANCE = 0.01
PLACEMENT_STEPS = 3
# Where a comparator decision changes, the model's result steps by the mismatch of its adders'
# weights, a few hundredths of F. A target inside such a step is bracketed and halved this often,
# and the nearer side is taken if it lies within PLACEMENT_STEP_BOUND (0.0125 LSB) of the target.
BISECTION_STEPS = 8
PLACEMENT_STEP_BOUND = 0.1


def block_terms_path(corner):
    return CASES / f"model_terms_{corner}.txt"


def sample_result(text):
    """The sample's raw word in LSB and its unquantized zero-weighted result F_0 in eighth-LSB units."""
    conversion = read_conversions(text, 1)[0]
    residue = model_parameters.echoed(text, "residue_v")
    if not 0.0 < residue < 1.8:
        raise BenchError(f"r_8 of {residue} V is off the rails, so the residue was not read")
    return conversion.raw / 8, conversion.raw - conversion.final + 2 * (residue - model_bench.VCM_V) / model_bench.VR_V


def image_line():
    sign, magnitude = model_bench.coefficients_word(IMAGE_COEFFICIENTS)
    return model_bench.convert_line(HEIGHT, sign, magnitude, list(IMAGE_LINES))


def zero_line():
    return model_bench.convert_line(HEIGHT, 0, 0, [0.0] * 8)


def zero_result(folder, values, name):
    """The model's unquantized zero-weighted result with its noise off, in eighth-LSB units."""
    parameters = folder / f"{name}.parameters"
    model_parameters.write_parameters(parameters, values)
    conversions = model_bench.run_model(folder, name, ["noise 0 0", f"calibrate {HEIGHT}", zero_line()], parameters)
    return conversions[0].unquantized


def place_offset(folder, values, target):
    """The block terms with the accumulator's offset at this height moved until the model's
    zero-weighted result is target. An offset at P counts 15/16 in T, since it enters every plane."""
    key = f"offset_h{HEIGHT}"
    placed = dict(values)
    tried = []
    for step in range(PLACEMENT_STEPS + 1):
        name = f"placement_{step}" if step < PLACEMENT_STEPS else "placement_check"
        result = zero_result(folder, placed, name)
        tried.append((placed[key], result))
        if abs(result - target) <= PLACEMENT_TOLERANCE:
            return placed, result
        if step < PLACEMENT_STEPS:
            placed[key] += (target - result) / 8 * model_parameters.LSB_V * 16 / 15
    offset, result = bisect_step(folder, values, target, tried)
    return dict(values, **{key: offset}), result


def bisect_step(folder, values, target, tried):
    """The offset whose result lies nearest target, for a target inside a step of the model's
    transfer: the step is bracketed by the tries of place_offset and halved."""
    key = f"offset_h{HEIGHT}"
    below = [item for item in tried if item[1] < target]
    above = [item for item in tried if item[1] > target]
    if not below or not above:
        raise BenchError(f"the model's zero-weighted result stays at {tried[-1][1]:.4f}, the sample's is {target:.4f}")
    low = max(below, key=lambda item: item[0])
    high = min(above, key=lambda item: item[0])
    if low[0] >= high[0]:
        raise BenchError(f"the model's zero-weighted result falls as its offset rises, near {target:.4f}")
    for step in range(BISECTION_STEPS):
        middle = (low[0] + high[0]) / 2
        result = zero_result(folder, dict(values, **{key: middle}), f"placement_bisect_{step}")
        if abs(result - target) <= PLACEMENT_TOLERANCE:
            return middle, result
        if result < target:
            low = (middle, result)
        else:
            high = (middle, result)
    nearest = min((low, high), key=lambda item: abs(item[1] - target))
    if abs(nearest[1] - target) > PLACEMENT_STEP_BOUND:
        raise BenchError(f"the model's zero-weighted result steps from {low[1]:.4f} to {high[1]:.4f}, "
                         f"across the sample's {target:.4f}")
    print(f"model: the sample's result {target:.4f} lies in a step of the model's transfer from {low[1]:.4f} "
          f"to {high[1]:.4f}; the nearer side is taken")
    return nearest
def calibrated(conversions):
    """Mean output code and mean unquantized residual, in LSB, of the image conversions after the
    calibration. The image's weighted sum is zero, so both are the calibrated offset."""
    if len(conversions) != IMAGE_CONVERSIONS:
        raise BenchError(f"{len(conversions)} conversions after the calibration, {IMAGE_CONVERSIONS} expected")
    offsets = {item.offset for item in conversions}
    if len(offsets) != 1:
        raise BenchError("the offset word changed after the calibration")
    residual = [(item.unquantized - item.offset / 16) / 8 for item in conversions]
    return statistics.fmean(item.result for item in conversions), statistics.fmean(residual)


def image_offset(folder, values, seed):
    """The controller calibrates with the model's noise on, then converts the image 64 times."""
    parameters = folder / "model.parameters"
    model_parameters.write_parameters(parameters, values)
    jobs = [f"noise 1 {seed}", f"calibrate {HEIGHT}"] + [image_line()] * IMAGE_CONVERSIONS
    conversions = model_bench.run_model(folder, "image", jobs, parameters)
    code, residual = calibrated(conversions)
    return code, residual, conversions[0].offset


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        raw, target = sample_result((folder / "run.log").read_text(errors="replace"))
    except (BenchError, model_parameters.ExtractionError, OSError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"sample: raw word {raw:+.4f} LSB, unquantized zero-weighted result {target / 8:+.4f} LSB")
    print(f"raw_lsb = {raw:.4g}")

    try:
        source = block_terms_path(corner)
        values = model_parameters.read_parameters(source)
        values["noise_rms_v"] = model_parameters.noise_per_output(NOISE_BOUND_LSB)
        print(f"model: block terms from {source.relative_to(ROOT)}, written by the block runs at {corner}; "
              f"noise at the noise row's bound of {NOISE_BOUND_LSB} LSB rms; the sample's offset is placed "
              f"at P, and nothing else of the sample reaches the model")
        placed, result = place_offset(folder, values, target)
        seed = SEED_BASE + int(os.environ.get("SIGNOFF_SEED", "0"))
        code, residual, word = image_offset(folder, placed, seed)
    except (BenchError, model_bench.BenchError, model_parameters.ExtractionError, OSError, ValueError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"model: offset_h{HEIGHT} {placed[f'offset_h{HEIGHT}'] * 1e3:+.4f} mV gives a zero-weighted result of "
          f"{result / 8:+.4f} LSB; calibration with noise seed {seed}, offset word {word}")
    print(f"model: {IMAGE_CONVERSIONS} conversions of the zero-sum image, mean code {code:+.4f} LSB, "
          f"mean unquantized residual {residual:+.4f} LSB")
    print(f"calibrated_unquantized_lsb = {abs(residual):.4g}")
    print(f"calibrated_lsb = {abs(code):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
