#!/usr/bin/env python3
"""Command benches of the column model: ramp, haar and agree.

Each one runs the block decks for the model's parameters at signoff's corner, then the
controller with the model in Icarus, and prints its figures. agree also runs the transistor
column on three vectors.
"""
import csv
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column_post  # noqa: E402
import make_vectors  # noqa: E402
import model_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "rtl" / "model_bench.vvp"
CASES = ROOT / "tests" / "cases"

VCM_V = 0.85
VR_V = 0.4
LSB_V = 2 * VR_V / 256
FULL_COEFFICIENT = 15
# The ramp runs 8 LSB past both ends, so that a gain error of a few percent still reaches every code.
RAMP_LOW_LSB = -136.0 + 1 / 16
RAMP_HIGH_LSB = 136.0 + 1 / 16
RAMP_STEPS_PER_LSB = 8
CODE_LOW = -128
CODE_HIGH = 127
TRANSITIONS = CODE_HIGH - CODE_LOW
# The smallest and the largest Cf; INL comes from the adders and comparators, which every height shares
RAMP_HEIGHTS = (0, 3)
HAAR_HEIGHT = 1
HAAR_PEAK_LSB = 120.0
HAAR_SEED = 20261
CALIBRATION_CONVERSIONS = 16
AGREE_HEIGHTS = (2, 0)

# Height codes and noise that each bench's model needs from the block runs
BLOCK_RUNS = {"ramp": (RAMP_HEIGHTS, False), "haar": ((HAAR_HEIGHT,), True), "agree": (AGREE_HEIGHTS, False)}
OFFSET_CONVERSIONS = 64

LINE = re.compile(r"(?<![A-Za-z_])conversion\s+(\d+)\s+(calibration|measure)\s+raw\s+(-?\d+)\s+final\s+(-?\d+)"
                  r"\s+result\s+(-?\d+)\s+offset\s+(-?\d+)\s+residue\s+(\S+)")


class BenchError(Exception):
    pass


@dataclass
class Conversion:
    index: int
    calibration: bool
    raw: int
    final: int
    result: int
    offset: int
    residue: float

    @property
    def unquantized(self):
        """F in eighth-LSB units: the decisions without d_f, plus r_8 read against VCM."""
        return self.raw - self.final + 2 * (self.residue - VCM_V) / VR_V


# Model runs

def convert_line(height, sign, magnitude, differences, force_mid=0):
    if len(differences) != 8:
        raise BenchError("a conversion needs eight line differences")
    return (f"convert {force_mid} {height} {sign:02x} {magnitude:08x} "
            + " ".join(f"{value:.9f}" for value in differences))


def coefficients_word(coefficients):
    sign = sum(1 << slot for slot, value in enumerate(coefficients) if value < 0)
    magnitude = sum(abs(value) << (4 * slot) for slot, value in enumerate(coefficients))
    return sign, magnitude


def read_conversions(text):
    conversions = []
    for line in text.splitlines():
        if re.search(r"(?<![A-Za-z_])conversion\s+\d", line):
            match = LINE.search(line)
            if not match:
                raise BenchError(f"unreadable conversion line: {line[-200:]!r}")
            try:
                residue = float(match[7])
            except ValueError:
                raise BenchError(f"unreadable residue in {line!r}") from None
            conversions.append(Conversion(int(match[1]), match[2] == "calibration", int(match[3]), int(match[4]),
                                          int(match[5]), int(match[6]), residue))
    if [item.index for item in conversions] != list(range(len(conversions))):
        raise BenchError("the model's conversions are missing or out of order")
    return conversions


