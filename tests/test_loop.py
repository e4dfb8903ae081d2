import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.loop import phase_margin


def two_pole(frequency, gain, first, second):
    return gain / (1 + 1j * frequency / first) / (1 + 1j * frequency / second)


def hand_margin(gain, first, second):
    frequency = np.logspace(0, 12, 200001)
    magnitude = np.abs(two_pole(frequency, gain, first, second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def test_two_pole_margin():
    frequency = np.logspace(3, 11, 801)
    margin, crossover = phase_margin(frequency, two_pole(frequency, 20, 5e6, 3e8))
    expected, expected_crossover = hand_margin(20, 5e6, 3e8)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert 50 < margin < 80


def test_poor_margin_reads_low():
    frequency = np.logspace(3, 11, 801)
    margin, _ = phase_margin(frequency, two_pole(frequency, 1000, 5e6, 3e7))
    assert margin < 20


def test_positive_feedback_sign_fails():
    frequency = np.logspace(3, 11, 801)
    with pytest.raises(MeasurementError, match="sign"):
        phase_margin(frequency, -two_pole(frequency, 20, 5e6, 3e8))


def test_no_crossover_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(frequency, two_pole(frequency, 20, 5e6, 3e8))
