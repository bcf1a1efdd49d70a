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

# The column needs no start-up wait, and the controller is built without one. The bench also runs
# with a wait of two conversions so that the idle periods and the requests held in them are checked.
STARTUP_WAITS = (0, 2)


def figures(text):
    """The bench's figures, or None for one that it did not print."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = (\d+)$", text)
        found[name] = int(match.group(1)) if match else None
    return found


def run_bench(model, folder, wait):
    program = folder / f"controller_tb_wait{wait}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "controller_tb", f"-Pcontroller_tb.STARTUP_WAIT={wait}",
         "-o", str(program), model, *SOURCES],
        cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        print(f"rtl bench: the bench does not build with a start-up wait of {wait}", file=sys.stderr)
        return None

    # The bench reads its parameter files by paths from the project's root.
    run = subprocess.run(["vvp", "-N", str(program)], cwd=ROOT, capture_output=True, text=True)
    (folder / f"controller_tb_wait{wait}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if not re.match(rf"^({'|'.join(FIGURES)}) = ", line):
            print(f"wait {wait}: {line}")
    sys.stderr.write(run.stderr)

    # A run that stopped before its figures is a failed simulation, not a figure.
    found = figures(run.stdout)
    missing = [name for name, value in found.items() if value is None]
    if run.returncode != 0 or missing:
        print(f"rtl bench: vvp exited with {run.returncode} with a start-up wait of {wait}, "
              f"figures missing: {', '.join(missing) or 'none'}", file=sys.stderr)
        return None
    return found


def main():
    # COLUMN_MODEL names another model source, for work on the model itself.
    model = os.environ.get("COLUMN_MODEL", "rtl/column_model.sv")
    if not (ROOT / model).is_file():
        print(f"rtl bench: the column model {model} is missing", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rtl_bench_"))
    folder.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(FIGURES, 0)
    for wait in STARTUP_WAITS:
        found = run_bench(model, folder, wait)
        if found is None:
            return 1
        for name in FIGURES:
            totals[name] += found[name]
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
