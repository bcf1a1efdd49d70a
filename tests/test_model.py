import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench as bench  # noqa: E402
import model_parameters as parameters  # noqa: E402

LSB = 0.8 / 256


# Parameter extraction

def test_accumulator_gain_and_offset_keep_sign_and_scale():
    gain_error, offset = parameters.accumulator_terms(0.852, 0.852 + 0.3996, 0.4, 0.85)
    assert gain_error == pytest.approx(-0.001)
    assert offset == pytest.approx(0.002)
    gain_error, offset = parameters.accumulator_terms(0.849, 0.849 + 0.4008, 0.4, 0.85)
    assert gain_error == pytest.approx(0.002)
    assert offset == pytest.approx(-0.001)


def test_accumulator_needs_a_step():
    with pytest.raises(parameters.ExtractionError):
        parameters.accumulator_terms(0.85, 0.85, 0.0, 0.85)


# Adder fit

VCM = parameters.VCM_V
REFERENCES = {0: 0.85, 1: 1.25, -1: 0.45}
TERMS_A = dict(gain_error_12=-0.004, gain_error_3=-0.0025, offset_v=-0.0021, reference_p_v=0.0008,
               reference_n_v=-0.0005, curvature_per_v=0.02)
TERMS_B = dict(gain_error_12=-0.006, gain_error_3=-0.006, offset_v=0.0013, reference_p_v=-0.0011,
               reference_n_v=0.0009, curvature_per_v=-0.03)


def adder_out(input1, reference, input3, terms):
    level = input1 - reference + input3 - VCM
    decision = round((reference - VCM) / 0.4)
    return (VCM + (1 + terms["gain_error_12"]) * (input1 - reference) + (1 + terms["gain_error_3"]) * (input3 - VCM)
            + terms["offset_v"] + terms["curvature_per_v"] * level ** 2
            + {0: 0.0, 1: terms["reference_p_v"], -1: terms["reference_n_v"]}[decision])


def adder_log(terms_a, terms_b):
    """Deck lines of three references crossed with three levels, two splits each, as the model's deck prints them."""
    lines, number = [], 5
    for level in (0.55, 0.85, 1.15):
        for decision, reference in REFERENCES.items():
            for split in (0.1, 0.3):
                input1 = reference + split * (1 if decision <= 0 else -1) - 0.05 * decision
                input3 = level - (input1 - reference)
                shared = (level + reference) / 2 if split < 0.2 else (VCM + 4 / 3 * (level - VCM) + reference) / 2
                for adder, terms, (first, third) in (("a", terms_a, (input1, input3)), ("b", terms_b, (shared, shared))):
                    lines.append(f"adder {adder} set {number}: in1 {first:.9f} V, reference {reference} V, "
                                 f"in3 {third:.9f} V, out {adder_out(first, reference, third, terms):.9f} V")
                number += 1
    return "\n".join(lines) + "\n"


def test_adder_fit_recovers_every_term_of_each_adder():
    for terms_a, terms_b in ((TERMS_A, TERMS_B), (TERMS_B | dict(gain_error_12=0.003, gain_error_3=-0.001), TERMS_A |
                                                 dict(gain_error_12=-0.0025, gain_error_3=-0.0025))):
        sets = parameters.adder_sets(adder_log(terms_a, terms_b))
        assert len(sets["a"]) == len(sets["b"]) == 18
        fitted, residual = parameters.adder_terms(sets["a"])
        assert fitted == pytest.approx(terms_a, abs=1e-8)
        assert residual < 1e-8
        fitted, residual = parameters.adder_terms(sets["b"], same_input=True)
        assert fitted == pytest.approx(terms_b, abs=1e-8)


def test_adder_fit_keeps_the_two_gains_apart():
    # A gain of Vin1 - Vin2 alone is no gain of Vin3, and the other way round
    only_12 = dict.fromkeys(TERMS_A, 0.0) | dict(gain_error_12=0.01)
    fitted, _ = parameters.adder_terms(parameters.adder_sets(adder_log(only_12, TERMS_B))["a"])
    assert fitted["gain_error_12"] == pytest.approx(0.01, abs=1e-8)
    assert fitted["gain_error_3"] == pytest.approx(0.0, abs=1e-8)
    assert fitted["reference_p_v"] == pytest.approx(0.0, abs=1e-8)


