#!/usr/bin/env python3
"""Turns a vector table into the controller harness's hex file and the bench pixel's exposure sources."""
import argparse
import csv
import sys
from pathlib import Path

PHASE_S = 1 / 5.2e6
PHASES = 100
RESET_LEVEL_V = 1.35
PIXEL_HIGH_V = 3.3
EDGE_S = 5e-9
FIRST_WINDOW_S = 0.2e-6
WINDOW_PHASE = 70
SHUTTER_RESET_S = 0.4e-6
DIODE_RESET_S = 0.5e-6
EXPOSURE_S = 1.5e-6
RECOVERY_S = 0.1e-6
MAX_PHOTOCURRENT_NA = 100.0
HOLD_END_S = 1.0


class VectorError(Exception):
    pass


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise VectorError(f"{path}: {error}") from None
    if not rows:
        raise VectorError(f"{path}: no vectors")
    vectors = []
    for row in rows:
        try:
            coefficients = [int(row[f"c{slot}"]) for slot in range(8)]
            currents = [float(row[f"i{slot}"]) for slot in range(8)]
            vector = (row["name"], int(row["height"]), int(row["force_mid"]), coefficients, currents)
        except (KeyError, TypeError, ValueError) as error:
            raise VectorError(f"{path}: bad vector row {row}: {error}") from None
        if any(abs(value) > 15 for value in coefficients):
            raise VectorError(f"{path}: {row['name']} has a coefficient beyond 15")
        if any(not 0 <= value <= MAX_PHOTOCURRENT_NA for value in currents):
            raise VectorError(f"{path}: {row['name']} has a photocurrent outside 0 to {MAX_PHOTOCURRENT_NA} nA")
        if not 0 <= vector[1] <= 3 or vector[2] not in (0, 1):
            raise VectorError(f"{path}: {row['name']} has a bad height or force_mid")
        vectors.append(vector)
    if any(vectors[0][3]):
        raise VectorError(f"{path}: the first vector must be zero-weighted")
    return vectors


def hex_lines(vectors):
    lines = []
    for name, height, force_mid, coefficients, _ in vectors:
        sign = sum(1 << slot for slot, value in enumerate(coefficients) if value < 0)
        magnitude = sum(abs(value) << (4 * slot) for slot, value in enumerate(coefficients))
        lines.append(f"{force_mid:08x} {height:08x} {sign:08x} {magnitude:08x}  // {name}")
    return lines


def exposure_windows(count, first_start_s):
    """Start of the global-shutter exposure that fills the memories for each conversion.

    Conversion 0 is exposed under reset. Every later one is exposed during phases 70 to 81 of the
    conversion before it, after the accumulator's last bit plane, so that no row is read meanwhile."""
    windows = [FIRST_WINDOW_S]
    for index in range(1, count):
        windows.append(first_start_s + ((index - 1) * PHASES + WINDOW_PHASE) * PHASE_S)
    return windows


def pulse_source(name, node, intervals):
    """PWL of a switch control that is high inside each (begin, end) interval, through 1 kOhm."""
    points = ["0 0"] if intervals[0][0] > 0 else [f"0 {PIXEL_HIGH_V}"]
    for begin, end in intervals:
        if begin > 0:
            points += [f"{begin * 1e9:.3f}n 0", f"{(begin + EDGE_S) * 1e9:.3f}n {PIXEL_HIGH_V}"]
        points += [f"{end * 1e9:.3f}n {PIXEL_HIGH_V}", f"{(end + EDGE_S) * 1e9:.3f}n 0"]
    return [f"V{name} {name}_source 0 PWL({' '.join(points)})", f"R{name} {name}_source {node} 1k"]


def pixel_sources(vectors, first_start_s):
    windows = exposure_windows(len(vectors), first_start_s)
    lines = [f"VRESET reset_level_source 0 {RESET_LEVEL_V}", "RRESET reset_level_source VRST 100"]

    # diode reset is released for the exposure only, so that a dark diode never floats
    reset_high, begin = [], 0.0
    for window in windows:
        reset_high.append((begin, window + DIODE_RESET_S))
        begin = window + DIODE_RESET_S + EXPOSURE_S + RECOVERY_S
    reset_high.append((begin, HOLD_END_S))
    lines += pulse_source("PIXRST", "PIXRST", reset_high)
    lines += pulse_source("PIXSHR", "PIXSHR", [(window, window + SHUTTER_RESET_S) for window in windows])
    lines += pulse_source("PIXSHS", "PIXSHS", [(window, window + DIODE_RESET_S + EXPOSURE_S) for window in windows])

    # photocurrents, changed while the diodes are held in reset
    for slot in range(8):
        points = []
        for index, vector in enumerate(vectors):
            level = vector[4][slot]
            if not points:
                points.append(f"0 {level:.4f}n")
                continue
            moment = windows[index] - RECOVERY_S
            points.append(f"{moment * 1e9:.3f}n {points[-1].split()[1]}")
            points.append(f"{(moment + EDGE_S) * 1e9:.3f}n {level:.4f}n")
        lines.append(f"IPH{slot} PD{slot} 0 PWL({' '.join(points)})")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--hex", required=True)
    parser.add_argument("--pixels", required=True)
    parser.add_argument("--start-ns", type=float, required=True, help="start of conversion 0")
    options = parser.parse_args(argv)
    try:
        vectors = read_table(options.table)
    except VectorError as error:
        print(f"make_vectors: {error}", file=sys.stderr)
        return 1
    banner = f"generated by tools/make_vectors.py from {options.table}"
    Path(options.hex).parent.mkdir(parents=True, exist_ok=True)
    Path(options.hex).write_text(f"// {banner}\n" + "\n".join(hex_lines(vectors)) + "\n")
    Path(options.pixels).write_text(f"* {banner}\n" + "\n".join(pixel_sources(vectors, options.start_ns * 1e-9)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
