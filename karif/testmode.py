"""What a tester reads in test mode, and how far it lies from receive mode."""

import math

import numpy as np

from karif import notch
from karif.errors import MeasurementError

IN_BAND_HZ = 1e6


def reading(frequency, response, in_band_hz=IN_BAND_HZ):
    """Notch corner in Hz and in-band gain in dB of one channel's ac response."""
    corner = notch.corner_hz(frequency, response, in_band_hz)
    log_f = np.log10(np.asarray(frequency, dtype=float))
    log_h = np.log10(np.abs(np.asarray(response)))
    gain_db = 20 * float(np.interp(math.log10(in_band_hz), log_f, log_h))
    return corner, gain_db


def worst(errors):
    """The entry of largest magnitude, kept with its sign and its key."""
    if not errors:
        raise MeasurementError("no channel to compare")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def agreement(test, receive):
    """Relative corner error and gain error in dB of each channel, test over receive.

    test and receive map a channel's name to its (corner, gain_db) reading.
    """
    if not test or set(test) != set(receive):
        raise MeasurementError(f"test mode reads channels {sorted(test)}, receive mode {sorted(receive)}")
    corner = {name: test[name][0] / receive[name][0] - 1 for name in test}
    gain = {name: test[name][1] - receive[name][1] for name in test}
    return corner, gain
