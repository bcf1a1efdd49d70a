#!/usr/bin/env python3
"""Figures of the column bench from the controller's conversion lines and the saved waveforms."""
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASE_S = 1 / 5.2e6
PHASES = 100
LSB_V = 0.8 / 256
VR_V = 0.4
VCM_V = 0.85
SETTLE_S = 2e-9
CYCLE_START = [16, 33, 50, 67, 73, 79, 85, 91]
FINAL_PHASE = 97
ERROR_LIMIT_LSB = 1.5
WAVES = ["time", "colr", "cols", "p", "u", "r", "acc_fo", "vdda", "vrefp", "vcm", "vrefn",
         "i_vdda", "i_vrefp", "i_vcm", "i_vrefn"]
# ngspice's progress output can share a line with the controller's, so a line is searched, not matched
LINE = re.compile(r"(?<![A-Za-z_])conversion\s+(\d+)\s+raw\s+(-?\d+)\s+final\s+(-?\d+)\s+result\s+(-?\d+)\s+offset\s+(-?\d+)\b")


class BenchError(Exception):
    pass


@dataclass
class Vector:
    name: str
    height: int
    force_mid: bool
    coefficients: list
    photocurrents: list


@dataclass
class Conversion:
    index: int
    raw: int
    final: int
    result: int
    offset: int


def read_vectors(path):
    vectors = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                vectors.append(Vector(row["name"], int(row["height"]), row["force_mid"] == "1",
                                      [int(row[f"c{slot}"]) for slot in range(8)],
                                      [float(row[f"i{slot}"]) for slot in range(8)]))
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"{path}: bad vector row {row}: {error}") from None
    if not vectors:
        raise BenchError(f"{path}: no vectors")
    return vectors


def read_conversions(text, count):
    """The controller's line for each conversion 0..count-1, in order."""
    found = {}
    for line in text.splitlines():
        if re.search(r"(?<![A-Za-z_])conversion\s+\d", line):
            match = LINE.search(line)
            if not match:
                raise BenchError(f"unreadable conversion line: {line[-200:]!r}")
            index, raw, final, result, offset = map(int, match.groups())
            found[index] = Conversion(index, raw, final, result, offset)
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise BenchError(f"no conversion line for {missing}")
    return [found[index] for index in range(count)]


def read_cpu_seconds(text):
    match = re.search(r"(?m)^ngspice cpu seconds ([0-9.]+)\s*$", text)
    if not match:
        raise BenchError("no CPU time in the log")
    return float(match[1])


def read_waves(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (len(WAVES) - 1):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * (len(WAVES) - 1)}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not numbers")
    # wrdata repeats the time before every vector
    waves = {"time": data[:, 0]}
    for position, name in enumerate(WAVES[1:]):
        waves[name] = data[:, 2 * position + 1]
    return waves


def first_conversion_start(waves):
    """Phase 0 of conversion 0, one phase before Cf's far plate first goes to the output.

    acc_fo is low under reset and in phase 0 (the Cf reset), and rises at the start of phase 1."""
    half = 0.5 * np.max(waves["vdda"])
    high = waves["acc_fo"] > half
    if not np.any(high):
        raise BenchError("Cf never reached the output, so no conversion started")
    return float(waves["time"][np.argmax(high)]) - PHASE_S


def at(waves, name, time):
    if time < waves["time"][0] or time > waves["time"][-1]:
        raise BenchError(f"{name} asked at {time:.4g} s, outside the simulated time")
    return float(np.interp(time, waves["time"], waves[name]))


def phase_end(start, conversion, phase):
    return start + ((conversion * PHASES) + phase + 1) * PHASE_S - SETTLE_S


def ideal_lsb(vector, differences):
    """T / LSB for the delivered pixel differences."""
    rows = 2 ** vector.height
    gain = 1 / (2 * rows)
    total = sum(vector.coefficients[slot] / 16 * differences[slot] for slot in range(rows))
    return gain * total / LSB_V


def unquantized(conversion, residue):
    return conversion.raw - conversion.final + 2 * (residue - VCM_V) / VR_V


def references(vectors):
    """Index of the zero-weighted conversion that each vector is read against, the latest at its height.

    The offset depends on Cf, so a vector list that changes height gives each height its own
    zero-weighted conversion, as the controller's calibration after a height change would."""
    latest, picked = {}, []
    for index, vector in enumerate(vectors):
        if not any(vector.coefficients):
            latest[vector.height] = index
        if vector.height not in latest:
            raise BenchError(f"vector {vector.name} has no zero-weighted conversion at its height before it")
        picked.append(latest[vector.height])
    return picked