def run_model(folder, name, jobs, parameters):
    """Runs the controller with the model over a conversion list, and returns the measured conversions."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs_path = folder / f"{name}.jobs"
    jobs_path.write_text("\n".join(jobs) + "\n")
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is not built (make build)")
    done = subprocess.run(["vvp", "-N", str(MODEL), f"+jobs+{jobs_path}", f"+parameters+{parameters}"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model run {name} failed, see {folder / (name + '.log')}")
    conversions = read_conversions(done.stdout)
    expected = sum(1 for job in jobs if job.startswith("convert")) + \
        CALIBRATION_CONVERSIONS * sum(1 for job in jobs if job.startswith("calibrate"))
    if len(conversions) != expected:
        raise BenchError(f"the model run {name} gave {len(conversions)} conversions, {expected} were asked for")
    return [item for item in conversions if not item.calibration]


# INL

def ramp_points(low=RAMP_LOW_LSB, high=RAMP_HIGH_LSB, steps=RAMP_STEPS_PER_LSB):
    count = int(round((high - low) * steps))
    return [low + index / steps for index in range(count + 1)]


def ramp_jobs(height, targets):
    """One pixel difference on every active slot at 15/16, signed to follow T."""
    rows = 2 ** height
    jobs = ["noise 0 0", f"calibrate {height}"]
    for target in targets:
        difference = abs(target) * LSB_V * 2 / (FULL_COEFFICIENT / 16)
        coefficients = [(-FULL_COEFFICIENT if target < 0 else FULL_COEFFICIENT) if slot < rows else 0
                        for slot in range(8)]
        sign, magnitude = coefficients_word(coefficients)
        jobs.append(convert_line(height, sign, magnitude, [difference if slot < rows else 0.0 for slot in range(8)]))
    return jobs


def transitions(targets, codes):
    """Transition level of each code that the ramp crosses, by the code-density count.

    With a uniform ramp, the number of points below code c places its transition half a step
    before the first point at or above it, whatever the order of the codes."""
    if len(targets) != len(codes) or len(targets) < 3:
        raise BenchError("a ramp needs matching targets and codes, at least three")
    step = (targets[-1] - targets[0]) / (len(targets) - 1)
    if step <= 0 or any(abs(targets[index + 1] - targets[index] - step) > 1e-6 * abs(step)
                        for index in range(len(targets) - 1)):
        raise BenchError("the ramp is not uniform and rising")
    levels = {}
    for code in range(min(codes) + 1, max(codes) + 1):
        below = sum(1 for value in codes if value < code)
        levels[code] = targets[0] + (below - 0.5) * step
    return levels


def inl(levels):
    """Worst deviation of the transitions from the line through the first and last, in LSB,
    and the worst deviation from the ideal transitions at c - 1/2."""
    if len(levels) < 2:
        raise BenchError("a ramp must cross at least two transitions")
    first, last = min(levels), max(levels)
    slope = (levels[last] - levels[first]) / (last - first)
    if slope <= 0:
        raise BenchError("the ramp's transitions do not rise")
    worst = max(abs(levels[code] - (levels[first] + slope * (code - first))) / slope for code in levels)
    ideal = max(abs(levels[code] - (code - 0.5)) for code in levels)
    return worst, ideal


# Haar transform

def haar_jobs(image):
    """Low and high coefficient of each vertical pair of pixels at H = 2, full coefficients."""
    jobs, exact = [], []
    rows = 2 ** HAAR_HEIGHT
    gain = 1 / (2 * rows) * FULL_COEFFICIENT / 16
    for column in range(len(image[0])):
        for pair in range(0, len(image) - 1, 2):
            top, bottom = (pixel_difference(image[pair][column]), pixel_difference(image[pair + 1][column]))
            lines = [top, bottom] + [0.0] * 6
            for coefficients in ([FULL_COEFFICIENT, FULL_COEFFICIENT], [FULL_COEFFICIENT, -FULL_COEFFICIENT]):
                sign, magnitude = coefficients_word(coefficients + [0] * 6)
                jobs.append(convert_line(HAAR_HEIGHT, sign, magnitude, lines))
                exact.append(gain * (top + (bottom if coefficients[1] > 0 else -bottom)) / LSB_V)
    return jobs, exact


def pixel_difference(value):
    return 0.8 * value / 255


def psnr(codes, exact, peak=HAAR_PEAK_LSB):
    if len(codes) != len(exact) or not codes:
        raise BenchError("PSNR needs one code for each exact coefficient")
    error = sum((code - value) ** 2 for code, value in zip(codes, exact)) / len(codes)
    if error == 0:
        return math.inf
    return 10 * math.log10(peak ** 2 / error)


def read_image(path):
    try:
        with open(path, newline="") as handle:
            image = [[int(value) for value in row] for row in csv.reader(handle) if row]
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not image or len(image) % 2 or any(len(row) != len(image[0]) for row in image):
        raise BenchError(f"{path}: the image must have an even number of equal rows")
    if any(not 0 <= value <= 255 for row in image for value in row):
        raise BenchError(f"{path}: pixel values must lie in 0 to 255")
    return image


# Agreement

def model_errors(conversions, targets, references=None):
    """Unquantized error (F - F_0)/8 - T/LSB of each conversion after the first, zero-weighted one.

    F_0 is the first conversion's, or that of the conversion whose index references gives."""
    if len(conversions) != len(targets) or len(conversions) < 2:
        raise BenchError("the agreement needs the zero-weighted conversion and at least one more")
    references = references or [0] * len(conversions)
    if len(references) != len(conversions):
        raise BenchError("one reference is needed for each conversion")
    return [(item.unquantized - conversions[reference].unquantized) / 8 - target
            for item, target, reference in zip(conversions[1:], targets[1:], references[1:])]


