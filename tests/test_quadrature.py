import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.quadrature import error_split, image_rejection_db, image_rejection_from_split_db


def hand_irr_db(gain_error, phase_error_deg):
    gain = 1 + gain_error
    cosine = np.cos(np.radians(phase_error_deg))
    return 10 * np.log10((1 + 2 * gain * cosine + gain**2) / (1 - 2 * gain * cosine + gain**2))


def test_known_gain_and_phase_error():
    phasor_i = 0.2 * np.exp(0.3j)
    phasor_q = 1.1 * 0.2 * np.exp(1j * (0.3 + np.pi / 2 + np.radians(5)))
    assert image_rejection_db(phasor_i, phasor_q) == pytest.approx(hand_irr_db(0.1, 5), abs=0.01)
    assert hand_irr_db(0.1, 5) == pytest.approx(23.79, abs=0.02)


def test_lower_sideband_reads_negative():
    phasor_i = 0.2 + 0j
    phasor_q = 1.1 * 0.2 * np.exp(-1j * (np.pi / 2 + np.radians(5)))
    assert image_rejection_db(phasor_i, phasor_q) == pytest.approx(-hand_irr_db(0.1, 5), abs=0.01)


def test_swapped_i_and_q_read_negative():
    phasor_i = 0.2 + 0j
    phasor_q = 0.2j
    assert image_rejection_db(phasor_i, phasor_q) > 100
    assert image_rejection_db(phasor_q, phasor_i) < -100


def test_zero_outputs_fail():
    with pytest.raises(MeasurementError):
        image_rejection_db(0, 0)


def test_known_phase_error_splits_and_rejects():
    phasor_i = 0.2 * np.exp(0.3j)
    phasor_q = 0.2 * np.exp(1j * (0.3 + np.pi / 2 + np.radians(4)))
    phase, gain = error_split(phasor_i, phasor_q)
    assert phase == pytest.approx(4.0, abs=1e-6)
    assert gain == pytest.approx(0.0, abs=1e-9)
    # 4 degrees alone leaves 20 log10(cot(2 deg)) = 29.14 dB
    assert image_rejection_from_split_db(phase, gain) == pytest.approx(29.14, abs=0.01)
    assert image_rejection_db(phasor_i, phasor_q) == pytest.approx(29.14, abs=0.01)


@pytest.mark.parametrize("phase_deg, gain_ratio", [(5, 1.1), (-5, 1.1), (5, 0.9), (-5, 0.9)])
def test_split_keeps_both_signs(phase_deg, gain_ratio):
    phasor_i = 0.05 * np.exp(-1.2j)
    phasor_q = gain_ratio * phasor_i * np.exp(1j * np.radians(90 + phase_deg))
    phase, gain = error_split(phasor_i, phasor_q)
    assert phase == pytest.approx(phase_deg, abs=1e-6)
    assert gain == pytest.approx(20 * np.log10(gain_ratio), abs=1e-9)
    assert image_rejection_from_split_db(phase, gain) == pytest.approx(image_rejection_db(phasor_i, phasor_q), abs=1e-6)


def test_split_of_a_lower_sideband_reads_near_180_degrees():
    phase, gain = error_split(0.2 + 0j, -0.2j)
    assert abs(phase) == pytest.approx(180.0, abs=1e-6)
    assert image_rejection_from_split_db(phase, gain) < -100


def test_split_of_a_dead_channel_fails():
    with pytest.raises(MeasurementError):
        error_split(0.2 + 0j, 0)
    with pytest.raises(MeasurementError):
        error_split(0, 0.2j)
