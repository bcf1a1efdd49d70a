#!/usr/bin/env python3
"""Datasheet plots from the column bench: one conversion's residues, and the error of each vector."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import column_post as post  # noqa: E402

# index of the forced +8/16 conversion in the column bench's vectors
FORCED_POSITIVE = 2
VECTOR = re.compile(r"^vector (\S+)\s+D\s+(-?\d+)\s+T/LSB\s+(-?[\d.]+)\s+error\s+([\d.]+)\s+unquantized\s+([-+\d.]+)")


def read_report(text):
    rows = [match.groups() for match in map(VECTOR.match, text.splitlines()) if match]
    if not rows:
        raise post.BenchError("no vector lines in the post script's output")
    return [(name, int(result), float(target), float(error), float(free)) for name, result, target, error, free in rows]


def residue_plot(folder, conversion, output):
    waves = post.read_waves(folder / "column.dat")
    start = post.first_conversion_start(waves) + conversion * post.PHASES * post.PHASE_S
    keep = (waves["time"] >= start) & (waves["time"] <= start + post.PHASES * post.PHASE_S)
    phase = (waves["time"][keep] - start) / post.PHASE_S
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(phase, waves["u"][keep], label="u (adder A)", linewidth=0.8)
    axes.plot(phase, waves["r"][keep], label="r (adder B)", linewidth=0.8)
    for level in (0.45, 0.85, 1.25):
        axes.axhline(level, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlabel("phase (192 ns)")
    axes.set_ylabel("V")
    axes.set_xlim(0, post.PHASES)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def error_plot(reports, output):
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    names = [row[0] for row in next(iter(reports.values()))[1:]]
    width = 0.8 / len(reports)
    for index, (corner, rows) in enumerate(reports.items()):
        errors = [row[1] - row[2] for row in rows[1:]]
        axes.bar(np.arange(len(errors)) + index * width, errors, width, label=corner)
    axes.axhline(1.5, color="red", linewidth=0.7)
    axes.axhline(-1.5, color="red", linewidth=0.7)
    axes.set_xticks(np.arange(len(names)) + width * (len(reports) - 1) / 2, names, rotation=30, fontsize=7)
    axes.set_ylabel("D - T/LSB (LSB)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True, metavar="CORNER=FOLDER",
                        help="a column bench run folder (with column.dat and the post script's log)")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args(argv)
    folders = dict(item.split("=", 1) for item in options.run)
    output = Path(options.out)
    output.mkdir(parents=True, exist_ok=True)
    try:
        reports = {corner: read_report((Path(folder) / "post.log").read_text()) for corner, folder in folders.items()}
        first = next(iter(folders.values()))
        residue_plot(Path(first), FORCED_POSITIVE, output / "residues_forced_positive.png")
        error_plot(reports, output / "error_per_vector.png")
    except (post.BenchError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
