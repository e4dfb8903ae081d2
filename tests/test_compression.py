import math

import pytest

from karif import compression, figures, intermod
from karif.errors import MeasurementError

from test_figures import tran_table

# y = a1 x - a3 x^3 gives a fundamental of (1 - k A^2) a1 A with k = 3/4 a3 / a1, so the gain
# is 1 dB below its value at A0 where 1 - k A^2 = 10^(-1/20) (1 - k A0^2)
A1, A3 = 30.0, 2.0e4
PIN_LOSS_DB = 0.2


def amplitude_squared(level_dbm):
    return 2 * 50 * 1e-3 * 10 ** (level_dbm / 10)


def cubic_gain_db(level_dbm, a3=A3):
    return 20 * math.log10(A1 - 0.75 * a3 * amplitude_squared(level_dbm))


def cubic_p1db_dbm(lowest_dbm):
    k = 0.75 * A3 / A1
    return intermod.power_dbm(math.sqrt((1 - 10 ** (-1 / 20) * (1 - k * amplitude_squared(lowest_dbm))) / k))


def run(level_dbm, shift_i_db=0.0, shift_q_db=0.0, a3_i=A3, a3_q=A3):
    """Figures of one run whose I and Q follow the cubic, Q's P1dB shifted by shift_q_db."""
    return {
        "available_dbm": level_dbm,
        "input_dbm": level_dbm - PIN_LOSS_DB,
        "gain_i_db": cubic_gain_db(level_dbm - shift_i_db, a3_i),
        "gain_q_db": cubic_gain_db(level_dbm - shift_q_db, a3_q),
        "run": f"typ_tone_dbm_{level_dbm}",
    }


LEVELS = [-40.0 + 0.5 * step for step in range(37)]
COARSE = [-35.0, -30.0, -28.0, -26.0, -24.0, -22.0, -20.0]


def test_cubic_gives_its_compression_point():
    expected = cubic_p1db_dbm(LEVELS[0])
    result = compression.compression_point([run(level) for level in LEVELS])
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert result["p1db_input_dbm"] == pytest.approx(expected - PIN_LOSS_DB, abs=0.02)
    assert result["small_signal_gain_i_db"] == pytest.approx(cubic_gain_db(-40.0))


def test_coarse_levels_interpolate_near_the_cubic():
    expected = cubic_p1db_dbm(COARSE[0])
    assert -27.0 < expected < -25.0
    result = compression.compression_point([run(level) for level in COARSE])
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_levels_in_either_order():
    forward = compression.compression_point([run(level) for level in COARSE])
    backward = compression.compression_point([run(level) for level in reversed(COARSE)])
    assert backward == pytest.approx(forward)


def test_worse_channel_either_way():
    for shift_i, shift_q, worst in ((0.0, 3.0, "i"), (3.0, 0.0, "q")):
        result = compression.compression_point([run(level, shift_i, shift_q) for level in LEVELS])
        expected = cubic_p1db_dbm(LEVELS[0])
        assert result["p1db_dbm"] == pytest.approx(expected, abs=0.02)
        assert result[f"p1db_{worst}_dbm"] == pytest.approx(expected, abs=0.02)
        other = "q" if worst == "i" else "i"
        assert result[f"p1db_{other}_dbm"] == pytest.approx(cubic_p1db_dbm(LEVELS[0] - 3.0) + 3.0, abs=0.02)


def test_reference_is_the_lowest_level():
    # a gain 1.5 dB higher at the lowest level alone puts the 1 dB point at the next level
    runs = [run(level) for level in COARSE]
    runs[0]["gain_i_db"] += 1.5
    runs[0]["gain_q_db"] += 1.5
    result = compression.compression_point(runs)
    assert result["p1db_dbm"] < -29.0


def test_no_level_reaches_one_db_fails():
    with pytest.raises(MeasurementError, match="never 1 dB"):
        compression.compression_point([run(level, a3_i=A3 / 10, a3_q=A3 / 10) for level in COARSE])


