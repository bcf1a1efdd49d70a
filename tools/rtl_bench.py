#!/usr/bin/env python3
"""Controller bench: builds tests/rtl/controller_tb.sv with the controller and the column model in Icarus and runs it."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/column_controller.sv", "tests/rtl/controller_tb.sv"]
FIGURES = ("failures", "unknown_outputs")


def main():
    # COLUMN_MODEL names another model source, for work on the model itself.
    model = os.environ.get("COLUMN_MODEL", "rtl/column_model.sv")
    if not (ROOT / model).is_file():
        print(f"rtl bench: the column model {model} is missing", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rtl_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "controller_tb.vvp"

    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "controller_tb", "-o", str(program), model, *SOURCES],
        cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        print("rtl bench: the bench does not build", file=sys.stderr)
        return 1

    # The bench reads its parameter files by paths from the project's root.
    run = subprocess.run(["vvp", "-N", str(program)], cwd=ROOT, capture_output=True, text=True)
    (folder / "controller_tb.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)

    # A run that stopped before its figures is a failed simulation, not a figure.
    missing = [name for name in FIGURES if not re.search(rf"(?m)^{name} = \d+$", run.stdout)]
    if run.returncode != 0 or missing:
        print(f"rtl bench: vvp exited with {run.returncode}, figures missing: {', '.join(missing) or 'none'}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