def test_adder_fit_refuses_sets_that_tie_reference_to_level():
    # VREFN only at high outputs, VREFP only at low ones: a reference term and the gain are one
    lines = []
    for number, (input1, reference, input3) in enumerate(
            [(1.05, 0.45, 0.65), (0.75, 0.45, 0.65), (0.85, 1.25, 0.85), (0.95, 1.25, 1.05), (0.85, 0.85, 0.85),
             (1.05, 0.85, 0.9), (1.0, 0.45, 0.6), (0.9, 1.25, 0.9)]):
        lines.append(f"adder a set {number}: in1 {input1} V, reference {reference} V, in3 {input3} V, "
                     f"out {input1 - reference + input3} V")
        lines.append(f"adder b set {number}: in1 {input1} V, reference {reference} V, in3 {input1} V, "
                     f"out {2 * input1 - reference} V")
    sets = parameters.adder_sets("\n".join(lines))
    for adder in "ab":
        with pytest.raises(parameters.ExtractionError):
            parameters.adder_terms(sets[adder], same_input=adder == "b")


def test_adder_b_needs_one_input_node():
    sets = parameters.adder_sets(adder_log(TERMS_A, TERMS_B))
    with pytest.raises(parameters.ExtractionError):
        parameters.adder_terms(sets["a"], same_input=True)


@pytest.mark.parametrize("change", ["number", "reference", "twice", "few", "cut"])
def test_garbled_adder_output_fails(change):
    text = adder_log(TERMS_A, TERMS_B)
    if change == "number":
        text = text.replace("out 0.", "out x0.", 1)
    elif change == "reference":
        text = text.replace("reference 1.25 V", "reference 1.05 V", 1)
    elif change == "twice":
        text += text.splitlines()[0] + "\n"
    elif change == "few":
        text = "\n".join(text.splitlines()[:8])
    else:
        text = text.replace(", out", " out", 1)
    with pytest.raises(parameters.ExtractionError):
        sets = parameters.adder_sets(text)
        for adder in "ab":
            parameters.adder_terms(sets[adder], same_input=adder == "b")


def test_noise_share_gives_the_estimate_back():
    sigma = parameters.noise_per_output(0.2)
    assert sigma * math.sqrt(parameters.RESIDUE_NOISE_SHARE) == pytest.approx(0.2 * LSB)
    # 17 outputs; r_0 and u_1 count 1/4, r_1 and u_2 1/16, and so on
    assert parameters.RESIDUE_NOISE_SHARE == pytest.approx(0.25 + 1.25 * (1 - 4.0 ** -8) / 3)
    with pytest.raises(parameters.ExtractionError):
        parameters.noise_per_output(-0.1)


def test_echoed_takes_the_last_value_and_refuses_garbage():
    assert parameters.echoed("x = 1\nx = 2.5\n", "x") == 2.5
    for text in ("y = 1\n", "x = nan\n", "x = abc\n"):
        with pytest.raises(parameters.ExtractionError):
            parameters.echoed(text, "x")


def test_swing_limits_must_cover_the_residue_range():
    assert parameters.swing_limits("output_low_v = 0.12\noutput_high_v = 1.65\n") == (0.12, 1.65)
    with pytest.raises(parameters.ExtractionError):
        parameters.swing_limits("output_low_v = 0.5\noutput_high_v = 1.65\n")


def test_parameter_file_round_trip(tmp_path):
    values = dict(parameters.IDEAL, offset_h2=0.0123, adder_b_gain_error_3=-0.004, adder_a_reference_n_v=2e-4)
    path = tmp_path / "model.parameters"
    parameters.write_parameters(path, values, ["heading"])
    assert parameters.read_parameters(path) == pytest.approx(values)


@pytest.mark.parametrize("change", ["drop", "unknown", "garbled", "twice", "extra"])
def test_bad_parameter_file_fails(tmp_path, change):
    path = tmp_path / "model.parameters"
    parameters.write_parameters(path, parameters.IDEAL)
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = lines[1:]
    elif change == "unknown":
        lines.append("offset_h4 0.1")
    elif change == "garbled":
        lines[3] = lines[3].split()[0] + " 0.1x"
    elif change == "twice":
        lines.append(lines[0])
    else:
        lines[2] += " 5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.ExtractionError):
        parameters.read_parameters(path)


