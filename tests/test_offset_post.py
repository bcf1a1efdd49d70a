import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import offset_post  # noqa: E402
from column_post import BenchError  # noqa: E402


def test_raw_word_in_lsb_keeps_sign_and_scale():
    assert offset_post.raw_lsb("conversion 0 raw 81 final 1 result 10 offset 0\n") == pytest.approx(10.125)
    assert offset_post.raw_lsb("conversion 0 raw -12 final 0 result -2 offset 0\n") == pytest.approx(-1.5)


def test_missing_or_garbled_line_fails():
    with pytest.raises(BenchError):
        offset_post.raw_lsb("harness: 1 conversion vectors\n")
    with pytest.raises(BenchError):
        offset_post.raw_lsb("conversion 0 raw eighty final 1 result 10 offset 0\n")


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_post.main() == 1
