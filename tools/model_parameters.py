#!/usr/bin/env python3
"""Parameters of the column model from short block runs at the corner that signoff gives.

Run as a command bench step (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set):
    model_parameters.py [PARAMETER_FILE]
It writes PARAMETER_FILE (default: SIGNOFF_DIR/model.parameters) and prints the block figures.
The offset bench reads its block terms from such a file at tt, tests/cases/model_terms_tt.txt,
which must be written again whenever a block changes.
"""
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_vectors  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CONTROLLER = ROOT / "build" / "rtl" / "column_harness.vvp"

VCM_V = 0.85
VR_V = 0.4
LSB_V = 2 * VR_V / 256
PHASE_NS = 1000 / 5.2
PHASES = 100
START_NS = 2500.0
SETTLE_NS = 2.0
FULL_PHASE = 16
ZERO_PHASE = 33
FULL_PLANE_MAGNITUDE = 8
FULL_PLANE_CURRENT_NA = 41.0

# Referred to T, each adder output's noise variance counts 4^-k (u_k) and 4^-(k+1) (r_k). Adder
# B's clearing output r_0 enters u_1 whole, so it counts 1/4 as well.
RESIDUE_NOISE_SHARE = 0.25 + sum(4.0 ** -k + 4.0 ** -(k + 1) for k in range(1, 9))

# Terms of each addition, in the model's order
ADDER_TERMS = ("gain_error_12", "gain_error_3", "offset_v", "reference_p_v", "reference_n_v", "curvature_per_v")

NAMES = (
    "gain_error_h0", "gain_error_h1", "gain_error_h2", "gain_error_h3",
    "offset_h0", "offset_h1", "offset_h2", "offset_h3",
    *(f"adder_{adder}_{term}" for adder in "ab" for term in ADDER_TERMS),
    "trip_high_v", "trip_low_v", "output_low_v", "output_high_v", "noise_rms_v",
)

IDEAL = {name: 0.0 for name in NAMES}
IDEAL.update(trip_high_v=VR_V / 4, trip_low_v=-VR_V / 4, output_low_v=0.0, output_high_v=1.8)


class ExtractionError(Exception):
    pass


# Parameter file