def test_writer_refuses_missing_or_infinite_values(tmp_path):
    with pytest.raises(parameters.ExtractionError):
        parameters.write_parameters(tmp_path / "p", {"offset_h0": 0.0})
    with pytest.raises(parameters.ExtractionError):
        parameters.write_parameters(tmp_path / "p", dict(parameters.IDEAL, noise_rms_v=math.inf))


def test_accumulator_figures_per_height_code():
    vectors = parameters.accumulator_vectors()
    assert vectors[0][1] == 3 and not any(vectors[0][3])
    lines = []
    for index in range(1, 5):
        height = vectors[index][1]
        rows = 2 ** height
        lines += [f"full_{index}_v = {0.85 + 0.004 * height + 0.4 * (1 + 0.001 * index)}",
                  f"zero_{index}_v = {0.85 + 0.004 * height}", f"vcm_{index}_v = 0.85"]
        lines += [f"line_{index}_{slot}_v = 0.8" for slot in range(rows)]
    terms = parameters.accumulator_figures("\n".join(lines), vectors)
    for index in range(1, 5):
        gain_error, offset = terms[index - 1]
        assert gain_error == pytest.approx(0.001 * index)
        assert offset == pytest.approx(0.004 * (index - 1))
    with pytest.raises(parameters.ExtractionError):
        parameters.accumulator_figures("\n".join(lines[:-1]), vectors)


def test_accumulator_deck_keeps_the_column_load_on_p(tmp_path):
    deck, vectors = parameters.accumulator_deck(tmp_path, Path("/h.spice"), Path("/n.spice"), heights=(0, 3))
    assert len(vectors) == 3
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert options == [".option bypass=0 klu"]
    for instance in ("XADDA ", "XAMPA ", "XCMPH ", "XCMPL ", "XPREH ", "XPREL "):
        assert any(line.startswith(instance) for line in deck.splitlines()), instance
    assert "CLOADP" not in deck and "d_pulldown" not in deck
    assert 'sim_args=["./controller.vvp"]' in deck
    assert "circuits/adder.sp" not in deck and "circuits/comparator.sp" not in deck


def test_accumulator_deck_needs_its_option_line(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (parameters.BENCHES / "accum.sp").read_text()
    (benches / "accum.sp").write_text(text.replace(".option bypass=0", "* no options"))
    monkeypatch.setattr(parameters, "BENCHES", benches)
    with pytest.raises(parameters.ExtractionError):
        parameters.accumulator_deck(tmp_path, Path("/h.spice"), Path("/n.spice"), heights=(0,))


def test_block_deck_drops_the_cells_own_files():
    text = parameters.block_deck("comp_trip.sp", Path("/h.spice"), Path("/n.spice"))
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "circuits/" not in text
    assert "comp_rig.inc" not in text and "XCU " in text


# INL

def quantize(value):
    return max(-128, min(127, math.floor(value + 0.5)))


def test_ideal_ramp_has_no_inl():
    targets = bench.ramp_points()
    levels = bench.transitions(targets, [quantize(value) for value in targets])
    assert len(levels) == 255
    assert bench.inl(levels) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_gain_error_is_not_inl_but_a_bow_is():
    targets = bench.ramp_points()
    levels = bench.transitions(targets, [quantize(1.01 * value + 0.3) for value in targets])
    worst, ideal = bench.inl(levels)
    # the ramp's step of 1/8 LSB places each transition within 1/16
    assert worst <= 0.126
    assert ideal > 1.0
    # a bow of 0.8 LSB at mid-scale, 0 at both ends
    bowed = [quantize(value + 0.8 * (1 - (value / 128) ** 2)) for value in targets]
    worst, _ = bench.inl(bench.transitions(targets, bowed))
    assert worst == pytest.approx(0.8, abs=0.15)
    doubled = [quantize(value + 1.6 * (1 - (value / 128) ** 2)) for value in targets]
    assert bench.inl(bench.transitions(targets, doubled))[0] == pytest.approx(1.6, abs=0.15)


def test_ramp_must_cross_every_transition(tmp_path, monkeypatch):
    targets = bench.ramp_points()
    assert bench.crossed(bench.transitions(targets, [quantize(value) for value in targets])) == 255
    # 2.7 % low stops short of the top codes within 128 LSB, and reaches them within 136
    short = [value for value in targets if -129 < value <= 128.0625]
    assert bench.crossed(bench.transitions(short, [quantize(0.973 * value) for value in short])) == 250
    assert bench.crossed(bench.transitions(targets, [quantize(0.973 * value) for value in targets])) == 255

    def model(gain):
        def run_model(folder, name, jobs, parameters):
            return [bench.Conversion(index, False, 0, 0, quantize(gain * value), 0, 0.85)
                    for index, value in enumerate(targets)]
        return run_model

    monkeypatch.setattr(bench, "run_model", model(0.9))
    with pytest.raises(bench.BenchError, match="every transition"):
        bench.bench_ramp(tmp_path, tmp_path / "p")
    monkeypatch.setattr(bench, "run_model", model(0.973))
    bench.bench_ramp(tmp_path, tmp_path / "p")


def test_transitions_count_codes_whatever_their_order():
    targets = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25]
    assert bench.transitions(targets, [0, 0, 1, 0, 1, 1]) == bench.transitions(targets, [0, 0, 0, 1, 1, 1])
    with pytest.raises(bench.BenchError):
        bench.transitions(targets[::-1], [0, 0, 0, 1, 1, 1])
    with pytest.raises(bench.BenchError):
        bench.transitions(targets, [0, 1])
    with pytest.raises(bench.BenchError):
        bench.inl({3: 1.0})


