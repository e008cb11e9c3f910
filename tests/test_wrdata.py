import numpy
import pytest

from rfmeas.wrdata import TableError, column, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_complex_pairs_and_real_columns(tmp_path):
    table = read_table(write(tmp_path / "t.txt", " frequency S_1_1 S_1_1 time\n 1e9 0.2 -0.1 3\n 2e9 0.3 0.4 4\n"))
    assert numpy.allclose(table["s_1_1"], [0.2 - 0.1j, 0.3 + 0.4j])
    assert numpy.allclose(table["time"], [3, 4])
    assert numpy.allclose(column(table, "FREQUENCY"), [1e9, 2e9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "absent.txt")


def test_garbled_number_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", " time v(out)\n 0 1\n 1e-12 nope\n 2e-12 3\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(write(tmp_path / "t.txt", " time v(out)\n 0 1\n 1e-12\n 2e-12 3\n"))


def test_missing_vector_fails(tmp_path):
    table = read_table(write(tmp_path / "t.txt", " time v(out)\n 0 1\n 1e-12 2\n 2e-12 3\n"))
    with pytest.raises(TableError):
        column(table, "i(vcc)")