def agreement(model, transistor):
    """Worst difference of the unquantized error over the vectors, with its vector's name."""
    if set(model) != set(transistor) or not model:
        raise BenchError("model and transistors must give errors for the same vectors")
    name = max(model, key=lambda key: abs(model[key] - transistor[key]))
    return abs(model[name] - transistor[name]), name


def pick_vectors(selection):
    """Rows of the column benches' vector tables, by (table, name)."""
    picked = []
    for table, name in selection:
        with open(CASES / table, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row["name"] == name]
        if len(rows) != 1:
            raise BenchError(f"{table} has {len(rows)} vectors named {name}")
        row = rows[0]
        picked.append((row["name"], int(row["height"]), int(row["force_mid"]),
                       [int(row[f"c{slot}"]) for slot in range(8)], [float(row[f"i{slot}"]) for slot in range(8)]))
    return picked


# The H = 1 pair reads the smallest Cf, where the accumulator's gain is most exposed.
AGREE_VECTORS = (("column_vectors.csv", "zero"), ("column_random_vectors.csv", "random1"),
                 ("column_full_vectors.csv", "full_positive"), ("column_heights_vectors.csv", "zero_h1"),
                 ("column_heights_vectors.csv", "full_positive_h1"))
AGREE_ROUNDED = "full_positive_h1"


def transistor_column(folder, header, netlist, vectors):
    """The column rig over the vectors; returns the controller's conversions, the waveforms and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "column_vectors.hex").write_text("\n".join(make_vectors.hex_lines(vectors)) + "\n")
    (folder / "pixels.inc").write_text("\n".join(make_vectors.pixel_sources(
        vectors, model_parameters.START_NS * 1e-9)) + "\n")
    rig = model_parameters.absolute_includes((ROOT / "benches" / "column_rig.inc").read_text(), ROOT / "benches",
                                             drop_circuits=False)
    rig = re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./controller.vvp"]', rig)
    stop = model_parameters.START_NS + len(vectors) * 100 * model_parameters.PHASE_NS + 150
    waves = ("v(colr) v(cols) v(xcol.p) v(xcol.u) v(xcol.r) v(acc_fo_v) v(vdda) v(vrefp) v(vcm) v(vrefn) "
             "i(vdda) i(vrefp0) i(vcm0) i(vrefn0)")
    deck = f"""agree: bench pixel, readout column and controller in d_cosim
