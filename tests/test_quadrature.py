import numpy as np
import pytest

from karif.errors import MeasurementError
from karif.quadrature import image_rejection_db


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