def write_parameters(path, values, heading=()):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ExtractionError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in heading]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ExtractionError(f"{name} is not a number")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The same rules as the model's reader: every name once, nothing else."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise ExtractionError(f"{path} line {number} is not 'name value'")
        name, field = text
        if name not in NAMES:
            raise ExtractionError(f"{path} line {number}: unknown parameter {name}")
        if name in values:
            raise ExtractionError(f"{path} line {number}: {name} given twice")
        try:
            values[name] = float(field)
        except ValueError:
            raise ExtractionError(f"{path} line {number}: {field!r} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ExtractionError(f"{path} lacks {', '.join(missing)}")
    return values


# Figures from block runs

def echoed(text, name):
    """The last 'name = value' that a deck printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ExtractionError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ExtractionError(f"{name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{name} is not a number")
    return value


def accumulator_terms(held_zero_v, held_full_v, ideal_step_v, vcm_v):
    """Gain error of Cs/Cf and zero-input offset at P of one height code."""
    if abs(ideal_step_v) < 1e-3:
        raise ExtractionError(f"the full plane's ideal step of {ideal_step_v} V is too small to give a gain")
    return (held_full_v - held_zero_v) / ideal_step_v - 1.0, held_zero_v - vcm_v


@dataclass
class AdderSet:
    input1: float
    reference: float
    input3: float
    out: float

    @property
    def ideal(self):
        return self.input1 - self.reference + self.input3

    @property
    def decision(self):
        return round((self.reference - VCM_V) / VR_V)


ADDER_SET = re.compile(r"adder\s+([ab])\s+set\s+(\d+):\s+in1\s+(\S+)\s+V,\s+reference\s+(\S+)\s+V,"
                       r"\s+in3\s+(\S+)\s+V,\s+out\s+(\S+)\s+V")
# A reference must sit within this of VCM or VCM +/- Vr to tell which one the set chose.
REFERENCE_TOLERANCE_V = 0.05
# Adder B's two inputs are one node, so they may differ by no more than the run's accuracy.
SAME_INPUT_TOLERANCE_V = 1e-3


def adder_sets(text):
    """The settled sets of each adder that the model's adder deck printed, by adder."""
    sets = {"a": {}, "b": {}}
    for line in text.splitlines():
        if not re.search(r"adder\s+[ab]\s+set\s", line):
            continue
        match = ADDER_SET.search(line)
        if not match:
            raise ExtractionError(f"unreadable adder set line: {line.strip()!r}")
        try:
            values = [float(field) for field in match.groups()[2:]]
        except ValueError:
            raise ExtractionError(f"unreadable adder set line: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ExtractionError(f"adder set line with a value that is not a number: {line.strip()!r}")
        item = AdderSet(*values)
        if abs(item.reference - (VCM_V + item.decision * VR_V)) > REFERENCE_TOLERANCE_V:
            raise ExtractionError(f"adder {match[1]} set {match[2]}: {item.reference} V is no reference")
        if int(match[2]) in sets[match[1]]:
            raise ExtractionError(f"adder {match[1]} set {match[2]} printed twice")
        sets[match[1]][int(match[2])] = item
    return {adder: [found[key] for key in sorted(found)] for adder, found in sets.items()}


def check_crossing(sets, same_input):
    """Every reference must meet the same three output levels, and with two inputs each pair of
    reference and level must come with two splits of Vin1 - Vin2 against Vin3. Otherwise a
    reference term hides in the gains, as a fit can still pass through every set."""
    splits = {}
    for item in sets:
        key = (item.decision, round(item.ideal, 2))
        splits.setdefault(key, set()).add(round(item.input1 - item.reference, 2))
    levels = [{level for decision, level in splits if decision == choice} for choice in (-1, 0, 1)]
    common = set.intersection(*levels)
    if len(common) < 3:
        raise ExtractionError(f"the adder sets meet every reference at {len(common)} common output levels, 3 are needed")
    if not same_input and any(len(splits[(choice, level)]) < 2 for choice in (-1, 0, 1) for level in common):
        raise ExtractionError("the adder sets give one split of Vin1 - Vin2 against Vin3 at some reference and level")


def adder_terms(sets, same_input=False):
    """Least-squares fit of one adder's terms to its sets, and the rms of what they leave, in V.

    out - (Vin1 - Vin2 + Vin3) = e12 (Vin1 - Vin2) + e3 (Vin3 - VCM) + offset at the chosen
    reference + curvature (Vin1 - Vin2 + Vin3 - VCM)^2. With both inputs on one node the two gains
    cannot be told apart from the reference offsets, so they are fitted as one and share it."""
    if len(sets) < 6:
        raise ExtractionError(f"the adder run gave {len(sets)} sets, at least 6 are needed")
    if same_input and any(abs(item.input1 - item.input3) > SAME_INPUT_TOLERANCE_V for item in sets):
        raise ExtractionError("the adder's two inputs differ, so they are not one node")
    check_crossing(sets, same_input)
    rows, errors = [], []
    for item in sets:
        level = item.ideal - VCM_V
        gains = [level] if same_input else [item.input1 - item.reference, item.input3 - VCM_V]
        choices = [float(item.decision == 0), float(item.decision == 1), float(item.decision == -1)]
        rows.append(gains + choices + [level ** 2])
        errors.append(item.out - item.ideal)
    matrix, errors = np.array(rows), np.array(errors)
    if np.linalg.matrix_rank(matrix, tol=1e-6) < matrix.shape[1]:
        raise ExtractionError("the adder sets do not cross references, levels and splits enough to give every term")
    solution, *_ = np.linalg.lstsq(matrix, errors, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - errors) ** 2)))
    solution = [float(value) for value in solution]
    gain_12, gain_3 = (solution[0], solution[0]) if same_input else (solution[0], solution[1])
    offset, positive, negative, curvature = solution[-4:]
    terms = dict(gain_error_12=gain_12, gain_error_3=gain_3, offset_v=offset, reference_p_v=positive - offset,
                 reference_n_v=negative - offset, curvature_per_v=curvature)
    return terms, residual


def noise_per_output(residue_lsb_rms):
    """rms noise added at each adder output so that the model's noise referred to T matches."""
    if residue_lsb_rms < 0:
        raise ExtractionError("negative noise estimate")
    return residue_lsb_rms * LSB_V / math.sqrt(RESIDUE_NOISE_SHARE)


def swing_limits(text):
    low, high = echoed(text, "output_low_v"), echoed(text, "output_high_v")
    if not low < VCM_V - VR_V < VCM_V + VR_V < high:
        raise ExtractionError(f"the amplifier swings only from {low:.3f} to {high:.3f} V")
    return low, high


# Decks

def phase_end_ns(conversion, phase):
    return START_NS + (conversion * PHASES + phase + 1) * PHASE_NS - SETTLE_NS


