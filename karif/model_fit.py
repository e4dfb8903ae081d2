"""Parameters of the behavioural model from block runs of the transistors."""

import math

import numpy as np

from karif.errors import MeasurementError
from karif.intermod import power_dbm

CHANNELS = ("i", "q")
SWITCHING = 2 / math.pi


def ratio(numerator, denominator, what):
    if denominator == 0:
        raise MeasurementError(f"{what}: zero reference, so no ratio")
    return numerator / denominator


def rf_gain(states, channel, frequency_hz):
    """Mean magnitude over the LO states of the Gm input over the pin, from .ac tables at RF."""
    if not states:
        raise MeasurementError("no LO state given for the RF gain")
    gains = [abs(ratio(at(table, f"gm_{channel}", frequency_hz), at(table, "pin", frequency_hz), "RF gain")) for table in states]
    return float(np.mean(gains))


def supply_gain(states, channel):
    """Differential output over the supply ripple, the larger of the LO states, signed by its real part."""
    if not states:
        raise MeasurementError("no LO state given for the supply coupling")
    gains = [complex(ratio(table[f"bb_{channel}"][0], table["supply"][0], "supply gain")) for table in states]
    return signed_magnitude(max(gains, key=abs))


def signed_magnitude(value):
    """Magnitude of a complex coefficient with the sign of its real part."""
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"coefficient {value} is not finite")
    return math.copysign(abs(value), value.real)


def log_crossing(frequency, magnitude, level, low, high):
    """Frequency between points low and high where the magnitude crosses level, straight in log-log."""
    share = (math.log(level) - math.log(magnitude[low])) / (math.log(magnitude[high]) - math.log(magnitude[low]))
    return 10 ** (math.log10(frequency[low]) + share * (math.log10(frequency[high]) - math.log10(frequency[low])))


def band_pass(frequency, response):
    """Mid-band gain, notch corner and pole of a response that is a high-pass times a low-pass.

    The corners are the -3 dB points on either side of the peak, which lie within
    0.1% of the two first-order corners when they are three decades apart.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 5 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise through five points or more")
    if np.any(magnitude <= 0):
        raise MeasurementError("zero response in the sweep")

    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its peak at the low end: no notch in the sweep")
    if above.size == 0:
        raise MeasurementError("the response never falls 3 dB below its peak at the high end: no pole in the sweep")
    low = below[-1]
    high = peak + above[0]
    notch_hz = log_crossing(frequency, magnitude, level, low, low + 1)
    pole_hz = log_crossing(frequency, magnitude, level, high - 1, high)
    if pole_hz < 100 * notch_hz:
        raise MeasurementError(f"notch at {notch_hz:g} Hz and pole at {pole_hz:g} Hz are too close to separate")

    # the peak still carries a little of both corners
    centre = frequency[peak]
    midband = magnitude[peak] * math.sqrt(1 + (notch_hz / centre) ** 2) * math.sqrt(1 + (centre / pole_hz) ** 2)
    return {"midband": float(midband), "notch_hz": float(notch_hz), "pole_hz": float(pole_hz)}


def shape(frequency_hz, notch_hz, pole_hz):
    """Magnitude of the notch high-pass times the channel pole."""
    high_pass = frequency_hz / math.hypot(frequency_hz, notch_hz)
    low_pass = 1 / math.hypot(1, frequency_hz / pole_hz)
    return high_pass * low_pass


def at(table, column, frequency_hz):
    """The complex value of a column at one frequency of an .ac table."""
    frequency = table["frequency"]
    index = int(np.argmin(np.abs(frequency - frequency_hz)))
    if abs(frequency[index] - frequency_hz) > 1e-6 * frequency_hz:
        raise MeasurementError(f"{table.path}: no point at {frequency_hz:g} Hz")
    return complex(table[column][index])


def conversion_factor(switching_gain, frozen_gain):
    """Running conversion gain over 2/pi of the frozen gain, both at the same baseband frequency."""
    if abs(frozen_gain) == 0:
        raise MeasurementError("frozen gain is zero")
    return abs(switching_gain) / (SWITCHING * abs(frozen_gain))


def low_frequency_conversion(offsets, factors, frozen_pole_hz):
    """Conversion factor at low offsets, and the running pole, from the factor at two offsets.

    The running channel has its own pole above the frozen one, so the ratio of running to
    frozen gain at offset f is k0 sqrt(1 + (f/fp)^2) / sqrt(1 + (f/fr)^2). Two offsets give
    k0 and fr.
    """
    (low, high), (factor_low, factor_high) = offsets, factors
    if not 0 < low < high:
        raise MeasurementError("offsets must be positive and rising")
    if factor_low <= 0 or factor_high <= 0:
        raise MeasurementError("conversion factors must be positive")
    frozen_low = 1 + (low / frozen_pole_hz) ** 2
    frozen_high = 1 + (high / frozen_pole_hz) ** 2
    squared = (factor_low / factor_high) ** 2
    denominator = squared * frozen_high * low**2 - frozen_low * high**2
    inverse_square = (frozen_low - squared * frozen_high) / denominator
    if inverse_square <= 0:
        raise MeasurementError(f"the factors {factor_low:.4f} and {factor_high:.4f} give no running pole")
    running_pole = 1 / math.sqrt(inverse_square)
    factor = factor_low * math.sqrt(1 + (low / running_pole) ** 2) / math.sqrt(frozen_low)
    return factor, running_pole


def effective_drive(amplitudes, index):
    """Drive that a cubic stage compresses tone index by: its own amplitude squared plus twice each other's.

    For y = g (x + c x^3) and tones of amplitudes A_k at unrelated frequencies, the output at
    tone k is g A_k (1 + 3/4 c (A_k^2 + 2 sum of the other A_j^2)).
    """
    if not 0 <= index < len(amplitudes):
        raise MeasurementError(f"no tone {index} among {len(amplitudes)}")
    squares = [abs(amplitude) ** 2 for amplitude in amplitudes]
    return squares[index] + 2 * (sum(squares) - squares[index])


def compression_cubic(first, second):
    """Small-signal gain g and cubic coefficient c of a stage y = g (x + c x^3) from one tone at two drives.

    first and second are (gain, drive) pairs: the tone's output over input phasor and the
    effective drive at the stage input, in either order. Both results are complex, so a
    stage whose phase moves with the drive keeps that in c.
    """
    (gain_low, drive_low), (gain_high, drive_high) = sorted((first, second), key=lambda pair: pair[1])
    for gain, drive in ((gain_low, drive_low), (gain_high, drive_high)):
        if not (math.isfinite(abs(gain)) and math.isfinite(drive)) or gain == 0 or drive <= 0:
            raise MeasurementError(f"gain {gain} at drive {drive} V^2 cannot be fitted")
    if drive_high < 1.5 * drive_low:
        raise MeasurementError(f"drives of {drive_low:.4g} and {drive_high:.4g} V^2 are too close to separate a cubic")
    slope = (gain_high - gain_low) / (drive_high - drive_low)
    small_signal = gain_low - slope * drive_low
    if small_signal == 0:
        raise MeasurementError("the small-signal gain extrapolates to zero")
    return complex(small_signal), complex(4 / 3 * slope / small_signal)


def intermodulation_cubic(product, gain, first, second):
    """Cubic coefficient c of a stage y = g (x + c x^3) from its product at 2 f1 - f2.

    first and second are the input phasors of the tones at f1 and f2, product the output
    phasor at 2 f1 - f2 and gain the stage's small-signal gain; x^3 holds 3/4 A1^2 conj(A2)
    at that frequency.
    """
    drive = gain * first**2 * complex(second).conjugate()
    if drive == 0 or not math.isfinite(abs(drive)) or not math.isfinite(abs(product)):
        raise MeasurementError("a tone or the gain of the intermodulation reading is zero or not finite")
    return complex(4 / 3 * product / drive)


def small_signal(gain, coefficient, drive):
    """A tone's gain with the compression of a cubic stage at this drive taken out."""
    return gain / (1 + 0.75 * coefficient * drive)


