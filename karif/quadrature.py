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
