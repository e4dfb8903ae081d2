import pytest

from karif.errors import MeasurementError
from karif.report import read_figures


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("iip3_dbm = -16.9\nnote: a line of words\ninput_dbm = -40.01\n")
    assert read_figures(log) == {"iip3_dbm": -16.9, "input_dbm": -40.01}
    log.write_text("iip3_dbm = lots\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures(log)
    with pytest.raises(MeasurementError, match="no such file"):
        read_figures(tmp_path / "missing.log")


def test_read_figures_of_an_empty_log_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("error: the operating point failed\n")
    with pytest.raises(MeasurementError, match="no figures"):
        read_figures(log)