def pin_third_order(rf_stage, mixer_stage, rf_gain):
    """Cubic coefficient at the pin of the RF stage followed by the mixer, both ahead of the channel pole.

    The mixer's coefficient is referred to the Gm input, so it reaches the pin multiplied by
    the square of the RF gain magnitude.
    """
    return rf_stage + mixer_stage * abs(rf_gain) ** 2


def intercept_dbm(pin_coefficient, gate_coefficient, pin_to_gate):
    """IIP3 at the pin of a path with a cubic at the pin and another at the baseband gate.

    Two tones of amplitude A give IM3 over fundamental 3/4 |c| A^2, where c is the pin
    coefficient plus the gate coefficient times the square of the gain from pin to gate,
    so the intercept amplitude is sqrt(4 / (3 |c|)) into 50 ohm.
    """
    total = pin_coefficient + gate_coefficient * pin_to_gate**2
    if not math.isfinite(total):
        raise MeasurementError(f"third-order coefficient {total} is not finite")
    if total == 0:
        raise MeasurementError("no third-order term, so the intercept is unbounded")
    return power_dbm(math.sqrt(4 / (3 * abs(total))))


def model_intercept_dbm(parameters, frequency_hz):
    """The worse channel's IIP3 that the model's own cubics give for tones near this baseband frequency."""
    intercepts = []
    for channel in CHANNELS:
        try:
            gain = (parameters[f"rf_gain_{channel}"] * parameters[f"conversion_{channel}"] * SWITCHING
                    * parameters[f"mixer_gain_{channel}"]
                    * shape(frequency_hz, parameters[f"notch_hz_{channel}"], parameters[f"pole_hz_{channel}"]))
            intercepts.append(intercept_dbm(parameters[f"rf_third_order_{channel}"],
                                            parameters[f"gate_third_order_{channel}"], gain))
        except KeyError as missing:
            raise MeasurementError(f"no model parameter {missing.args[0]}") from None
    return min(intercepts)


def gain_error_db(model_gains, transistor_figures):
    """Worse channel's magnitude of model gain less transistor gain, both in dB."""
    errors = []
    for channel in CHANNELS:
        key = f"gain_{channel}_db"
        if channel not in model_gains or key not in transistor_figures:
            raise MeasurementError(f"no gain of channel {channel} to compare")
        errors.append(abs(model_gains[channel] - transistor_figures[key]))
    return max(errors)


def model_card(name, parameters):
    """An ngspice .model line for the OSDI module karif_rx."""
    if not parameters:
        raise MeasurementError("no model parameters")
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {key} is {value}")
    fields = " ".join(f"{key}={value:.9g}" for key, value in sorted(parameters.items()))
    return f".model {name} karif_rx {fields}\n"
