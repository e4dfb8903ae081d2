import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.tone import mean, phasor


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def test_phasor_of_a_known_tone():
    time = uneven_time(1.6e-6, 4000)
    value = 0.3 * np.cos(2 * np.pi * 1e6 * time + 0.7) + 0.05
    result = phasor(time, value, 1e6, 0.5e-6, 1.5e-6)
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(result) == pytest.approx(0.7, abs=1e-3)


def test_phasor_at_rf_on_a_coarse_step():
    time = uneven_time(1.6e-6, 250_000)
    value = 0.02 * np.sin(2 * np.pi * 2.441e9 * time)
    result = phasor(time, value, 2.441e9, 0.5e-6, 1.5e-6)
    assert abs(result) == pytest.approx(0.02, rel=0.01)
    assert np.angle(result) == pytest.approx(-np.pi / 2, abs=0.02)


def test_phasor_ignores_a_coherent_neighbour():
    time = uneven_time(1.6e-6, 20000)
    value = 0.1 * np.cos(2 * np.pi * 1e6 * time) + 0.4 * np.cos(2 * np.pi * 3e6 * time)
    assert abs(phasor(time, value, 1e6, 0.5e-6, 1.5e-6)) == pytest.approx(0.1, rel=1e-3)


def test_phasor_refuses_an_incoherent_window():
    time = uneven_time(1.6e-6, 4000)
    with pytest.raises(MeasurementError, match="coherent"):
        phasor(time, np.cos(2 * np.pi * 1e6 * time), 1e6, 0.5e-6, 1.3e-6)


def test_phasor_refuses_a_window_outside_the_data():
    time = uneven_time(1.0e-6, 4000)
    with pytest.raises(MeasurementError, match="outside"):
        phasor(time, np.cos(2 * np.pi * 1e6 * time), 1e6, 0.5e-6, 1.5e-6)


def test_phasor_refuses_unequal_arrays():
    with pytest.raises(MeasurementError):
        phasor(np.linspace(0, 2e-6, 10), np.zeros(9), 1e6, 0.5e-6, 1.5e-6)


def test_mean_of_a_ramp():
    time = np.linspace(0, 2, 7)
    assert mean(time, 3 * time, 0.5, 1.5) == pytest.approx(3.0)
