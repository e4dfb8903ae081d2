"""Input reflection from an ac run with a 50 ohm port."""

import numpy as np

from karif.errors import MeasurementError


def reflection(pin_voltage, source_voltage):
    """S11 of a port driven by source_voltage through its own reference resistance."""
    source_voltage = np.asarray(source_voltage)
    if np.any(source_voltage == 0):
        raise MeasurementError("source voltage is zero")
    return 2 * np.asarray(pin_voltage) / source_voltage - 1


def worst_db(frequency, s11, low, high):
    """Largest |S11| in dB over the band [low, high]; the data must span the band."""
    frequency = np.asarray(frequency, dtype=float)
    s11 = np.asarray(s11)
    if frequency.size == 0 or frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasurementError(f"the data do not span {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise MeasurementError("fewer than three points in the band")
    magnitude = np.abs(s11[band])
    if np.any(magnitude > 1 + 1e-6):
        raise MeasurementError("|S11| above 1: the port is active or the data are wrong")
    # an exactly matched port reads as -240 dB rather than minus infinity
    return 20 * np.log10(max(magnitude.max(), 1e-12))
