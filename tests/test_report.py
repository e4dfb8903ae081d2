import pytest

from karif.errors import MeasurementError
from karif.report import read_figures, run_logs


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


def test_run_logs(tmp_path):
    for name in ("typ_sample_2", "typ_sample_1", "typ"):
        folder = tmp_path / "spec" / "rx_tran" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("irr_db = 30\n")
    logs = run_logs([tmp_path], "spec/rx_tran/*_sample_*/post.log", "samples")
    assert [log.parent.name for log in logs] == ["typ_sample_1", "typ_sample_2"]
    with pytest.raises(MeasurementError, match="no twotone runs"):
        run_logs([tmp_path], "spec/twotone/*/post.log", "twotone runs")
    with pytest.raises(MeasurementError, match="no run folder"):
        run_logs([], "spec/*/post.log", "runs")