def test_ramp_jobs_give_the_target():
    job = bench.ramp_jobs(2, [-10.0])[-1].split()
    assert job[:5] == ["convert", "0", "2", "0f", "0000ffff"]
    difference = float(job[5])
    assert 1 / 8 * 4 * 15 / 16 * difference / LSB == pytest.approx(10.0)
    assert float(job[9]) == 0.0


# PSNR

def test_psnr_known_answer_and_symmetry():
    exact = [0.0, 10.0, -30.5, 100.0]
    assert bench.psnr([value + 1 for value in exact], exact) == pytest.approx(20 * math.log10(120))
    assert bench.psnr([value - 2 for value in exact], exact) == pytest.approx(20 * math.log10(60))
    assert bench.psnr(exact, [value + 1 for value in exact]) == pytest.approx(20 * math.log10(120))
    assert bench.psnr(exact, exact) == math.inf
    with pytest.raises(bench.BenchError):
        bench.psnr([1], [1, 2])
    with pytest.raises(bench.BenchError):
        bench.psnr([], [])


def test_haar_jobs_pair_the_rows():
    jobs, exact = bench.haar_jobs([[255, 0], [0, 255]])
    assert len(jobs) == 4
    assert exact[0] == pytest.approx(1 / 4 * 15 / 16 * 0.8 / LSB)
    assert exact[1] == pytest.approx(1 / 4 * 15 / 16 * 0.8 / LSB)
    assert exact[3] == pytest.approx(-1 / 4 * 15 / 16 * 0.8 / LSB)
    assert jobs[1].split()[3] == "02"


def test_image_reader_refuses_bad_images(tmp_path):
    path = tmp_path / "image.csv"
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "haar_image.py"), str(path)], check=True)
    image = bench.read_image(path)
    assert len(image) == 32 and len(image[0]) == 32
    for text in ("1,2\n3\n", "1,2\n", "1,300\n2,3\n", "a,b\nc,d\n"):
        path.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.read_image(path)


# Agreement

def conversion(index, raw, final, residue):
    return bench.Conversion(index, False, raw, final, 0, 0, residue)


def test_unquantized_error_known_answer():
    # F = R - d_f + 2 (r_8 - VCM)/Vr; 0.05 V on r_8 is a quarter of an eighth-LSB unit per 0.1 V
    conversions = [conversion(0, 16, 1, 0.85), conversion(1, 256, 0, 0.95)]
    errors = bench.model_errors(conversions, [0.0, 30.0])
    assert errors == [pytest.approx((256 + 0.5 - 15) / 8 - 30.0)]
    with pytest.raises(bench.BenchError):
        bench.model_errors(conversions[:1], [0.0])


