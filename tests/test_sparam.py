import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.sparam import reflection, worst_db


def pin_voltage(impedance):
    return impedance / (impedance + 50.0)


def test_matched_and_known_loads():
    assert abs(reflection(pin_voltage(50.0), 1.0)) == pytest.approx(0, abs=1e-12)
    assert reflection(pin_voltage(100.0), 1.0) == pytest.approx(1 / 3)
    assert reflection(pin_voltage(25.0), 1.0) == pytest.approx(-1 / 3)


def test_worst_point_in_band_either_order():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    impedance = np.where(frequency < 2.45e9, 50.0, 75.0)
    impedance[frequency > 2.5e9] = 500.0
    s11 = reflection(pin_voltage(impedance), 1.0)
    expected = 20 * np.log10(25 / 125)
    assert worst_db(frequency, s11, 2.40e9, 2.48e9) == pytest.approx(expected)
    assert worst_db(frequency[::-1], s11[::-1], 2.40e9, 2.48e9) == pytest.approx(expected)


def test_band_not_covered_fails():
    frequency = np.linspace(2.41e9, 2.6e9, 31)
    with pytest.raises(MeasurementError, match="span"):
        worst_db(frequency, np.zeros(31), 2.40e9, 2.48e9)


def test_active_port_fails():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    with pytest.raises(MeasurementError, match="above 1"):
        worst_db(frequency, np.full(31, 1.5), 2.40e9, 2.48e9)
