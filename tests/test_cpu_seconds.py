import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cpu_seconds  # noqa: E402

# A stat line with utime 250 and stime 50 ticks, and a command name holding a space and parentheses
LINE = "4242 (ng (spice) x) S 17 4242 17 0 -1 4194304 100 0 0 0 250 50 0 0 20 0 1 0 5000 1000 200"


def test_known_answer():
    name, fields = cpu_seconds.parse_stat(LINE)
    assert name == "ng (spice) x"
    assert fields[1] == "17"
    assert cpu_seconds.cpu_seconds(fields, 100) == pytest.approx(3.0)


def test_utime_and_stime_are_not_swapped_with_neighbours():
    fields = cpu_seconds.parse_stat(LINE.replace(" 250 50 ", " 250 0 "))[1]
    assert cpu_seconds.cpu_seconds(fields, 100) == pytest.approx(2.5)


def test_own_process_is_found_and_an_absent_one_is_not():
    assert cpu_seconds.ancestor(cpu_seconds.stat_fields(os.getpid())[0], os.getpid()) == os.getpid()
    with pytest.raises(LookupError):
        cpu_seconds.ancestor("nokit-no-such-process", os.getpid())


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        cpu_seconds.parse_stat("no parentheses here")
