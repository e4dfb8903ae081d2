import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.notch import corner_hz, worst_in_window


def high_pass(frequency, corner, pole=15e6):
    return (1j * frequency / corner) / (1 + 1j * frequency / corner) / (1 + 1j * frequency / pole)


def test_first_order_corner():
    frequency = np.logspace(2, 8, 121)
    assert corner_hz(frequency, 5 * high_pass(frequency, 4.7e3)) == pytest.approx(4.7e3, rel=0.01)


def test_corner_is_taken_against_the_response_at_one_megahertz():
    # with a 3 MHz pole, |H(1 MHz)| is 0.95 of the passband, so the level sits at 0.67 and the corner at 0.905 of 2 kHz
    frequency = np.logspace(2, 8, 241)
    assert corner_hz(frequency, high_pass(frequency, 2.0e3, pole=3e6)) == pytest.approx(1.809e3, rel=0.01)


def test_no_notch_fails():
    frequency = np.logspace(2, 8, 121)
    with pytest.raises(MeasurementError, match="never falls"):
        corner_hz(frequency, np.ones_like(frequency))


def test_reference_outside_sweep_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasurementError, match="outside"):
        corner_hz(frequency, high_pass(frequency, 4.7e3))


def test_worst_in_window_either_order():
    assert worst_in_window([3.0, 9.0], 2, 11) == 9.0
    assert worst_in_window([9.0, 3.0], 2, 11) == 9.0
    assert worst_in_window([2.2, 9.0], 2, 11) == 2.2
    assert worst_in_window([9.0, 2.2], 2, 11) == 2.2


def test_worst_in_window_refuses_nothing():
    with pytest.raises(MeasurementError):
        worst_in_window([], 2, 11)
