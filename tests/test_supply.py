import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.supply import power_mw


def test_two_supplies_add():
    time = np.linspace(0, 2e-6, 201)
    analog = 10e-3 + 2e-3 * np.sin(2 * np.pi * 1e6 * time)
    digital = np.full_like(time, 0.5e-3)
    assert power_mw(time, [(1.2, analog), (1.2, digital)], 0.5e-6, 1.5e-6) == pytest.approx(12.6, rel=1e-3)


def test_a_current_of_the_wrong_sign_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasurementError, match="sign"):
        power_mw(time, [(1.2, np.full_like(time, -10e-3))], 0.5e-6, 1.5e-6)


def test_no_supply_fails():
    with pytest.raises(MeasurementError):
        power_mw(np.linspace(0, 1, 3), [], 0.2, 0.8)