.include {header}
.include {netlist}
{rig}
.include {folder / 'pixels.inc'}

.control
set num_threads=1
save {waves}
tran 1n {stop:.0f}n 0 20n
wrdata column.dat {waves}
.endc
.end
"""
    log, cpu = model_parameters.run_deck(folder, deck)
    conversions = column_post.read_conversions(log, len(vectors))
    waves_read = column_post.read_waves(folder / "column.dat")
    return conversions, waves_read, cpu


def transistor_errors(conversions, waves, vectors):
    """Delivered differences, and the rounded and unquantized errors of each vector, as the column
    bench takes them: each vector against the zero-weighted conversion of its height."""
    start = column_post.first_conversion_start(waves)
    table = [column_post.Vector(*vector[:2], bool(vector[2]), *vector[3:]) for vector in vectors]
    codes, picked = column_post.results(table, conversions)
    levels = column_post.unquantized_levels(conversions, waves, start)
    differences, rounded, errors = [], [], []
    for index, vector in enumerate(vectors):
        rows = 2 ** vector[1]
        delivered = []
        for slot in range(8):
            moment = column_post.phase_end(start, index, 2 * slot + 1)
            delivered.append(column_post.at(waves, "colr", moment) - column_post.at(waves, "cols", moment)
                             if slot < rows else 0.0)
        differences.append(delivered)
        target = ideal_lsb(vector, delivered)
        rounded.append(abs(codes[index] - target))
        errors.append((levels[index] - levels[picked[index]]) / 8 - target)
    return differences, rounded, errors, picked


def ideal_lsb(vector, differences):
    rows = 2 ** vector[1]
    return sum(vector[3][slot] / 16 * differences[slot] for slot in range(rows)) / (2 * rows) / LSB_V


# Benches

def crossed(levels):
    """How many of the 255 transitions between -128 and 127 a ramp crossed."""
    return sum(1 for code in levels if CODE_LOW < code <= CODE_HIGH)


def bench_ramp(folder, parameters):
    targets = ramp_points()
    worst, worst_ideal, heights = 0.0, 0.0, {}
    for height in RAMP_HEIGHTS:
        conversions = run_model(folder, f"ramp_h{height}", ramp_jobs(height, targets), parameters)
        levels = transitions(targets, [item.result for item in conversions])
        value, ideal = inl(levels)
        heights[height] = (value, ideal, crossed(levels))
        worst, worst_ideal = max(worst, value), max(worst_ideal, ideal)
    for height, (value, ideal, count) in heights.items():
        print(f"ramp at h = {height}: {count} of {TRANSITIONS} transitions crossed, INL {value:.4f} LSB, "
              f"worst distance from the ideal transitions {ideal:.4f} LSB")
    short = [height for height, (_, _, count) in heights.items() if count < TRANSITIONS]
    if short:
        raise BenchError(f"the ramp at h = {', '.join(map(str, short))} did not cross every transition, "
                         "so its INL covers part of the range")
    print(f"transition_error_lsb = {worst_ideal:.6g}")
    print(f"inl_lsb = {worst:.6g}")


def bench_haar(folder, parameters):
    image = read_image(folder / "haar_image.csv")
    jobs, exact = haar_jobs(image)
    jobs = [f"noise 1 {HAAR_SEED}", f"calibrate {HAAR_HEIGHT}"] + jobs
    conversions = run_model(folder, "haar", jobs, parameters)
    codes = [item.result for item in conversions]
    worst = max(abs(code - value) for code, value in zip(codes, exact))
    print(f"haar: {len(image[0])} x {len(image)} image, {len(codes)} coefficients, worst error {worst:.3f} LSB")
    print(f"psnr_db = {psnr(codes, exact):.6g}")


def agree_jobs(vectors, differences):
    """The model's list: noise off, and a calibration wherever the height changes, as the controller does."""
    jobs, height = ["noise 0 0"], None
    for vector, delivered in zip(vectors, differences):
        if vector[1] != height:
            height = vector[1]
            jobs.append(f"calibrate {height}")
        sign, magnitude = coefficients_word(vector[3])
        jobs.append(convert_line(vector[1], sign, magnitude, delivered, vector[2]))
    return jobs


