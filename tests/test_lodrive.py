import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.lodrive import crossing_level

PERIOD = 1.0


def pair(rise, fall, cycles=12, vdd=1.2, low=0.0, steps=400):
    """Complementary gates with linear edges, the opposite phase rising over rise and falling over fall."""
    time = np.arange(0, cycles * PERIOD, PERIOD / steps)
    phase = time % PERIOD
    # positive: high from 0 to half a period, then falls; it rises at 0
    positive = np.interp(phase, [0, rise, 0.5, 0.5 + fall, 1.0], [low, vdd, vdd, low, low])
    negative = np.interp((phase + 0.5) % PERIOD, [0, rise, 0.5, 0.5 + fall, 1.0], [low, vdd, vdd, low, low])
    return time, positive, negative


# rise over 0.1, fall over 0.3: vdd (1 - t / 0.3) = vdd t / 0.1 at t = 0.075, so 0.9 V
@pytest.mark.parametrize("rise, fall, crossing", [(0.1, 0.1, 0.6), (0.1, 0.3, 0.9), (0.3, 0.1, 0.3)])
def test_edge_ratio_sets_the_crossing(rise, fall, crossing):
    time, positive, negative = pair(rise, fall)
    assert crossing_level(time, positive, negative, PERIOD)["crossing_v"] == pytest.approx(crossing, abs=0.01)


def test_gates_in_either_order():
    time, positive, negative = pair(0.1, 0.3)
    assert crossing_level(time, negative, positive, PERIOD)["crossing_v"] == pytest.approx(0.9, abs=0.01)


def test_worst_cycle_wins_wherever_it_is():
    time, positive, negative = pair(0.1, 0.3)
    _, slow_p, slow_n = pair(0.1, 0.1)
    for late in (False, True):
        pick = (time >= 7 * PERIOD) == late
        mixed_p = np.where(pick, slow_p, positive)
        mixed_n = np.where(pick, slow_n, negative)
        assert crossing_level(time, mixed_p, mixed_n, PERIOD)["crossing_v"] == pytest.approx(0.6, abs=0.01)


def test_swing_levels():
    time, positive, negative = pair(0.1, 0.3, low=0.05)
    levels = crossing_level(time, positive, negative, PERIOD)
    assert levels["low_v"] == pytest.approx(0.05)
    assert levels["high_v"] == pytest.approx(1.2)


def test_short_record_fails():
    time, positive, negative = pair(0.1, 0.1, cycles=5)
    with pytest.raises(MeasurementError):
        crossing_level(time, positive, negative, PERIOD)


def test_unequal_arrays_fail():
    time, positive, negative = pair(0.1, 0.1)
    with pytest.raises(MeasurementError):
        crossing_level(time, positive[:-1], negative, PERIOD)


def test_coarse_step_fails():
    time, positive, negative = pair(0.1, 0.1, steps=4)
    with pytest.raises(MeasurementError):
        crossing_level(time, positive, negative, PERIOD)
