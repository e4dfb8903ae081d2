import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.settle import check_common_mode

TIME = np.linspace(0, 2e-6, 401)
VCM = np.full_like(TIME, 0.8)


def test_settled_pair_passes():
    signal = 0.02 * np.sin(2 * np.pi * 1e6 * TIME)
    pairs = {"i": (0.81 + signal, 0.795 - signal)}
    assert check_common_mode(TIME, pairs, VCM, 0.5e-6, 1.5e-6) == pytest.approx(0.8)


def test_a_held_differential_offset_passes():
    # the settle switch opened at a signal peak: each gate sits 22 mV off, in opposite directions
    pairs = {"i": (np.full_like(TIME, 0.778), np.full_like(TIME, 0.822))}
    check_common_mode(TIME, pairs, VCM, 0.5e-6, 1.5e-6)


def test_an_unsettled_pair_is_refused():
    falling = 0.8 - 0.24 * np.exp(-TIME / 1e-6)
    pairs = {"i": (VCM, VCM), "q": (falling, falling)}
    with pytest.raises(MeasurementError, match="q"):
        check_common_mode(TIME, pairs, VCM, 0.5e-6, 1.5e-6)


def test_just_inside_and_just_outside():
    check_common_mode(TIME, {"i": (np.full_like(TIME, 0.819), np.full_like(TIME, 0.819))}, VCM, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        check_common_mode(TIME, {"i": (np.full_like(TIME, 0.779), np.full_like(TIME, 0.781))}, VCM, 0.5e-6, 1.5e-6)


def test_no_pair_fails():
    with pytest.raises(MeasurementError):
        check_common_mode(TIME, {}, VCM, 0.5e-6, 1.5e-6)