def test_unquantized_error_against_the_reference_of_its_height():
    conversions = [conversion(0, 16, 0, 0.85), conversion(1, 256, 0, 0.85),
                   conversion(2, 40, 0, 0.85), conversion(3, 1000, 0, 0.85)]
    errors = bench.model_errors(conversions, [0.0, 30.0, 0.0, 120.0], [0, 0, 2, 2])
    assert errors == [pytest.approx(0.0), pytest.approx(0.0), pytest.approx(0.0)]
    errors = bench.model_errors(conversions, [0.0, 30.0, 0.0, 120.0])
    assert errors[2] == pytest.approx(3.0)
    with pytest.raises(bench.BenchError):
        bench.model_errors(conversions, [0.0, 30.0, 0.0, 120.0], [0, 0])


def test_agreement_jobs_calibrate_at_each_change_of_height():
    vectors = bench.pick_vectors(bench.AGREE_VECTORS)
    differences = [[0.1 * slot for slot in range(8)] for _ in vectors]
    jobs = bench.agree_jobs(vectors, differences)
    assert jobs[0] == "noise 0 0"
    assert [job for job in jobs if job.startswith("calibrate")] == ["calibrate 2", "calibrate 0"]
    assert jobs.index("calibrate 0") == 5
    assert sum(job.startswith("convert") for job in jobs) == len(vectors)
    assert jobs[7].startswith("convert 0 0 00 0000000f ")


def test_agreement_takes_the_worst_vector_in_either_order():
    assert bench.agreement({"a": 0.1, "b": -0.3}, {"a": 0.2, "b": 0.1}) == (pytest.approx(0.4), "b")
    assert bench.agreement({"a": 0.2, "b": 0.1}, {"a": 0.1, "b": -0.3}) == (pytest.approx(0.4), "b")
    assert bench.agreement({"b": -0.3, "a": 0.1}, {"b": 0.1, "a": 0.2}) == (pytest.approx(0.4), "b")
    assert bench.agreement({"a": 0.6, "b": 0.0}, {"a": 0.0, "b": 0.0}) == (pytest.approx(0.6), "a")
    with pytest.raises(bench.BenchError):
        bench.agreement({"a": 0.1}, {"b": 0.1})


def test_agreement_vectors_are_the_named_ones():
    vectors = bench.pick_vectors(bench.AGREE_VECTORS)
    assert [vector[0] for vector in vectors] == ["zero", "random1", "full_positive", "zero_h1", "full_positive_h1"]
    assert not any(vectors[0][3]) and not any(vectors[3][3])
    assert [vector[1] for vector in vectors] == [2, 2, 2, 0, 0]
    assert vectors[4][3][0] == 15 and not any(vectors[4][3][1:])
    with pytest.raises(bench.BenchError):
        bench.pick_vectors([("column_vectors.csv", "no_such_vector")])


def test_conversion_lines_must_be_whole_and_in_order():
    good = ("conversion 0 calibration raw 3 final 1 result 0 offset 0 residue 0.851\n"
            "conversion 1     measure raw -5 final 0 result -1 offset 48 residue 0.800000000\n")
    parsed = bench.read_conversions(good)
    assert parsed[1].raw == -5 and parsed[1].offset == 48 and not parsed[1].calibration
    with pytest.raises(bench.BenchError):
        bench.read_conversions(good.replace("raw -5", "raw five"))
    with pytest.raises(bench.BenchError):
        bench.read_conversions(good.replace("conversion 1", "conversion 2"))


# The model itself, in Icarus

@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.skip("Icarus is not installed")
    target = tmp_path_factory.mktemp("model") / "model_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", str(target),
                    str(ROOT / "rtl" / "column_controller.sv"), str(ROOT / "rtl" / "column_model.sv"),
                    str(ROOT / "benches" / "model_bench.sv")], check=True)
    return target


def run(model_vvp, folder, jobs, values):
    parameters.write_parameters(folder / "p", values)
    (folder / "jobs").write_text("\n".join(jobs) + "\n")
    return subprocess.run(["vvp", "-N", str(model_vvp), f"+jobs+{folder / 'jobs'}", f"+parameters+{folder / 'p'}"],
                          capture_output=True, text=True)


