#!/usr/bin/env python3
"""Drift of the raw offset with temperature: one zero-weighted conversion at each of three temperatures."""
import os
import re
import subprocess
import sys
from pathlib import Path

from column_post import BenchError, read_conversions

ROOT = Path(__file__).resolve().parents[1]
RIG = ROOT / "benches" / "column_rig.inc"
PIXELS = ROOT / "build" / "offset" / "pixels.inc"
VECTORS = ROOT / "build" / "offset" / "column_vectors.hex"
CONTROLLER = ROOT / "build" / "rtl" / "column_harness.vvp"
TEMPERATURES = (-40, 27, 105)
REFERENCE = 27


def raw_lsb(text):
    return read_conversions(text, 1)[0].raw / 8


def drift_lsb(offsets):
    """Worst absolute change of the raw offset from its value at the reference temperature."""
    if REFERENCE not in offsets or len(offsets) < 2:
        raise BenchError(f"drift needs {REFERENCE} C and another temperature, got {sorted(offsets)}")
    return max(abs(value - offsets[REFERENCE]) for value in offsets.values())


def at_temperature(header, temperature):
    lines = re.findall(r"(?im)^\.temp\b.*$", header)
    if len(lines) != 1:
        raise BenchError(f"the header holds {len(lines)} .temp lines, not one")
    return re.sub(r"(?im)^\.temp\b.*$", f".temp {temperature}", header)


def rig_text():
    # The rig's includes are relative to benches/, and its controller path names $ROOT.
    def absolute(match):
        return f".include {(RIG.parent / match[1]).resolve()}"

    text = re.sub(r"(?im)^\.include\s+(\S+)\s*$", absolute, RIG.read_text())
    return re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./controller.vvp"]', text)


def deck_text(temperature, header_path, netlist_path):
    return f"""drift: one zero-weighted conversion of the column at {temperature} C
.include {header_path}
.include {netlist_path}
{rig_text()}
.include {PIXELS}

.control
set num_threads=1
save v(xcol.r)
tran 1n 21.9u 0 20n
shell /usr/bin/python3 {ROOT}/tools/cpu_seconds.py
.endc
.end
"""


def convert(folder, temperature, header, netlist_path):
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(at_temperature(header, temperature))
    (folder / "column_vectors.hex").write_bytes(VECTORS.read_bytes())

    # ngspice lowers the case of a sim_args path, so the controller is linked in under a plain name
    link = folder / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)

    deck = folder / "run.sp"
    deck.write_text(deck_text(temperature, header_path, netlist_path))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice at {temperature} C exited with {done.returncode}")
    return text


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"drift_bench: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    offsets = {}
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        for temperature in TEMPERATURES:
            text = convert(folder / f"temp_{temperature}", temperature, header, netlist)
            offsets[temperature] = raw_lsb(text)
            cpu = re.search(r"ngspice cpu seconds ([\d.]+)", text)
            if cpu:
                print(f"conversion at {temperature} C: {cpu[1]} CPU-seconds")
        drift = drift_lsb(offsets)
    except (BenchError, OSError) as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        return 1

    for name, temperature in (("cold", -40), ("room", 27), ("hot", 105)):
        print(f"raw_{name}_lsb = {offsets[temperature]:.4g}")
    print(f"drift_lsb = {drift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
