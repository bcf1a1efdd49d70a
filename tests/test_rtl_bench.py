import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rtl_bench  # noqa: E402


def test_known_figures():
    text = "wait 0: 279 checks, 1 failed\nunknown_outputs = 3\nfailures = 1\n"
    assert rtl_bench.figures(text) == {"failures": 1, "unknown_outputs": 3}


def test_figures_are_not_taken_from_messages():
    # A failure message can hold "h = 2", which must not read as a figure.
    text = "FAIL [random at h = 2] failures = 5 in a sentence\nfailures = 0\n"
    assert rtl_bench.figures(text) == {"failures": 0, "unknown_outputs": None}


def test_missing_or_garbled_figures_are_none():
    assert rtl_bench.figures("") == {"failures": None, "unknown_outputs": None}
    assert rtl_bench.figures("failures = x\nunknown_outputs = -1\n") == {"failures": None, "unknown_outputs": None}


def test_missing_model_fails(monkeypatch, capsys):
    monkeypatch.setenv("COLUMN_MODEL", "rtl/no_such_model.sv")
    assert rtl_bench.main() == 1
    assert "missing" in capsys.readouterr().err