def test_ideal_model_converts_exactly(model_vvp, tmp_path):
    # the controller calibrates after reset and after every change of height
    jobs = ["noise 0 0", "calibrate 2", bench.convert_line(2, 0, 0, [0.0] * 8),
            bench.convert_line(2, 0, 0xFFFF, [0.8, 0.8, 0.8, 0.8, 0, 0, 0, 0]),
            bench.convert_line(2, 0x0F, 0xFFFF, [0.8, 0.8, 0.8, 0.8, 0, 0, 0, 0]),
            "calibrate 3", bench.convert_line(3, 0xAA, 0xFFFFFFFF, [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]),
            "calibrate 0", bench.convert_line(0, 0, 0x9, [0.2345, 0, 0, 0, 0, 0, 0, 0])]
    done = run(model_vvp, tmp_path, jobs, parameters.IDEAL)
    assert done.returncode == 0, done.stdout + done.stderr
    conversions = [item for item in bench.read_conversions(done.stdout) if not item.calibration]
    assert [item.raw for item in conversions[:4]] == [0, 960, -960, -60]
    # 9/16 of 0.2345 V at g = 1/2, unquantized within a hundredth of an eighth-LSB
    assert conversions[4].unquantized == pytest.approx(0.5 * 9 / 16 * 0.2345 / LSB * 8, abs=0.01)


# Reference of the cycle equations, with the model's terms, for known answers

def planes(height, coefficients, lines):
    rows = 2 ** height
    return [sum((1 if coefficients[slot] >= 0 else -1) * (abs(coefficients[slot]) >> (4 - bit) & 1) * lines[slot]
                for slot in range(rows)) / (2 * rows) for bit in range(1, 5)]


def decide(level, values):
    if level - VCM > values["trip_high_v"]:
        return 1
    return 0 if level - VCM > values["trip_low_v"] else -1


def limited(level, values):
    return min(max(level, values["output_low_v"]), values["output_high_v"])


def addition(adder, input1, decision, input3, values):
    terms = {term: values[f"adder_{adder}_{term}"] for term in parameters.ADDER_TERMS}
    return limited(adder_out(input1, VCM + 0.4 * decision, input3, terms), values)


def reference_conversion(partial_products, values, force_mid=False):
    """Raw word R and r_8 of one conversion: u_k = P_k + r_(k-1) - d1 Vr, r_k = 2 u_k - d2 Vr."""
    residue = addition("b", VCM, 0, VCM, values)
    raw = 0
    for cycle in range(1, 9):
        plane = limited(VCM + partial_products[cycle - 1], values) if cycle <= 4 else VCM
        first = 0 if force_mid and cycle == 1 else decide((plane + residue) / 2, values)
        middle = addition("a", plane, first, residue, values)
        second = decide(middle, values)
        residue = addition("b", middle, second, middle, values)
        raw += (2 * first + second) * 2 ** (9 - cycle)
    return raw + decide(residue, values), residue


FORCED = (1, 2, 0, 0xFFFF, [0.8, 0.8, 0.8, 0.8, 0, 0, 0, 0])
IMAGE = (0, 2, 0x0C, 0x7788, [0.7, 0.7, 0.8, 0.8, 0, 0, 0, 0])
STEPS = [(0, 0, 0, 0xF, [value, 0, 0, 0, 0, 0, 0, 0]) for value in (-0.71, -0.43, -0.2, 0.05, 0.31, 0.52, 0.77)]


def job(vector):
    force_mid, height, sign, magnitude, lines = vector
    return bench.convert_line(height, sign, magnitude, lines, force_mid)


def expected(vector, values):
    force_mid, height, sign, magnitude, lines = vector
    coefficients = [(-1 if sign >> slot & 1 else 1) * (magnitude >> (4 * slot) & 0xF) for slot in range(8)]
    raw, residue = reference_conversion(planes(height, coefficients, lines), values, bool(force_mid))
    return raw, residue


