# ============================================================================
# test_wrdata.py    wrdata tables, whole and garbled
# ============================================================================

import pytest

from wrdata import read_table


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_columns_by_name(tmp_path):
    path = write(tmp_path, " time  bit_hi  bit_lo\n 0.0  1.8  0.0\n 1e-9  0.0  1.8\n")
    table = read_table(path, ["bit_lo", "bit_hi"])
    assert list(table["bit_hi"]) == [1.8, 0.0]
    assert list(table["bit_lo"]) == [0.0, 1.8]


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_table(str(tmp_path / "none.txt"), ["bit_hi"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "time bit_hi\n0 1\n"), ["bit_lo"])


@pytest.mark.parametrize("text", ["", "time bit_hi\n", "time bit_hi\n0 1 2\n", "time bit_hi\n0 x\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text), ["bit_hi"])
