#!/usr/bin/env python3
"""Raw offset of a single zero-weighted conversion, in LSB, from the controller's line."""
import os
import sys
from pathlib import Path

from column_post import BenchError, read_conversions


def raw_lsb(text):
    return read_conversions(text, 1)[0].raw / 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        value = raw_lsb((folder / "run.log").read_text(errors="replace"))
    except (BenchError, OSError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"raw_lsb = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
