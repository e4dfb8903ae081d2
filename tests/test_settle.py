import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.settle import check_common_mode, check_differential_dc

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


def tone(offset, amplitude=0.01):
    return offset + amplitude * np.sin(2 * np.pi * 1e6 * TIME + 0.3)


def test_a_clean_tone_passes():
    assert check_differential_dc(TIME, tone(0.0), 1e6, 0.5e-6, 1.5e-6) == pytest.approx(0.0, abs=1e-4)


def test_a_small_dc_passes_with_its_sign():
    assert check_differential_dc(TIME, tone(+0.4e-3), 1e6, 0.5e-6, 1.5e-6) == pytest.approx(+0.04, abs=1e-3)
    assert check_differential_dc(TIME, tone(-0.4e-3), 1e6, 0.5e-6, 1.5e-6) == pytest.approx(-0.04, abs=1e-3)


@pytest.mark.parametrize("offset", [+0.6e-3, -0.6e-3])
def test_a_stored_tone_is_refused_either_sign(offset):
    with pytest.raises(MeasurementError, match="6.0% of the 10.00 mV tone"):
        check_differential_dc(TIME, tone(offset), 1e6, 0.5e-6, 1.5e-6)


def test_the_share_is_of_the_amplitude_not_the_swing():
    # 0.6 mV is 3% of a 20 mV peak-to-peak swing, but 6% of its 10 mV amplitude
    with pytest.raises(MeasurementError):
        check_differential_dc(TIME, tone(0.6e-3), 1e6, 0.5e-6, 1.5e-6)
    check_differential_dc(TIME, tone(0.6e-3), 1e6, 0.5e-6, 1.5e-6, share=0.07)


def test_no_tone_fails():
    with pytest.raises(MeasurementError, match="no tone"):
        check_differential_dc(TIME, np.zeros_like(TIME), 1e6, 0.5e-6, 1.5e-6)


def test_a_missing_signal_fails():
    with pytest.raises(MeasurementError):
        check_differential_dc(TIME, np.array([]), 1e6, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        check_differential_dc(TIME, None, 1e6, 0.5e-6, 1.5e-6)
