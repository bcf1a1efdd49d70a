import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import drift_bench  # noqa: E402
from column_post import BenchError  # noqa: E402


def test_drift_from_room_temperature():
    assert drift_bench.drift_lsb({-40: 1.25, 27: 1.75, 105: 2.5}) == pytest.approx(0.75)
    assert drift_bench.drift_lsb({-40: -1.0, 27: 0.5, 105: 0.25}) == pytest.approx(1.5)


def test_worst_side_is_taken_either_way():
    assert drift_bench.drift_lsb({-40: 3.0, 27: 2.0, 105: 2.5}) == pytest.approx(1.0)
    assert drift_bench.drift_lsb({-40: 2.5, 27: 2.0, 105: 3.0}) == pytest.approx(1.0)


def test_drift_needs_the_reference():
    with pytest.raises(BenchError):
        drift_bench.drift_lsb({-40: 1.0, 105: 2.0})
    with pytest.raises(BenchError):
        drift_bench.drift_lsb({27: 1.0})


def test_raw_offset_from_the_controller_line():
    assert drift_bench.raw_lsb("conversion 0 raw 14 final 1 result 2 offset 0\n") == pytest.approx(1.75)
    assert drift_bench.raw_lsb("conversion 0 raw -20 final 0 result -2 offset 0\n") == pytest.approx(-2.5)
    with pytest.raises(BenchError):
        drift_bench.raw_lsb("harness: 1 conversion vectors\n")
    with pytest.raises(BenchError):
        drift_bench.raw_lsb("conversion 0 raw fourteen final 1 result 2 offset 0\n")


def test_temperature_is_replaced_once():
    header = "* run at tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40\n" in drift_bench.at_temperature(header, -40)
    assert ".temp 27" not in drift_bench.at_temperature(header, -40)
    with pytest.raises(BenchError):
        drift_bench.at_temperature("* no temperature\n", 105)
    with pytest.raises(BenchError):
        drift_bench.at_temperature(".temp 27\n.temp 105\n", -40)


def test_deck_resolves_the_rig(tmp_path):
    deck = drift_bench.deck_text(105, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "$ROOT" not in deck
    assert 'sim_args=["./controller.vvp"]' in deck
    assert f".include {drift_bench.ROOT}/circuits/column.sp" in deck
    assert "set num_threads=1" in deck


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert drift_bench.main() == 1


def test_main_fails_on_a_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert drift_bench.main() == 1
