"""Image rejection of an I/Q pair of baseband phasors."""

import numpy as np

from karif.errors import MeasurementError


def image_rejection_db(phasor_i, phasor_q):
    """Wanted over image sideband, in dB, for a tone whose Q output leads I by 90 degrees.

    That is the upper sideband when the Q LO lags the I LO by a quarter period.
    A swapped pair or an inverted Q reads as a negative figure.
    """
    phasor_i, phasor_q = complex(phasor_i), complex(phasor_q)
    wanted = abs(phasor_i - 1j * phasor_q)
    image = abs(phasor_i + 1j * phasor_q)
    if wanted == 0 and image == 0:
        raise MeasurementError("both baseband phasors are zero")
    # an exactly ideal pair reads as 240 dB rather than infinity
    image = max(image, 1e-12 * wanted)
    wanted = max(wanted, 1e-12 * image)
    return 20 * np.log10(wanted / image)


def error_split(phasor_i, phasor_q):
    """Quadrature error of an upper-sideband tone as (phase error in degrees, gain error in dB).

    The phase error is how far Q leads I beyond 90 degrees, and the gain error
    is Q over I. An ideal pair gives (0, 0).
    """
    phasor_i, phasor_q = complex(phasor_i), complex(phasor_q)
    if phasor_i == 0 or phasor_q == 0:
        raise MeasurementError("a baseband phasor is zero, so the pair has no quadrature error")
    ratio = phasor_q / phasor_i
    phase = np.degrees(np.angle(ratio * -1j))
    return float(phase), float(20 * np.log10(abs(ratio)))


def image_rejection_from_split_db(phase_deg, gain_db):
    """Image rejection that a phase and gain error alone leave."""
    gain = 10 ** (gain_db / 20)
    cosine = np.cos(np.radians(phase_deg))
    wanted = 1 + 2 * gain * cosine + gain**2
    image = 1 - 2 * gain * cosine + gain**2
    # an exact pair reads as +-240 dB rather than infinity, as above
    image = max(image, 1e-24 * wanted)
    wanted = max(wanted, 1e-24 * image)
    return float(10 * np.log10(wanted / image))
