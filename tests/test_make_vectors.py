import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import make_vectors as vectors  # noqa: E402

HEADER = "name,height,force_mid," + ",".join(f"c{slot}" for slot in range(8)) + "," + ",".join(f"i{slot}" for slot in range(8))


def table(tmp_path, *rows):
    path = tmp_path / "vectors.csv"
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


def test_hex_line_known_answer(tmp_path):
    path = table(tmp_path, "zero,2,0," + "0," * 8 + "0,0,0,0,0,0,0,0", "mixed,3,1,-1,15,0,0,0,0,0,2," + "10," * 7 + "10")
    lines = vectors.hex_lines(vectors.read_table(path))
    # slot 0 negative with magnitude 1, slot 1 at 15, slot 7 at 2
    assert lines[1].startswith("00000001 00000003 00000001 200000f1")


def test_exposure_windows_fall_after_the_last_bit_plane():
    start = 2.5e-6
    windows = vectors.exposure_windows(3, start)
    assert windows[0] == pytest.approx(0.2e-6)
    assert windows[1] == pytest.approx(start + 70 * vectors.PHASE_S)
    assert windows[2] == pytest.approx(start + 170 * vectors.PHASE_S)
    # the exposure ends before the conversion that reads it
    assert windows[1] + vectors.DIODE_RESET_S + vectors.EXPOSURE_S < start + 100 * vectors.PHASE_S


def test_photocurrent_changes_before_its_window(tmp_path):
    path = table(tmp_path, "zero,2,0," + "0," * 8 + "5,5,5,5,5,5,5,5", "lit,2,0,15,0,0,0,0,0,0,0," + "40,5,5,5,5,5,5,5")
    lines = vectors.pixel_sources(vectors.read_table(path), 2.5e-6)
    source = next(line for line in lines if line.startswith("IPH0 "))
    assert source.startswith("IPH0 PD0 0 PWL(0 5.0000n")
    assert source.rstrip(")").endswith("40.0000n")
    change = float(source.split()[-2].rstrip("n")) * 1e-9
    assert change < vectors.exposure_windows(2, 2.5e-6)[1]


def test_nonzero_first_vector_fails(tmp_path):
    with pytest.raises(vectors.VectorError):
        vectors.read_table(table(tmp_path, "first,2,0,1,0,0,0,0,0,0,0," + "5," * 7 + "5"))


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(vectors.VectorError):
        vectors.read_table(table(tmp_path, "zero,2,0,0,0,0,0,0,0,0,0,x,5,5,5,5,5,5,5"))
    with pytest.raises(vectors.VectorError):
        vectors.read_table(table(tmp_path, "zero,2,0,0,0,0,0,0,0,0,0," + "500," * 7 + "5"))
    with pytest.raises(vectors.VectorError):
        vectors.read_table(tmp_path / "absent.csv")
