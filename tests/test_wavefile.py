import pytest

from karif.errors import MeasurementError
from karif.wavefile import read_table

CASES = "tests/cases"


def test_real_and_complex_columns():
    table = read_table(f"{CASES}/wrdata_ac.txt")
    assert table.scale == "frequency"
    assert table["v(out)"][1] == pytest.approx(0.999605372 - 0.0198613356j)
    assert table["v(in)"].dtype.kind == "c"


def test_transient_columns():
    table = read_table(f"{CASES}/wrdata_tran.txt")
    assert table["time"][1] == pytest.approx(2e-10)
    assert table["v(in)"].dtype.kind == "f"


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(f"{CASES}/absent.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(f"{CASES}/wrdata_garbled.txt")


def test_short_line_fails():
    with pytest.raises(MeasurementError, match="fields"):
        read_table(f"{CASES}/wrdata_short.txt")


def test_missing_column_names_what_is_there():
    table = read_table(f"{CASES}/wrdata_tran.txt")
    with pytest.raises(MeasurementError, match="v\\(out\\)"):
        table["v(absent)"]
