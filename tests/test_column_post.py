import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import column_post as post  # noqa: E402

START = 1e-6


def vector(name, coefficients, pixels, height=2):
    return post.Vector(name, height, False, coefficients + [0] * (8 - len(coefficients)), pixels + [0.0] * (8 - len(pixels)))


def make_waves(vectors, differences, residues_r8, supply_current=50e-6, u_level=0.9, r_level=0.8, held=None):
    """Piecewise-constant waveforms: each slot's line difference during its two phases, one r_8 per conversion,
    and P_k of each conversion (held[index][k - 1]) in the phase where adder A samples it."""
    count = len(vectors)
    times, colr, cols, r, p = [], [], [], [], []
    for index in range(count):
        for phase in range(post.PHASES):
            begin = START + (index * post.PHASES + phase) * post.PHASE_S
            slot = phase // 2
            difference = differences[index][slot] if phase < 16 else 0.0
            residue = residues_r8[index] if phase >= post.FINAL_PHASE else r_level
            level = 0.85
            if held and phase in post.CYCLE_START[:4]:
                level = held[index][post.CYCLE_START.index(phase)]
            for moment in (begin + 1e-9, begin + post.PHASE_S - 1e-9):
                times.append(moment)
                colr.append(1.3)
                cols.append(1.3 - difference)
                r.append(residue)
                p.append(level)
    time = np.array([0.0] + times)
    def pad(values, first):
        return np.array([first] + values)
    waves = {"time": time, "colr": pad(colr, 1.3), "cols": pad(cols, 1.3), "r": pad(r, r_level), "p": pad(p, 0.85)}
    waves["u"] = np.full_like(time, u_level)
    # Cf's far plate goes to the output from phase 1 of the first conversion on
    far = np.where(time > START + post.PHASE_S, 1.8, 0.0)
    waves["acc_fo"] = far
    for name, level in (("vdda", 1.8), ("vrefp", 1.25), ("vcm", 0.85), ("vrefn", 0.45)):
        waves[name] = np.full_like(time, level)
        waves["i_" + name] = np.full_like(time, -supply_current if name == "vdda" else 0.0)
    return waves


def conversions(results, raws=None, finals=None):
    raws = raws or [8 * result for result in results]
    finals = finals or [0] * len(results)
    return [post.Conversion(index, raw, final, result, 0) for index, (raw, final, result) in enumerate(zip(raws, finals, results))]