def rounded_result(raw, reference_raw):
    """D after a calibration on the reference: (R - R_0)/8 rounded half up, saturated to 8 bits."""
    return max(-128, min(127, math.floor((raw - reference_raw) / 8 + 0.5)))


def mean_power_w(waves, begin, end):
    time = waves["time"]
    keep = (time >= begin) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise BenchError("no samples to integrate power over")
    power = -sum(waves[supply][keep] * waves["i_" + supply][keep] for supply in ("vdda", "vrefp", "vcm", "vrefn"))
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def results(vectors, conversions):
    """D of each conversion against its reference. Where the reference is conversion 0, whose word
    the harness writes, the controller's own result must agree."""
    picked = references(vectors)
    values = []
    for index, (conversion, reference) in enumerate(zip(conversions, picked)):
        value = rounded_result(conversion.raw, conversions[reference].raw)
        if reference == 0 and value != conversion.result:
            raise BenchError(f"conversion {index}: the controller gave {conversion.result}, "
                             f"its raw word against conversion 0 gives {value}")
        values.append(value)
    return values, picked


def unquantized_levels(conversions, waves, start):
    """F of each conversion, with r_8 read at the end of the final decision phase."""
    return [unquantized(conversion, at(waves, "r", phase_end(start, index, FINAL_PHASE)))
            for index, conversion in enumerate(conversions)]


def figures(vectors, conversions, waves):
    start = first_conversion_start(waves)
    codes, picked = results(vectors, conversions)
    levels = unquantized_levels(conversions, waves, start)
    report, met_inputs, met_residues = [], [], []
    settled = {"p": [], "u": [], "r": []}
    for index, (vector, conversion) in enumerate(zip(vectors, conversions)):
        rows = 2 ** vector.height
        differences = []
        for slot in range(8):
            moment = phase_end(start, index, 2 * slot + 1)
            differences.append(at(waves, "colr", moment) - at(waves, "cols", moment) if slot < rows else 0.0)
        target = ideal_lsb(vector, differences)
        error = abs(codes[index] - target)
        free_error = (levels[index] - levels[picked[index]]) / 8 - target
        residues = []
        for first in CYCLE_START:
            residues.append(at(waves, "u", phase_end(start, index, first + 3)))
            residues.append(at(waves, "r", phase_end(start, index, first + 6)))
        if index > 0:
            settled["p"] += [at(waves, "p", phase_end(start, index, first)) for first in CYCLE_START[:4]]
            settled["u"] += residues[0::2]
            settled["r"] += residues[1::2]
        report.append((vector.name, codes[index], target, error, free_error))
        if index > 0 and error <= ERROR_LIMIT_LSB:
            met_inputs += [differences[slot] for slot in range(rows) if vector.coefficients[slot]]
            met_residues += residues
    worst = max(report[1:], key=lambda item: item[3])
    free = max(report[1:], key=lambda item: abs(item[4]))
    values = {
        "error_lsb": worst[3],
        "error_unquantized_lsb": abs(free[4]),
        "input_span_v": (max(met_inputs) - min(met_inputs)) if met_inputs else 0.0,
        "residue_span_v": (max(met_residues) - min(met_residues)) if met_residues else 0.0,
        "power_uw": 1e6 * mean_power_w(waves, phase_end(start, 1, -1), phase_end(start, len(vectors) - 1, PHASES - 1)),
    }
    for name, levels in settled.items():
        values[f"{name}_high_v"] = max(levels)
        values[f"{name}_low_v"] = min(levels)
    return values, report


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vectors_path = Path(argv[1]) if len(argv) > 1 else Path("tests/cases/column_vectors.csv")
    try:
        vectors = read_vectors(vectors_path)
        log = (folder / "run.log").read_text(errors="replace")
        conversions = read_conversions(log, len(vectors))
        waves = read_waves(folder / "column.dat")
        values, report = figures(vectors, conversions, waves)
        values["conversion_cpu_s"] = read_cpu_seconds(log) / len(vectors)
    except (BenchError, OSError, ValueError) as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1
    for name, result, target, error, free in report:
        print(f"vector {name:16s} D {result:5d}  T/LSB {target:8.3f}  error {error:6.3f}  unquantized {free:+7.3f}")
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"column_post: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
