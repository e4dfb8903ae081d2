import math

import numpy as np
import pytest

from karif import figures, intermod
from karif.errors import MeasurementError

from test_figures import write_table


def test_power_of_a_known_pin_voltage():
    assert intermod.power_dbm(math.sqrt(2 * 50 * 1e-7)) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        intermod.power_dbm(0.0)


def test_iip3_from_one_level():
    # 40 dB from fundamental to IM3 puts the intercept 20 dB above the input
    assert intermod.iip3_dbm(-40.0, 0.1, 1e-3) == pytest.approx(-20.0)
    assert intermod.iip3_dbm(-35.0, 0.1, 1e-2) == pytest.approx(-25.0)


def test_iip3_refuses_missing_tones():
    with pytest.raises(MeasurementError, match="unbounded"):
        intermod.iip3_dbm(-40.0, 0.1, 0.0)
    with pytest.raises(MeasurementError, match="fundamental"):
        intermod.iip3_dbm(-40.0, 0.0, 1e-3)


def test_cubic_nonlinearity_gives_its_intercept():
    # y = a1 x + a3 x^3 puts IM3 at 3/4 a3 A^3 and the intercept amplitude at sqrt(4/3 a1/a3)
    a1, a3, amplitude = 10.0, -2000.0, 2e-3
    time = np.linspace(0, 5e-6, 200_001)
    x = amplitude * (np.cos(2 * np.pi * 1.0e6 * time) + np.cos(2 * np.pi * 1.2e6 * time))
    level = intermod.amplitudes(time, a1 * x + a3 * x**3, {"low": 1.0e6, "im3": 0.8e6}, 0, 5e-6)
    assert level["im3"] == pytest.approx(0.75 * abs(a3) * amplitude**3, rel=1e-3)
    expected = intermod.power_dbm(math.sqrt(4 / 3 * a1 / abs(a3)))
    assert intermod.iip3_dbm(intermod.power_dbm(amplitude), level["low"], level["im3"]) == pytest.approx(expected, abs=0.3)


def test_slope_of_a_third_order_product_either_order():
    assert intermod.slope(-40.0, 1e-3, -35.0, 1e-3 * 10 ** (15 / 20)) == pytest.approx(3.0)
    assert intermod.slope(-35.0, 1e-3 * 10 ** (15 / 20), -40.0, 1e-3) == pytest.approx(3.0)
    assert intermod.slope(-40.0, 1e-3, -35.0, 1e-3 * 10 ** (5 / 20)) == pytest.approx(1.0)


def test_slope_refuses_equal_levels_and_missing_products():
    with pytest.raises(MeasurementError, match="too close"):
        intermod.slope(-40.0, 1e-3, -40.0, 2e-3)
    with pytest.raises(MeasurementError):
        intermod.slope(-40.0, 0.0, -35.0, 1e-3)


def run_figures(input_dbm, im3_low_dbv, im3_high_dbv):
    return {"input_dbm": input_dbm, "fundamental_dbv": -20.0, "im3_low_dbv": im3_low_dbv, "im3_high_dbv": im3_high_dbv, "iip3_dbm": -17.0}


def test_summary_in_either_order():
    low, high = run_figures(-40.0, -80.0, -82.0), run_figures(-35.0, -65.0, -67.0)
    single = {"input_dbm": -35.0, "fundamental_dbv": -15.0, "im3_low_dbv": -110.0, "im3_high_dbv": -105.0, "floor_below_fundamental_db": 90.0}
    for runs in ([low, high, single], [single, high, low]):
        result = intermod.summary(runs)
        assert result["im3_low_slope"] == pytest.approx(3.0)
        assert result["im3_high_slope"] == pytest.approx(3.0)
        assert result["floor_below_im3_db"] == pytest.approx(-67.0 - -105.0)


def test_summary_needs_two_levels():
    with pytest.raises(MeasurementError, match="two levels"):
        intermod.summary([run_figures(-40.0, -80.0, -82.0)])


STEPS_PER_CYCLE = 20


def twotone_table(path, high_pin=3.1623e-3, im3_low=(1e-3, 1e-3), im3_high=(2e-3, 2e-3), gate_dc=0.0):
    """Pin tones of 3.1623 mV (-40 dBm), 0.1 V output fundamentals, IM3 of I and Q as given."""
    stop = 5.6e-6
    time = np.linspace(0, stop, int(stop * 2.4412e9 * STEPS_PER_CYCLE))
    pin = 3.1623e-3 * np.cos(2 * np.pi * 2.441e9 * time) + high_pin * np.cos(2 * np.pi * 2.4412e9 * time)

    def output(shift, low, high):
        tones = [(1.0e6, 0.1), (1.2e6, 0.1 if high_pin else 0.0), (0.8e6, low), (1.4e6, high)]
        return sum(amplitude * np.cos(2 * np.pi * frequency * time + shift) for frequency, amplitude in tones)

    bb_i = output(0.0, im3_low[0], im3_high[0])
    bb_q = output(np.pi / 2, im3_low[1], im3_high[1])
    vcm = np.full_like(time, 0.8)
    gate_i, gate_q = (bb_i / 10 + gate_dc) / 2, bb_q / 20
    return write_table(path, ("time", time), {
        "v(rf_in)": pin, "bb_i": bb_i, "bb_q": bb_q, "vcm": vcm,
        "gate_i_p": vcm + gate_i, "gate_i_n": vcm - gate_i, "gate_q_p": vcm + gate_q, "gate_q_n": vcm - gate_q,
    })


# linear interpolation at 20 points a cycle reads a pin tone 0.07 dB low
PIN_DBM = -40.0 + 40 * math.log10(math.sin(math.pi / STEPS_PER_CYCLE) / (math.pi / STEPS_PER_CYCLE))


@pytest.mark.parametrize("im3_low, im3_high", [((1e-3, 1e-3), (2e-3, 1e-3)), ((1e-3, 2e-3), (1e-3, 1e-3)), ((2e-3, 1e-3), (1e-3, 1e-3))])
def test_twotone_takes_the_worst_product(tmp_path, im3_low, im3_high):
    result = figures.twotone(twotone_table(tmp_path / "t.txt", im3_low=im3_low, im3_high=im3_high))
    assert result["input_dbm"] == pytest.approx(PIN_DBM, abs=0.01)
    assert result["fundamental_dbv"] == pytest.approx(-20.0, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(PIN_DBM + 10 * math.log10(0.1 / 2e-3), abs=0.02)
    assert max(result["im3_low_dbv"], result["im3_high_dbv"]) == pytest.approx(20 * math.log10(2e-3), abs=0.01)


def test_one_tone_reads_the_floor(tmp_path):
    result = figures.twotone(twotone_table(tmp_path / "t.txt", high_pin=0.0, im3_low=(1e-6, 1e-6), im3_high=(3e-6, 1e-6)))
    assert "iip3_dbm" not in result
    assert result["floor_below_fundamental_db"] == pytest.approx(20 * math.log10(0.1 / 3e-6), abs=0.01)


def test_twotone_refuses_a_stored_tone(tmp_path):
    with pytest.raises(MeasurementError, match="stored"):
        figures.twotone(twotone_table(tmp_path / "t.txt", gate_dc=1e-3))


def test_twotone_refuses_unequal_tones(tmp_path):
    with pytest.raises(MeasurementError, match="differ"):
        figures.twotone(twotone_table(tmp_path / "t.txt", high_pin=2e-3))
