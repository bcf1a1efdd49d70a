#!/usr/bin/env python3
"""Synthetic 32 x 32 test image for the Haar bench: a shaded background, a bright disc, a dark bar,
fine stripes and a hard step, as 8-bit values in a CSV file."""
import math
import sys

SIZE = 32


def pixel(row, column):
    value = 40 + 150 * column / (SIZE - 1) + 30 * math.sin(row / 5)
    if (row - 10) ** 2 + (column - 20) ** 2 < 36:
        value = 245
    if 22 <= row <= 25 and 4 <= column <= 26:
        value = 12
    if column >= 28:
        value = 255 if row % 2 else 0
    if row == 30:
        value = 128 if column < 16 else 200
    return max(0, min(255, round(value)))


def main(argv):
    if len(argv) != 2:
        print("usage: haar_image.py OUTPUT.csv", file=sys.stderr)
        return 2
    with open(argv[1], "w") as handle:
        for row in range(SIZE):
            handle.write(",".join(str(pixel(row, column)) for column in range(SIZE)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
