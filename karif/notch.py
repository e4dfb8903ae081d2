"""Corner of the dc notch from an ac response."""

import numpy as np

from karif.errors import MeasurementError


def corner_hz(frequency, response, reference_hz=1e6):
    """Frequency below reference_hz where |H| first falls 3 dB under |H(reference_hz)|."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise through three points or more")
    if not frequency[0] < reference_hz <= frequency[-1]:
        raise MeasurementError(f"reference {reference_hz:g} Hz lies outside the sweep")
    if np.any(magnitude <= 0):
        raise MeasurementError("zero response in the sweep")

    log_f = np.log10(frequency)
    log_h = np.log10(magnitude)
    level = np.interp(np.log10(reference_hz), log_f, log_h) - np.log10(np.sqrt(2))
    below = np.nonzero((frequency < reference_hz) & (log_h < level))[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below the reference: no notch in the sweep")
    low = below[-1]
    high = low + 1
    # straight line in log-log between the two points that bracket the level
    share = (level - log_h[low]) / (log_h[high] - log_h[low])
    return 10 ** (log_f[low] + share * (log_f[high] - log_f[low]))


def worst_in_window(values, low, high):
    """The value with the least margin, as a ratio, to either end of [low, high]."""
    values = [float(value) for value in values]
    if not values or any(value <= 0 for value in values):
        raise MeasurementError("values must be positive and at least one")
    return min(values, key=lambda value: min(value / low, high / value))