def test_too_few_and_repeated_levels_fail():
    with pytest.raises(MeasurementError, match="three or more"):
        compression.compression_point([run(-35.0), run(-20.0)])
    with pytest.raises(MeasurementError, match="twice"):
        compression.compression_point([run(level) for level in [*COARSE, -26.0]])


def write_run(folder, name, text):
    path = folder / "spec" / "compression" / name
    path.mkdir(parents=True)
    if text is not None:
        (path / "post.log").write_text(text)


def post_log(figures_of_run):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures_of_run.items() if name != "run")


def test_reads_runs_by_corner(tmp_path):
    for level in COARSE:
        write_run(tmp_path, f"typ_tone_dbm_{level}", post_log(run(level)))
        write_run(tmp_path, f"slow_hot_tone_dbm_{level}", post_log(run(level, 2.0, 2.0)))
    corners = compression.read_runs([tmp_path])
    assert sorted(corners) == ["slow_hot", "typ"]
    typ = compression.compression_point(corners["typ"])["p1db_dbm"]
    slow_hot = compression.compression_point(corners["slow_hot"])["p1db_dbm"]
    assert typ == pytest.approx(cubic_p1db_dbm(COARSE[0]), abs=0.1)
    assert slow_hot - typ == pytest.approx(cubic_p1db_dbm(COARSE[0] - 2.0) + 2.0 - cubic_p1db_dbm(COARSE[0]), abs=0.1)


@pytest.mark.parametrize("name, text, message", [
    ("typ_tone_dbm_-30.0", None, "no such file"),
    ("typ_tone_dbm_-30.0", "error: differential dc of +2.00 mV\n", "no figures"),
    ("typ_tone_dbm_-30.0", "available_dbm = -30\ninput_dbm = -30.2\ngain_i_db = 29.9\ngain_q_db = abc\n", "not a number"),
    ("typ_tone_dbm_-30.0", "available_dbm = -30\ninput_dbm = -30.2\ngain_i_db = 29.9\n", "no gain_q_db"),
    ("typ_tone_dbm_-30.0", post_log(run(-25.0)), "the folder -30.0 dBm"),
    ("typ_at_-30", post_log(run(-30.0)), "not a run at one tone level"),
])
def test_missing_or_garbled_run_fails(tmp_path, name, text, message):
    write_run(tmp_path, "typ_tone_dbm_-35.0", post_log(run(-35.0)))
    write_run(tmp_path, name, text)
    with pytest.raises(MeasurementError, match=message):
        compression.read_runs([tmp_path])


def test_a_level_missing_at_one_corner_fails(tmp_path):
    for level in COARSE:
        write_run(tmp_path, f"typ_tone_dbm_{level}", post_log(run(level)))
    for level in COARSE[:-1]:
        write_run(tmp_path, f"slow_hot_tone_dbm_{level}", post_log(run(level)))
    with pytest.raises(MeasurementError, match="different levels"):
        compression.read_runs([tmp_path])


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no compression runs"):
        compression.read_runs([tmp_path])
    with pytest.raises(MeasurementError, match="no run folder"):
        compression.read_runs([])


def test_post_figures_carry_the_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "-25.0")
    result = figures.compression(tran_table(tmp_path, gain_i=20.0, gain_q=18.0))
    assert result["available_dbm"] == -25.0
    assert result["input_dbm"] == pytest.approx(intermod.power_dbm(3e-3), abs=0.02)
    assert result["gain_i_db"] == pytest.approx(20 * math.log10(20), abs=0.02)
    assert result["gain_q_db"] == pytest.approx(20 * math.log10(18), abs=0.02)
    assert result["output_q_v"] == pytest.approx(18 * 3e-3, rel=1e-3)


def test_post_refuses_an_unknown_level(tmp_path, monkeypatch):
    table = tran_table(tmp_path)
    monkeypatch.delenv("SIGNOFF_TONE_DBM", raising=False)
    with pytest.raises(MeasurementError, match="not set"):
        figures.compression(table)
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "loud")
    with pytest.raises(MeasurementError, match="not a number"):
        figures.compression(table)
