import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import model_parameters  # noqa: E402
import offset_post  # noqa: E402
from column_post import BenchError  # noqa: E402

LSB = 0.8 / 256


# Sample's result

def test_raw_word_and_unquantized_result_keep_sign_and_scale():
    text = "conversion 0 raw 81 final 1 result 10 offset 0\nresidue_v = 0.95\n"
    raw, result = offset_post.sample_result(text)
    assert raw == pytest.approx(10.125)
    # F = R - d_f + 2 (r_8 - VCM) / Vr
    assert result == pytest.approx(81 - 1 + 0.5)
    raw, result = offset_post.sample_result("conversion 0 raw -12 final 0 result -2 offset 0\nresidue_v = 0.75\n")
    assert raw == pytest.approx(-1.5)
    assert result == pytest.approx(-12.5)


@pytest.mark.parametrize("text", [
    "harness: 1 conversion vectors\nresidue_v = 0.85\n",
    "conversion 0 raw eighty final 1 result 10 offset 0\nresidue_v = 0.85\n",
    "conversion 0 raw 81 final 1 result 10 offset 0\n",
    "conversion 0 raw 81 final 1 result 10 offset 0\nresidue_v = residue\n",
    "conversion 0 raw 81 final 1 result 10 offset 0\nresidue_v = 2.5\n",
])
def test_missing_or_garbled_sample_fails(text):
    with pytest.raises((BenchError, model_parameters.ExtractionError)):
        offset_post.sample_result(text)


def test_main_fails_without_log_or_block_terms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main() == 1
    (tmp_path / "run.log").write_text("conversion 0 raw 8 final 0 result 1 offset 0\nresidue_v = 0.85\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "no_such_corner")
    assert offset_post.main() == 1


def test_block_terms_exist_for_the_mismatch_corner():
    values = model_parameters.read_parameters(offset_post.block_terms_path("tt"))
    assert values["adder_a_gain_error_12"] != 0.0


def test_image_has_zero_sum_and_large_partial_products():
    line = offset_post.image_line().split()
    sign, magnitude = int(line[3], 16), int(line[4], 16)
    lines = [float(value) for value in line[5:]]
    coefficients = [(-1 if sign >> slot & 1 else 1) * (magnitude >> (4 * slot) & 0xF) for slot in range(8)]
    products = [sum((1 if value >= 0 else -1) * (abs(value) >> (4 - bit) & 1) * lines[slot]
                    for slot, value in enumerate(coefficients[:4])) / 8 for bit in range(1, 5)]
    assert products == pytest.approx([0.175, -0.2, -0.2, -0.2])
    assert sum(product * 2.0 ** -bit for bit, product in enumerate(products, start=1)) == pytest.approx(0.0)


def test_calibrated_residual_needs_64_conversions_and_one_word():
    conversions = [model_bench.Conversion(index, False, 40, 0, 0, 640, 0.85) for index in range(64)]
    assert offset_post.calibrated(conversions) == pytest.approx((0.0, 0.0))
    conversions[5] = model_bench.Conversion(5, False, 48, 0, 1, 640, 0.85)
    code, residual = offset_post.calibrated(conversions)
    assert code == pytest.approx(1 / 64)
    assert residual == pytest.approx(1 / 64)
    with pytest.raises(BenchError):
        offset_post.calibrated(conversions[:63])
    conversions[9] = model_bench.Conversion(9, False, 40, 0, 0, 600, 0.85)
    with pytest.raises(BenchError):
        offset_post.calibrated(conversions)


# With the model, in Icarus

@pytest.fixture
def model_built(tmp_path, monkeypatch):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.skip("Icarus is not installed")
    target = tmp_path / "model_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", str(target),
                    str(ROOT / "rtl" / "column_controller.sv"), str(ROOT / "rtl" / "column_model.sv"),
                    str(ROOT / "benches" / "model_bench.sv")], check=True)
    monkeypatch.setattr(model_bench, "MODEL", target)
    return tmp_path


def noisy(values):
    return dict(values, noise_rms_v=model_parameters.noise_per_output(offset_post.NOISE_BOUND_LSB))


def test_sample_offset_is_placed_on_the_zero_weighted_result(model_built):
    for target in (41.3, -203.7):
        placed, result = offset_post.place_offset(model_built, model_parameters.IDEAL, target)
        assert result == pytest.approx(target, abs=offset_post.PLACEMENT_TOLERANCE)
        assert placed["offset_h2"] * 15 / 16 == pytest.approx(target / 8 * LSB, rel=1e-3)


