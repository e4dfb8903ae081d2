import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.startup import settling_time, startup_time

PERIOD = 1 / 2.48e9


def square_after(start, ramp_end=30e-9, stop=200e-9, vdd=1.2):
    time = np.arange(0, stop, PERIOD / 40)
    supply = np.clip(time / ramp_end, 0, 1) * vdd
    square = np.where(np.sin(2 * np.pi * time / PERIOD) > 0, vdd, 0.0)
    output = np.where(time >= start, square, vdd / 2)
    return time, supply, output


def test_known_start():
    time, supply, output = square_after(72e-9)
    # the ramp reaches 99% at 29.7 ns
    assert startup_time(time, supply, output, PERIOD) == pytest.approx(72e-9 - 29.7e-9, abs=1.5 * PERIOD)


def test_starting_at_once_reads_zero():
    time, supply, output = square_after(0.0)
    assert startup_time(time, supply, output, PERIOD) == pytest.approx(0, abs=PERIOD)


def test_half_swing_never_starts():
    time, supply, _ = square_after(0.0)
    output = 0.3 + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(MeasurementError, match="rail to rail"):
        startup_time(time, supply, output, PERIOD)


def test_coarse_step_fails():
    time = np.linspace(0, 200e-9, 300)
    with pytest.raises(MeasurementError, match="coarse"):
        startup_time(time, np.full_like(time, 1.2), np.zeros_like(time), PERIOD)


def settling_case(settle_at, final=0.34, ramp_end=30e-9, stop=2e-6, vdd=1.2):
    time = np.linspace(0, stop, 4001)
    supply = np.clip(time / ramp_end, 0, 1) * vdd
    value = np.where(time < settle_at, final * time / settle_at, final)
    return time, supply, value


def test_settling_known_time():
    time, supply, value = settling_case(500e-9)
    # the ramp reaches 99% at 29.7 ns, and the value is within 2 mV from 497 ns on
    assert settling_time(time, supply, value, 0.34, 0.002) == pytest.approx(497e-9 - 29.7e-9, abs=2e-9)


def test_settling_reads_the_later_node_longer():
    early = settling_time(*settling_case(200e-9), 0.34, 0.002)
    late = settling_time(*settling_case(800e-9), 0.34, 0.002)
    assert late > 3 * early


def test_settling_refuses_another_state():
    time, supply, value = settling_case(500e-9)
    with pytest.raises(MeasurementError, match="operating point"):
        settling_time(time, supply, value, 0.30, 0.002)


def test_settling_refuses_unequal_arrays():
    time, supply, value = settling_case(500e-9)
    with pytest.raises(MeasurementError, match="equal"):
        settling_time(time, supply[:-1], value, 0.34, 0.002)