def absolute_includes(text, base, drop_circuits=True):
    """Includes made absolute; the leaf cells' own files dropped, since the netlist brings them."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if not match:
            lines.append(line)
            continue
        target = (base / match[1]).resolve()
        if drop_circuits and target.parent == (ROOT / "circuits").resolve():
            continue
        if target.suffix == ".inc" and target.parent == BENCHES.resolve():
            lines.append(absolute_includes(target.read_text(), target.parent, drop_circuits))
        else:
            lines.append(f".include {target}")
    return "\n".join(lines)


def block_deck(bench, header, netlist):
    """A bench deck of benches/ with the corner's header and the cells' netlist."""
    text = (BENCHES / bench).read_text()
    title, body = text.split("\n", 1)
    return f"{title} (model parameters)\n.include {header}\n.include {netlist}\n{absolute_includes(body, BENCHES)}\n"


def accumulator_vectors(heights=(0, 1, 2, 3)):
    """A zero-weighted conversion, which the harness expects first, then a plane-one-only coefficient
    at each height code: plane 1 is full scale and plane 2, with every bit zero, gives the offset."""
    currents = [FULL_PLANE_CURRENT_NA] * 8
    vectors = [("zero", heights[-1], 0, [0] * 8, currents)]
    for height in heights:
        rows = 2 ** height
        vectors.append((f"plane_h{height}", height, 0,
                        [FULL_PLANE_MAGNITUDE if slot < rows else 0 for slot in range(8)], currents))
    return vectors


def accumulator_deck(folder, header, netlist, heights=(0, 1, 2, 3)):
    """benches/accum.sp's circuit over one full and one zero plane at each height code asked for."""
    vectors = accumulator_vectors(heights)
    (folder / "column_vectors.hex").write_text("\n".join(make_vectors.hex_lines(vectors)) + "\n")
    (folder / "pixels.inc").write_text("\n".join(make_vectors.pixel_sources(vectors, START_NS * 1e-9)) + "\n")

    text = (BENCHES / "accum.sp").read_text()
    title, body = text.split("\n", 1)
    circuit = body.split(".control", 1)[0]
    circuit = re.sub(r"(?im)^\s*\.include\s+\.\./build/accum/pixels\.inc\s*$", f".include {folder / 'pixels.inc'}", circuit)
    circuit = re.sub(r"sim_args=\[[^\]]*\]", 'sim_args=["./controller.vvp"]', circuit)
    # KLU, as in the column rig, takes two thirds of the sparse solver's time here and moved P by 0.07 mV at most.
    circuit, options = re.subn(r"(?im)^(\.option bypass=0\b.*?)\s*$", r"\1 klu", circuit, count=1)
    if not options:
        raise ExtractionError("benches/accum.sp has no '.option bypass=0' line")

    measures, echoes = [], []
    for index in range(1, len(vectors)):
        height = vectors[index][1]
        for name, phase in (("full", FULL_PHASE), ("zero", ZERO_PHASE)):
            moment = phase_end_ns(index, phase)
            measures.append(f"meas tran {name}_{index} find v(p) at={moment:.3f}n")
            echoes.append(f'echo "{name}_{index}_v = $&{name}_{index}"')
        measures.append(f"meas tran vcm_{index} find v(vcm) at={phase_end_ns(index, ZERO_PHASE):.3f}n")
        echoes.append(f'echo "vcm_{index}_v = $&vcm_{index}"')
        for slot in range(2 ** height):
            moment = phase_end_ns(index, 2 * slot + 1)
            measures.append(f"meas tran reset_{index}_{slot} find v(colr) at={moment:.3f}n")
            measures.append(f"meas tran signal_{index}_{slot} find v(cols) at={moment:.3f}n")
            measures.append(f"let line_{index}_{slot} = reset_{index}_{slot} - signal_{index}_{slot}")
            echoes.append(f'echo "line_{index}_{slot}_v = $&line_{index}_{slot}"')
    stop = phase_end_ns(len(vectors) - 1, ZERO_PHASE) + PHASE_NS
    control = "\n".join([
        ".control", "set num_threads=1", "save v(p) v(colr) v(cols) v(vcm)",
        f"tran 1n {stop:.0f}n 0 20n", *measures, *echoes, ".endc", ".end"])
    return (f"{title.strip()} (model parameters, every height code)\n.include {header}\n.include {netlist}\n"
            f"{absolute_includes(circuit, BENCHES)}\n{control}\n"), vectors


def accumulator_figures(text, vectors):
    terms = {}
    for index in range(1, len(vectors)):
        height = vectors[index][1]
        rows = 2 ** height
        step = sum(echoed(text, f"line_{index}_{slot}_v") for slot in range(rows)) / (2 * rows)
        terms[height] = accumulator_terms(echoed(text, f"zero_{index}_v"), echoed(text, f"full_{index}_v"),
                                          step, echoed(text, f"vcm_{index}_v"))
    return terms


