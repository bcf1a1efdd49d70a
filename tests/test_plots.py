import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots  # noqa: E402
from column_post import BenchError  # noqa: E402

REPORT = """vector zero             D     0  T/LSB    0.000  error  0.000  unquantized  +0.000
vector bright           D    31  T/LSB   29.700  error  1.300  unquantized  -1.250
error_lsb = 1.3
"""


def test_report_lines_are_read_with_sign():
    rows = plots.read_report(REPORT)
    assert rows[1] == ("bright", 31, pytest.approx(29.7), pytest.approx(1.3), pytest.approx(-1.25))
    assert len(rows) == 2


def test_report_without_vectors_fails():
    with pytest.raises(BenchError):
        plots.read_report("error_lsb = 1.3\n")
