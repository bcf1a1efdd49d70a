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
import offset_post  # noqa: E402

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


ADDER_LOG = """
set 5: out 0.851 V, expected 0.850 V, error 1.0 mV, settled after 80 ns
set 6: out 1.2498 V, expected 1.250 V, error -0.2 mV, settled after 90 ns
set 7: out 0.4522 V, expected 0.450 V, error 2.2 mV, settled after 95 ns
set 8: out 1.10025 V, expected 1.100 V, error 0.25 mV, settled after 90 ns
set 9: out 0.75130 V, expected 0.750 V, error 1.3 mV, settled after 90 ns
set 10: out 0.95070 V, expected 0.950 V, error 0.7 mV, settled after 90 ns
"""


def test_adder_fit_recovers_offset_and_gain_error():
    # out - expected = 1 mV - 0.003 (expected - VCM)
    gain_error, offset = parameters.adder_terms(parameters.adder_sets(ADDER_LOG))
    assert gain_error == pytest.approx(-0.003, abs=1e-9)
    assert offset == pytest.approx(0.001, abs=1e-9)


def test_adder_fit_needs_sets_and_spread():
    with pytest.raises(parameters.ExtractionError):
        parameters.adder_sets("set 5: out 0.851 V, expected 0.850 V, error 1.0 mV\n")
    with pytest.raises(parameters.ExtractionError):
        parameters.adder_terms([(0.85, 0.851)] * 4)
    with pytest.raises(parameters.ExtractionError):
        parameters.adder_sets(ADDER_LOG.replace("out 1.2498", "out x1.2498"))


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
    values = dict(parameters.IDEAL, offset_h2=0.0123, adder_b_gain_error=-0.004)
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


def test_agreement_takes_the_worst_vector_in_either_order():
    assert bench.agreement({"a": 0.1, "b": -0.3}, {"a": 0.2, "b": 0.1}) == (pytest.approx(0.4), "b")
    assert bench.agreement({"a": 0.2, "b": 0.1}, {"a": 0.1, "b": -0.3}) == (pytest.approx(0.4), "b")
    assert bench.agreement({"b": -0.3, "a": 0.1}, {"b": 0.1, "a": 0.2}) == (pytest.approx(0.4), "b")
    assert bench.agreement({"a": 0.6, "b": 0.0}, {"a": 0.0, "b": 0.0}) == (pytest.approx(0.6), "a")
    with pytest.raises(bench.BenchError):
        bench.agreement({"a": 0.1}, {"b": 0.1})


def test_agreement_vectors_are_the_named_ones():
    vectors = bench.pick_vectors(bench.AGREE_VECTORS)
    assert [vector[0] for vector in vectors] == ["zero", "random1", "full_positive"]
    assert not any(vectors[0][3])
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


# Calibration in the offset bench

def test_calibration_parameters_reproduce_the_raw_offset():
    values = offset_post.calibration_parameters(6.0)
    assert values["offset_h2"] * 15 / 16 == pytest.approx(6.0 * LSB)
    assert values["noise_rms_v"] == pytest.approx(parameters.noise_per_output(0.25))


def test_calibrated_residual_needs_64_conversions_and_one_word():
    conversions = [bench.Conversion(index, False, 40, 0, 0, 640, 0.85) for index in range(64)]
    assert offset_post.calibrated(conversions) == pytest.approx((0.0, 0.0))
    conversions[5] = bench.Conversion(5, False, 48, 0, 1, 640, 0.85)
    code, residual = offset_post.calibrated(conversions)
    assert code == pytest.approx(1 / 64)
    assert residual == pytest.approx(1 / 64)
    with pytest.raises(offset_post.BenchError):
        offset_post.calibrated(conversions[:63])
    conversions[9] = bench.Conversion(9, False, 40, 0, 0, 600, 0.85)
    with pytest.raises(offset_post.BenchError):
        offset_post.calibrated(conversions)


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


def test_model_terms_move_the_result_with_their_sign(model_vvp, tmp_path):
    jobs = ["noise 0 0", "calibrate 0", bench.convert_line(0, 0, 0, [0.0] * 8),
            bench.convert_line(0, 0, 0xF, [0.5] + [0.0] * 7)]

    def measured(values):
        conversions = bench.read_conversions(run(model_vvp, tmp_path, jobs, values).stdout)
        return [item for item in conversions if not item.calibration]

    ideal = measured(parameters.IDEAL)
    # 1 mV at P in every plane is 15/16 mV at T
    shifted = measured(dict(parameters.IDEAL, offset_h0=0.001))
    assert (shifted[0].unquantized - ideal[0].unquantized) / 8 == pytest.approx(0.001 * 15 / 16 / LSB, abs=0.01)
    # a gain error of +1 % on Cs/Cf only scales the signal
    gained = measured(dict(parameters.IDEAL, gain_error_h0=0.01))
    signal = ideal[1].unquantized - ideal[0].unquantized
    assert gained[1].unquantized - gained[0].unquantized == pytest.approx(1.01 * signal, rel=1e-4)
    # a height code's offset stays in its own code
    other = measured(dict(parameters.IDEAL, offset_h3=0.01))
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