# The amplifier in inverting unity gain, with 1 pF capacitors and 10 GOhm resistors that leave its
# output resistance unloaded, ramped from mid-rail up into the top rail and then down into the bottom
# one. Its output limits are where the gain from the summing node to the output falls below 100 V/V,
# past which the adders' feedback error passes a few percent and the output no longer follows. The
# high limit comes from the first leg and the low one from the second, after the recovery from the top.
# A DC sweep needed gmin stepping at every point under signoff's ngspice settings, about 2 CPU-minutes.
SWING_DECK = """swing: output limits of the column amplifier in inverting unity gain
.include {header}
.include {netlist}
VDD VDDA 0 {{vdd}}
XB VDDA 0 VBP VBCP VBCN VBN VBPC col_bias
XA VDDA 0 VBP VBCP VBCN SUM OUT col_amp
XL1 VDDA 0 VBP VBCP VBCN LO1 LO1 col_amp
XL2 VDDA 0 VBP VBCP VBCN LO2 LO2 col_amp
VIN IN 0 PWL(0 0.2 1u 0.2 11u -1.0 31u 2.2)
RIN IN SUM 10g
RFB SUM OUT 10g
CIN IN SUM 1p
CFB SUM OUT 1p
CL OUT 0 0.5p
.control
set num_threads=1
tran 10n 31u 0 20n
let gain = abs(deriv(v(out)) / deriv(v(sum)))
let rising = (gain ge {gain}) * (time ge 1.5u) * (time le 11u)
let falling = (gain ge {gain}) * (time ge 11u)
let output_high_v = vecmax(v(out) * rising - 10 * (1 - rising))
let output_low_v = vecmin(v(out) * falling + 10 * (1 - falling))
echo "output_low_v = $&output_low_v"
echo "output_high_v = $&output_high_v"
.endc
.end
"""
SWING_GAIN = 100


def run_deck(folder, text):
    """Runs one deck in its own folder, and returns its log and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    link = folder / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise ExtractionError(f"ngspice exited with {done.returncode} in {folder}")
    return log_text, cpu


def extract(folder, header, netlist, heights=(0, 1, 2, 3), noise=True, report=print):
    """Runs the block decks in folder and returns the model's parameters and the CPU seconds used.

    A bench that converts at some height codes alone, or with its noise off, can skip the rest: the
    height codes left out and the noise stay ideal, and the report says so."""
    folder = Path(folder)
    values, cpu = dict(IDEAL), {}

    (folder / "accum").mkdir(parents=True, exist_ok=True)
    deck, vectors = accumulator_deck(folder / "accum", header, netlist, heights)
    text, cpu["accum"] = run_deck(folder / "accum", deck)
    for height, (gain_error, offset) in accumulator_figures(text, vectors).items():
        values[f"gain_error_h{height}"] = gain_error
        values[f"offset_h{height}"] = offset

    text, cpu["adder"] = run_deck(folder / "adder", block_deck("model_adder.sp", header, netlist))
    sets = adder_sets(text)
    for adder in ("a", "b"):
        terms, residual = adder_terms(sets[adder], same_input=adder == "b")
        for term, value in terms.items():
            values[f"adder_{adder}_{term}"] = value
        report(f"adder {adder.upper()}: {len(sets[adder])} sets, rms {1e3 * residual:.4f} mV left by the fit")

    text, cpu["comp_trip"] = run_deck(folder / "comp_trip", block_deck("comp_trip.sp", header, netlist))
    values["trip_high_v"] = echoed(text, "trip_high_mv") / 1000
    values["trip_low_v"] = echoed(text, "trip_low_mv") / 1000

    text, cpu["swing"] = run_deck(folder / "swing", SWING_DECK.format(header=header, netlist=netlist, gain=SWING_GAIN))
    values["output_low_v"], values["output_high_v"] = swing_limits(text)

    if noise:
        text, cpu["noise"] = run_deck(folder / "noise", block_deck("noise.sp", header, netlist))
        residue_lsb = echoed(text, "residue_lsb_rms")
        values["noise_rms_v"] = noise_per_output(residue_lsb)
        report(f"noise estimate at the residue: {residue_lsb:.4g} LSB rms")

    for name, seconds in cpu.items():
        report(f"block run {name}: {seconds:.1f} CPU-seconds")
    skipped = [f"h{height}" for height in range(4) if height not in heights] + ([] if noise else ["noise"])
    if skipped:
        report(f"left ideal, since this bench does not use them: {', '.join(skipped)}")
    for name in NAMES:
        report(f"model parameter {name} = {values[name]:.6g}")
    return values, sum(cpu.values()), skipped


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise ExtractionError(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve())


def main(argv):
    try:
        folder, header, netlist = environment()
        target = Path(argv[1]) if len(argv) > 1 else folder / "model.parameters"
        values, cpu, _ = extract(folder / "blocks", header, netlist)
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        write_parameters(target, values, [f"column model parameters from the block runs at corner {corner}"])
    except (ExtractionError, OSError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    print(f"block_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
