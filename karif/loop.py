"""Phase margin from a broken-loop ac run."""

import numpy as np

from karif.errors import MeasurementError


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover in Hz of T(f).

    T is taken as minus returned over injected, so a negative-feedback loop has
    T near a positive real number at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != loop_gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise through three points or more, one T for each")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency: no crossover to judge")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"T starts at {phase[0]:.0f} deg: positive feedback or the sign convention is wrong")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one in the sweep")
    high = below[0]
    low = high - 1
    log_f = np.log10(frequency)
    share = np.log10(magnitude[low]) / (np.log10(magnitude[low]) - np.log10(magnitude[high]))
    crossover = 10 ** (log_f[low] + share * (log_f[high] - log_f[low]))
    phase_at = phase[low] + share * (phase[high] - phase[low])
    return 180 + phase_at, crossover