@pytest.mark.parametrize("planted, moved", [(0.002, 0.2825), (0.004, 0.565)])
def test_reference_term_moves_the_image_and_not_the_calibration(model_built, planted, moved):
    # VREFP is taken by adder B in cycles 1 and 2, and by nothing in a zero-weighted conversion
    # without noise, so the image carries 0.4375 of the term and the calibration none. With noise
    # the late cycles of the calibration take VREFP now and then, which moves its word by a count or so.
    ideal = dict(model_parameters.IDEAL)
    plant = dict(ideal, adder_a_reference_p_v=planted, adder_b_reference_p_v=planted)
    assert offset_post.zero_result(model_built, plant, "zero_planted") == offset_post.zero_result(
        model_built, ideal, "zero_ideal")
    base_code, base_residual, base_word = offset_post.image_offset(model_built, noisy(ideal), 7100)
    code, residual, word = offset_post.image_offset(model_built, noisy(plant), 7100)
    assert abs(word - base_word) / 128 < 0.02
    assert residual - base_residual == pytest.approx(moved, abs=0.03)
    assert abs(base_code) < 0.1
    if moved > 0.5:
        assert abs(code) > 0.5


def test_main_prints_both_figures_and_where_the_terms_come_from(model_built, monkeypatch, capsys):
    (model_built / "run.log").write_text("conversion 0 raw 24 final 1 result 3 offset 0\nresidue_v = 0.9123\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(model_built))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert offset_post.main() == 0
    printed = capsys.readouterr().out
    assert "raw_lsb = 3\n" in printed
    assert "model_terms_tt.txt" in printed and "noise row's bound" in printed
    assert float(printed.split("calibrated_lsb = ")[1].split()[0]) < 0.5
    assert "calibrated_unquantized_lsb = " in printed


# Placement of the sample's offset, on a transfer of known shape in place of the model

SLOPE = 8 * 15 / (16 * LSB)  # F units per volt of offset at P


def transfer(monkeypatch, edge, jump):
    """A rising transfer with a step of jump F units where the offset passes edge (volts)."""
    calls = []

    def result(folder, values, name):
        offset = values[f"offset_h{offset_post.HEIGHT}"]
        calls.append(name)
        return SLOPE * offset + (jump if offset > edge else 0.0)

    monkeypatch.setattr(offset_post, "zero_result", result)
    return calls


def test_placement_reaches_a_target_off_any_step(monkeypatch):
    transfer(monkeypatch, edge=1.0, jump=0.04)
    placed, result = offset_post.place_offset(Path("."), {"offset_h2": 0.0}, 3.9923)
    assert result == pytest.approx(3.9923, abs=offset_post.PLACEMENT_TOLERANCE)
    assert placed["offset_h2"] == pytest.approx(3.9923 / SLOPE, rel=1e-3)


@pytest.mark.parametrize("target, side", [(3.9923, "high"), (3.9800, "low")])
def test_placement_takes_the_nearer_side_of_a_step(monkeypatch, target, side):
    # the step runs from 3.9665 to 4.0065; each target is nearer one side, in both orders
    edge = 3.9665 / SLOPE
    calls = transfer(monkeypatch, edge=edge, jump=0.04)
    placed, result = offset_post.place_offset(Path("."), {"offset_h2": 0.0}, target)
    assert any(name.startswith("placement_bisect_") for name in calls)
    expected = 4.0065 if side == "high" else 3.9665
    assert result == pytest.approx(expected, abs=0.002)
    assert placed["offset_h2"] == pytest.approx(edge, rel=1e-3)


def test_placement_fails_across_a_wide_step(monkeypatch):
    transfer(monkeypatch, edge=3.9 / SLOPE, jump=0.5)
    with pytest.raises(BenchError, match="steps from"):
        offset_post.place_offset(Path("."), {"offset_h2": 0.0}, 4.1)


def test_placement_fails_on_a_falling_transfer(monkeypatch):
    monkeypatch.setattr(offset_post, "zero_result",
                        lambda folder, values, name: -SLOPE * values["offset_h2"])
    with pytest.raises(BenchError):
        offset_post.place_offset(Path("."), {"offset_h2": 0.0}, 3.0)