def measured(model_vvp, folder, vectors, values, noise_seed=None):
    heights = []
    jobs = ["noise 0 0" if noise_seed is None else f"noise 1 {noise_seed}"]
    for vector in vectors:
        if vector[1] not in heights[-1:]:
            jobs.append(f"calibrate {vector[1]}")
            heights.append(vector[1])
        jobs.append(job(vector) if isinstance(vector, tuple) else vector)
    done = run(model_vvp, folder, jobs, values)
    assert done.returncode == 0, done.stdout + done.stderr
    return [item for item in bench.read_conversions(done.stdout) if not item.calibration]


def check_against_reference(model_vvp, folder, vectors, values):
    conversions = measured(model_vvp, folder, vectors, values)
    for vector, item in zip(vectors, conversions):
        raw, residue = expected(vector, values)
        assert item.raw == raw
        assert item.residue == pytest.approx(residue, abs=1e-9)
    return conversions


def test_reference_of_the_cycles_matches_the_ideal_model(model_vvp, tmp_path):
    conversions = check_against_reference(model_vvp, tmp_path, [FORCED, IMAGE] + STEPS, parameters.IDEAL)
    assert conversions[0].unquantized == pytest.approx(0.4 * 15 / 16 / LSB * 8, abs=1e-6)
    assert conversions[1].unquantized == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("adder, weight", [("a", 1 - 2.0 ** -8), ("b", 1 - 2.0 ** -9)])
def test_adder_offset_has_its_weight_in_the_result(model_vvp, tmp_path, adder, weight):
    # u_k counts 2^-k in T, r_k counts 2^-(k+1), and adder B's clearing output r_0 counts 1/2
    zero = (0, 2, 0, 0, [0.0] * 8)
    ideal = measured(model_vvp, tmp_path, [zero], parameters.IDEAL)[0]
    shifted = measured(model_vvp, tmp_path, [zero], dict(parameters.IDEAL, **{f"adder_{adder}_offset_v": 0.002}))[0]
    assert (shifted.unquantized - ideal.unquantized) / 8 == pytest.approx(0.002 * weight / LSB, abs=1e-6)


@pytest.mark.parametrize("term, value", [("gain_error_12", 0.01), ("gain_error_3", -0.01), ("curvature_per_v", 0.05),
                                         ("reference_p_v", 0.002), ("reference_n_v", -0.002)])
def test_each_adder_term_gives_its_known_answer(model_vvp, tmp_path, term, value):
    vectors = [FORCED, IMAGE] + STEPS
    ideal = measured(model_vvp, tmp_path, vectors, parameters.IDEAL)
    for adder in "ab":
        values = dict(parameters.IDEAL, **{f"adder_{adder}_{term}": value})
        conversions = check_against_reference(model_vvp, tmp_path, vectors, values)
        moved = max(abs(item.unquantized - base.unquantized) for item, base in zip(conversions, ideal)) / 8
        assert moved > 0.1


def test_adder_b_terms_stay_apart_from_adder_a(model_vvp, tmp_path):
    # The same term on adder A and on adder B gives two different answers, each its own
    vectors = [FORCED, IMAGE] + STEPS
    for term, value in (("gain_error_3", 0.01), ("reference_p_v", 0.002), ("curvature_per_v", 0.05)):
        results = {}
        for adder in "ab":
            values = dict(parameters.IDEAL, **{f"adder_{adder}_{term}": value})
            results[adder] = [item.unquantized for item in check_against_reference(model_vvp, tmp_path, vectors, values)]
        assert max(abs(a - b) for a, b in zip(results["a"], results["b"])) / 8 > 0.05


def test_noise_rms_over_2000_conversions(model_vvp, tmp_path):
    sigma = parameters.noise_per_output(0.2)
    zero = (0, 2, 0, 0, [0.0] * 8)
    conversions = measured(model_vvp, tmp_path, [zero] * 2000, dict(parameters.IDEAL, noise_rms_v=sigma), 12345)
    values = [item.unquantized / 8 for item in conversions]
    mean = sum(values) / len(values)
    rms = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    assert rms == pytest.approx(0.2, rel=0.05)
    assert abs(mean) < 0.02


