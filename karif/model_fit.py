"""Parameters of the behavioural model from block runs of the transistors."""

import math

import numpy as np

from karif.errors import MeasurementError
from karif.tone import phasor

CHANNELS = ("i", "q")
SWITCHING = 2 / math.pi


def ratio(numerator, denominator, what):
    if denominator == 0:
        raise MeasurementError(f"{what}: zero reference, so no ratio")
    return numerator / denominator


def rf_gain(states, channel):
    """Mean magnitude over the LO states of the Gm input over the pin, from .ac tables at RF."""
    if not states:
        raise MeasurementError("no LO state given for the RF gain")
    gains = [abs(ratio(table[f"gm_{channel}"][0], table["pin"][0], "RF gain")) for table in states]
    return float(np.mean(gains))


def supply_gain(states, channel):
    """Differential output over the supply ripple, the larger of the LO states, signed by its real part."""
    if not states:
        raise MeasurementError("no LO state given for the supply coupling")
    gains = [complex(ratio(table[f"bb_{channel}"][0], table["supply"][0], "supply gain")) for table in states]
    worst = max(gains, key=abs)
    return math.copysign(abs(worst), worst.real)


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


def running_rf_gain(pin_to_lna, lna_impedance, admittance_change, divider, channels=2):
    """Pin to Gm input gain while the quads switch.

    The LNA output is taken as a Norton source into its frozen load impedance, to which each
    channel adds the change of its RF input admittance when it runs; divider is the running
    ratio of Gm input to LNA output.
    """
    loaded = pin_to_lna / (1 + channels * admittance_change * lna_impedance)
    return abs(loaded * divider)


def harmonics(time, value, frequency, start, stop):
    """Phasors of the fundamental and the third harmonic."""
    return phasor(time, value, frequency, start, stop), phasor(time, value, 3 * frequency, start, stop)


def third_order(gm, gate, output, gate_shape, output_shape):
    """Third-order coefficients of the Gm stage and of the baseband stage from one tone.

    gm, gate and output are (fundamental, third harmonic) phasors at the Gm input, the
    baseband gate and the output. gate_shape and output_shape are the linear responses at
    the third harmonic over those at the fundamental, from Gm input to gate and from gate
    to output. The Gm stage is taken as x + c1 x^3 ahead of its filter, the baseband stage
    as u + c2 u^3 ahead of its own; c1 is in 1/V^2 at the Gm input and c2 at the gate.
    """
    gm_fundamental, _ = gm
    gate_fundamental, gate_harmonic = gate
    output_fundamental, output_harmonic = output
    if min(abs(gm_fundamental), abs(gate_fundamental), abs(output_fundamental)) == 0:
        raise MeasurementError("no fundamental at one of the nodes of the linearity run")
    if gate_shape == 0 or output_shape == 0:
        raise MeasurementError("zero response at the third harmonic")

    gm_stage = 4 * gate_harmonic / (gate_shape * gate_fundamental * gm_fundamental**2)
    passed = output_harmonic * gate_fundamental / (output_shape * output_fundamental)
    baseband_stage = 4 * (passed - gate_harmonic) / gate_fundamental**3
    return gm_stage.real, baseband_stage.real


def gate_third_order(gm_stage, baseband_stage, switching_gate_gain):
    """The one coefficient at the baseband gate that carries both stages while the quad switches.

    The Gm stage's products are commutated with its fundamentals, so it appears at the gate
    divided by the square of the running gain from Gm input to gate.
    """
    if switching_gate_gain <= 0:
        raise MeasurementError("the running gain to the gate must be positive")
    return baseband_stage + gm_stage / switching_gate_gain**2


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