def test_known_answer_one_bright_pixel():
    vectors = [vector("zero", [0, 0, 0, 0], [0.4] * 4), vector("bright", [15, -15, 15, -15], [0.8, 0, 0, 0])]
    differences = [[0.4] * 4 + [0] * 4, [0.8, 0, 0, 0] + [0] * 4]
    waves = make_waves(vectors, differences, [0.85, 0.85])
    values, report = post.figures(vectors, conversions([0, 30]), waves)
    assert report[1][2] == pytest.approx(30.0, abs=1e-6)
    assert values["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["power_uw"] == pytest.approx(90.0, rel=1e-3)


def test_error_catches_factor_of_two_and_sign():
    vectors = [vector("zero", [0] * 4, [0.0] * 4), vector("bright", [15, 0, 0, 0], [0.8, 0, 0, 0])]
    differences = [[0.0] * 8, [0.8] + [0.0] * 7]
    waves = make_waves(vectors, differences, [0.85, 0.85])
    assert post.figures(vectors, conversions([0, 15]), waves)[0]["error_lsb"] == pytest.approx(15.0, abs=1e-6)
    assert post.figures(vectors, conversions([0, -30]), waves)[0]["error_lsb"] == pytest.approx(60.0, abs=1e-6)


def test_worst_vector_in_both_orders():
    vectors = [vector("zero", [0] * 4, [0.0] * 4), vector("a", [15, 0, 0, 0], [0.8, 0, 0, 0]), vector("b", [-15, 0, 0, 0], [0.8, 0, 0, 0])]
    differences = [[0.0] * 8, [0.8] + [0.0] * 7, [0.8] + [0.0] * 7]
    waves = make_waves(vectors, differences, [0.85] * 3)
    assert post.figures(vectors, conversions([0, 31, -30]), waves)[0]["error_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert post.figures(vectors, conversions([0, 30, -31]), waves)[0]["error_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_unquantized_error_uses_the_final_residue():
    vectors = [vector("zero", [0] * 4, [0.0] * 4), vector("bright", [15, 0, 0, 0], [0.8, 0, 0, 0])]
    differences = [[0.0] * 8, [0.8] + [0.0] * 7]
    # r_8 0.1 V above VCM is half a raw unit, 1/16 LSB
    waves = make_waves(vectors, differences, [0.85, 0.95])
    values, report = post.figures(vectors, conversions([0, 30], raws=[0, 240], finals=[0, 0]), waves)
    assert report[1][4] == pytest.approx(0.5 / 8, abs=1e-6)


def test_spans_count_only_met_conversions():
    vectors = [vector("zero", [0] * 4, [0.0] * 4), vector("good", [15, 15, 0, 0], [0.8, 0.2, 0, 0]), vector("bad", [15, 0, 0, 0], [0.5, 0, 0, 0])]
    differences = [[0.0] * 8, [0.8, 0.2] + [0.0] * 6, [0.5] + [0.0] * 7]
    waves = make_waves(vectors, differences, [0.85] * 3)
    values, _ = post.figures(vectors, conversions([0, 38, 0]), waves)
    assert values["input_span_v"] == pytest.approx(0.6, abs=1e-6)


def test_settled_extremes_of_p_in_both_orders():
    vectors = [vector("zero", [0] * 4, [0.0] * 4), vector("a", [15, 0, 0, 0], [0.8, 0, 0, 0]), vector("b", [-15, 0, 0, 0], [0.8, 0, 0, 0])]
    differences = [[0.0] * 8, [0.8] + [0.0] * 7, [0.8] + [0.0] * 7]
    # the zero conversion's levels are left out, so its 1.5 V must not show
    held = [[1.5] * 4, [1.2, 0.9, 0.85, 0.85], [0.5, 0.8, 0.85, 0.85]]
    for order in (held, [held[0], held[2], held[1]]):
        values, _ = post.figures(vectors, conversions([0, 30, -30]), make_waves(vectors, differences, [0.85] * 3, held=order))
        assert values["p_high_v"] == pytest.approx(1.2, abs=1e-6)
        assert values["p_low_v"] == pytest.approx(0.5, abs=1e-6)
        assert values["u_high_v"] == pytest.approx(0.9, abs=1e-6)
        assert values["r_low_v"] == pytest.approx(0.8, abs=1e-6)


def test_missing_conversion_line_fails():
    with pytest.raises(post.BenchError):
        post.read_conversions("conversion 0 raw 1 final 0 result 0 offset 0\n", 2)


def test_garbled_conversion_line_fails():
    with pytest.raises(post.BenchError):
        post.read_conversions("conversion 0 raw x final 0 result 0 offset 0\n", 1)


def test_waves_with_wrong_columns_fail(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(post.BenchError):
        post.read_waves(path)


def test_no_transfer_means_no_conversion():
    vectors = [vector("zero", [0] * 4, [0.0] * 4)]
    waves = make_waves(vectors, [[0.0] * 8], [0.85])
    waves["acc_fo"][:] = 0
    with pytest.raises(post.BenchError):
        post.figures(vectors, conversions([0]), waves)


def test_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["column_post.py", "tests/cases/column_vectors.csv"]) == 1


def test_cpu_seconds_read_and_missing():
    assert post.read_cpu_seconds("x\nngspice cpu seconds 12.50\n") == pytest.approx(12.5)
    with pytest.raises(post.BenchError):
        post.read_cpu_seconds("ngspice cpu seconds\n")


def test_conversion_line_after_progress_output():
    text = " Reference value :  4.08664e-05conversion 0 raw 329 final 1 result 31 offset 1296\n"
    assert post.read_conversions(text, 1)[0].raw == 329


def test_each_height_is_read_against_its_own_zero_weighted_conversion():
    vectors = [vector("zero", [0, 0, 0, 0], [0.4] * 4), vector("bright", [15, -15, 15, -15], [0.8, 0, 0, 0]),
               vector("zero_h1", [0], [0.4], height=0), vector("full_h1", [15], [0.8], height=0)]
    differences = [[0.4] * 4 + [0] * 4, [0.8, 0, 0, 0] + [0] * 4, [0.4] + [0] * 7, [0.8] + [0] * 7]
    waves = make_waves(vectors, differences, [0.85] * 4)
    # T = 1/2 * 15/16 * 0.8 V = 120 LSB at H = 1; the H = 1 reference reads 40 eighth-LSB units high
    raws = [0, 240, 40, 40 + 960]
    values, report = post.figures(vectors, conversions([0, 30, 5, 125], raws=raws), waves)
    assert [item[1] for item in report] == [0, 30, 0, 120]
    assert report[3][3] == pytest.approx(0.0, abs=1e-6)
    assert report[3][4] == pytest.approx(0.0, abs=1e-6)
    # against conversion 0 instead, the H = 1 vector would be 5 LSB off
    raws = [0, 240, 0, 40 + 960]
    values, report = post.figures(vectors, conversions([0, 30, 0, 125], raws=raws), waves)
    assert report[3][1] == 125 and report[3][3] == pytest.approx(5.0, abs=1e-6)


def test_rounding_half_up_and_saturation():
    assert post.rounded_result(12, 0) == 2
    assert post.rounded_result(-12, 0) == -1
    assert post.rounded_result(11, 0) == 1
    assert post.rounded_result(-13, 0) == -2
    assert post.rounded_result(20, 8) == 2
    assert post.rounded_result(8, 20) == -1
    assert post.rounded_result(2000, 0) == 127
    assert post.rounded_result(-2000, 0) == -128


def test_height_without_reference_fails():
    vectors = [vector("zero", [0, 0, 0, 0], [0.4] * 4), vector("full_h1", [15], [0.8], height=0)]
    with pytest.raises(post.BenchError, match="no zero-weighted conversion"):
        post.references(vectors)


def test_controller_disagreeing_with_its_raw_word_fails():
    vectors = [vector("zero", [0, 0, 0, 0], [0.4] * 4), vector("bright", [15, -15, 15, -15], [0.8, 0, 0, 0])]
    with pytest.raises(post.BenchError, match="controller gave"):
        post.results(vectors, conversions([0, 31], raws=[0, 240]))