def bench_agree(folder, parameters, header, netlist):
    vectors = pick_vectors(AGREE_VECTORS)
    if sorted({vector[1] for vector in vectors}) != sorted(AGREE_HEIGHTS):
        raise BenchError(f"the agreement vectors must be at height codes {AGREE_HEIGHTS}, as the block runs")
    conversions, waves, cpu = transistor_column(folder / "column", header, netlist, vectors)
    differences, rounded, transistor, picked = transistor_errors(conversions, waves, vectors)
    print(f"transistor conversions: {cpu:.1f} CPU-seconds")

    model = model_errors(run_model(folder, "agree", agree_jobs(vectors, differences), parameters),
                         [ideal_lsb(vector, delivered) for vector, delivered in zip(vectors, differences)], picked)
    # The zero-weighted references read zero by construction, so they are left out.
    signals = [index for index in range(1, len(vectors)) if picked[index] != index]
    names = [vectors[index][0] for index in signals]
    model = [model[index - 1] for index in signals]
    for name, model_error, index in zip(names, model, signals):
        print(f"vector {name:16s} unquantized error: model {model_error:+.4f} LSB, transistors "
              f"{transistor[index]:+.4f} LSB, difference {model_error - transistor[index]:+.4f} LSB; "
              f"transistors rounded {rounded[index]:.4f} LSB")
    delta, name = agreement(dict(zip(names, model)), {vectors[index][0]: transistor[index] for index in signals})
    index = [vector[0] for vector in vectors].index(AGREE_ROUNDED)
    print(f"worst vector: {name}")
    print(f"delta_lsb = {delta:.6g}")
    print(f"error_h1_unquantized_lsb = {abs(transistor[index]):.6g}")
    print(f"error_h1_lsb = {rounded[index]:.6g}")


def main(argv):
    """model_bench.py ramp|haar|agree [--parameters FILE]; a given file skips the block runs (ramp and haar)."""
    if len(argv) not in (2, 4) or argv[1] not in ("ramp", "haar", "agree") or (len(argv) == 4 and argv[2] != "--parameters"):
        print("usage: model_bench.py ramp|haar|agree [--parameters FILE]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        if len(argv) == 4:
            folder, header, netlist = Path(os.environ.get("SIGNOFF_DIR", ".")), None, None
            parameters, block_cpu = Path(argv[3]).resolve(), 0.0
            model_parameters.read_parameters(parameters)
            if bench == "agree":
                raise BenchError("agree runs the transistors, so it needs signoff's corner, not a parameter file")
        else:
            folder, header, netlist = model_parameters.environment()
            heights, noise = BLOCK_RUNS[bench]
            values, block_cpu, skipped = model_parameters.extract(folder / "blocks", header, netlist, heights, noise)
            heading = [f"column model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}"]
            if skipped:
                heading.append(f"left ideal for the {bench} bench, which does not use them: {', '.join(skipped)}")
            parameters = folder / "model.parameters"
            model_parameters.write_parameters(parameters, values, heading)
        if bench == "ramp":
            bench_ramp(folder, parameters)
        elif bench == "haar":
            subprocess.run([sys.executable, str(CASES / "haar_image.py"), str(folder / "haar_image.csv")], check=True)
            bench_haar(folder, parameters)
        else:
            bench_agree(folder, parameters, header, netlist)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (BenchError, column_post.BenchError, model_parameters.ExtractionError, OSError, ValueError,
            subprocess.CalledProcessError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    total = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
