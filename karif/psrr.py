"""Supply rejection with the LO quad frozen."""

import math

from karif.errors import MeasurementError


def conversion_gain(rf_gain, frozen_gain):
    """Running conversion gain as 2/pi of the frozen one, after the RF gain ahead of the Gm input."""
    return 2 / math.pi * abs(rf_gain) * abs(frozen_gain)


def psrr_db(rf_gain, frozen_gain, supply_gain):
    """Conversion gain over supply-to-differential-output gain, in dB."""
    if abs(supply_gain) == 0:
        raise MeasurementError("supply gain is zero: the ripple did not reach the circuit")
    gain = conversion_gain(rf_gain, frozen_gain)
    if gain == 0:
        raise MeasurementError("conversion gain is zero")
    return 20 * math.log10(gain / abs(supply_gain))