def test_trip_points_moved_within_a_quarter_of_vr_leave_the_result_exact(model_vvp, tmp_path):
    vectors = [(0, 0, 0, 0xF, [-0.79963 + index * 0.0213, 0, 0, 0, 0, 0, 0, 0]) for index in range(76)]
    ideal = measured(model_vvp, tmp_path, vectors, parameters.IDEAL)
    for high, low in ((0.18, -0.1), (0.1, -0.02), (0.03, -0.17)):
        values = dict(parameters.IDEAL, trip_high_v=high, trip_low_v=low)
        conversions = check_against_reference(model_vvp, tmp_path, vectors, values)
        # R keeps within its last decision's step of 1/8 LSB, and F does not move
        assert max(abs(item.raw - base.raw) for item, base in zip(conversions, ideal)) <= 1
        assert [item.unquantized for item in conversions] == pytest.approx([item.unquantized for item in ideal], abs=1e-6)
        # the decisions and residues did move
        assert max(abs(item.residue - base.residue) for item, base in zip(conversions, ideal)) > 0.05


@pytest.mark.parametrize("limit, value", [("output_high_v", 1.2), ("output_low_v", 0.5)])
def test_output_limit_clips_the_forced_vector(model_vvp, tmp_path, limit, value):
    forced = FORCED if limit == "output_high_v" else (1, 2, 0x0F, 0xFFFF, FORCED[4])
    ideal = measured(model_vvp, tmp_path, [forced], parameters.IDEAL)[0]
    values = dict(parameters.IDEAL, **{limit: value})
    clipped = check_against_reference(model_vvp, tmp_path, [forced], values)[0]
    assert abs(clipped.unquantized - ideal.unquantized) / 8 > 1.0


def test_accumulator_terms_keep_sign_scale_and_height(model_vvp, tmp_path):
    zero, signal = (0, 0, 0, 0, [0.0] * 8), (0, 0, 0, 0xF, [0.5] + [0.0] * 7)
    ideal = measured(model_vvp, tmp_path, [zero, signal], parameters.IDEAL)
    # 1 mV at P in every plane is 15/16 mV at T
    shifted = measured(model_vvp, tmp_path, [zero, signal], dict(parameters.IDEAL, offset_h0=0.001))
    assert (shifted[0].unquantized - ideal[0].unquantized) / 8 == pytest.approx(0.001 * 15 / 16 / LSB, abs=0.01)
    gained = measured(model_vvp, tmp_path, [zero, signal], dict(parameters.IDEAL, gain_error_h0=0.01))
    signal_f = ideal[1].unquantized - ideal[0].unquantized
    assert gained[1].unquantized - gained[0].unquantized == pytest.approx(1.01 * signal_f, rel=1e-4)
    other = measured(model_vvp, tmp_path, [zero, signal], dict(parameters.IDEAL, offset_h3=0.01))
    assert other[0].unquantized == pytest.approx(ideal[0].unquantized)


def test_calibration_removes_the_offset(model_vvp, tmp_path):
    jobs = ["noise 0 0", "calibrate 2"] + [bench.convert_line(2, 0, 0, [0.0] * 8)] * 2
    values = dict(parameters.IDEAL, offset_h2=6.4 * LSB)
    conversions = bench.read_conversions(run(model_vvp, tmp_path, jobs, values).stdout)
    measured = [item for item in conversions if not item.calibration]
    assert measured[0].offset == 16 * measured[0].raw
    assert measured[0].raw == pytest.approx(6.0 * 8, abs=1)
    assert [item.result for item in measured] == [0, 0]


@pytest.mark.parametrize("change", ["drop", "unknown", "garbled"])
def test_model_refuses_a_bad_parameter_file(model_vvp, tmp_path, change):
    parameters.write_parameters(tmp_path / "p", parameters.IDEAL)
    lines = (tmp_path / "p").read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("trip_low_v")]
    elif change == "unknown":
        lines.append("offset_h9 0")
    else:
        lines = [line if not line.startswith("noise_rms_v") else "noise_rms_v small" for line in lines]
    (tmp_path / "p").write_text("\n".join(lines) + "\n")
    (tmp_path / "jobs").write_text(bench.convert_line(0, 0, 0, [0.0] * 8) + "\n")
    done = subprocess.run(["vvp", "-N", str(model_vvp), f"+jobs+{tmp_path / 'jobs'}", f"+parameters+{tmp_path / 'p'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "column_model" in done.stdout + done.stderr
