"""Where the running conversion gain of one channel goes: the common sources and the commutation."""

import math

import numpy as np

from karif.errors import MeasurementError
from karif.tone import phasor, window

SWITCHING = 2 / math.pi


def db(value):
    if value <= 0:
        raise MeasurementError(f"{value:g} has no level in dB")
    return 20 * math.log10(value)


def magnitude(value, what):
    size = abs(value)
    if size == 0 or not math.isfinite(size):
        raise MeasurementError(f"{what}: no tone")
    return size


def split(run, lo_hz, offset_hz, start, stop, frozen_gain):
    """Loss at the common sources, commutation and the cross-check at one offset above the LO.

    run holds the Gm input (gm), the output (bb), the channel currents (ids) of the Gm
    pair (gm_p, gm_n) and of the quad (quad_1 .. quad_4), and the drain terminal currents
    of both (drain_p, drain_n, quad_drain_1 .. quad_drain_4). quad_1 and quad_2 have their
    sources on the gm_p drain, and quad_2 and quad_3 their drains on the positive output.
    """
    time = run["time"]
    rf_hz = lo_hz + offset_hz

    def tone(value, frequency, what):
        return magnitude(phasor(time, value, frequency, start, stop), what)

    gm_input = tone(run["gm"], rf_hz, "Gm input")
    gm_channel = tone(run["gm_p"] - run["gm_n"], rf_hz, "Gm channel current")
    gm_drain = tone(run["drain_p"] - run["drain_n"], rf_hz, "Gm drain current")
    source_signal = run["quad_1"] + run["quad_2"] - run["quad_3"] - run["quad_4"]
    sources = tone(source_signal, rf_hz, "quad source current")
    output = tone(run["quad_drain_2"] + run["quad_drain_3"] - run["quad_drain_1"] - run["quad_drain_4"], offset_hz,
                  "quad output current")
    output_channel = tone(run["quad_2"] + run["quad_3"] - run["quad_1"] - run["quad_4"], offset_hz,
                          "quad output channel current")
    baseband = tone(run["bb"], offset_hz, "baseband output")
    if frozen_gain <= 0:
        raise MeasurementError("frozen gain must be positive")

    common_source = sources / gm_channel
    commutation = output / (SWITCHING * sources)
    running = baseband / gm_input
    product = SWITCHING * common_source * commutation * frozen_gain
    return {
        "common_source": common_source,
        "commutation": commutation,
        "running_gain": running,
        "frozen_gain": frozen_gain,
        "transconductance": gm_channel / gm_input,
        "transimpedance": baseband / output,
        "common_source_db": db(common_source),
        "gm_drain_db": db(gm_drain / gm_channel),
        "quad_source_db": db(sources / gm_drain),
        "commutation_db": db(commutation),
        "commutation_channel_db": db(output_channel / (SWITCHING * sources)),
        "source_image": abs(phasor(time, source_signal, lo_hz - offset_hz, start, stop)) / sources,
        "source_third_upper": abs(phasor(time, source_signal, 3 * lo_hz + offset_hz, start, stop)) / sources,
        "source_third_lower": abs(phasor(time, source_signal, 3 * lo_hz - offset_hz, start, stop)) / sources,
        "running_over_frozen_db": db(running / (SWITCHING * frozen_gain)),
        "residual_db": db(running / product),
    }


def edges(time, value, start, stop, low, high):
    """Mean rise and fall times between the levels low and high over the window, in seconds."""
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    t, v = window(time, value, start, stop)

    def crossings(level):
        above = v >= level
        index = np.nonzero(above[1:] != above[:-1])[0]
        share = (level - v[index]) / (v[index + 1] - v[index])
        return t[index] + share * (t[index + 1] - t[index]), above[index + 1]

    rise, fall = [], []
    low_times, low_rising = crossings(low)
    high_times, high_rising = crossings(high)
    for moment, rising in zip(low_times, low_rising):
        if rising:
            later = high_times[(high_times > moment) & high_rising]
            if later.size:
                rise.append(later[0] - moment)
    for moment, rising in zip(high_times, high_rising):
        if not rising:
            later = low_times[(low_times > moment) & ~low_rising]
            if later.size:
                fall.append(later[0] - moment)
    if not rise or not fall:
        raise MeasurementError(f"no full swing between {low:g} and {high:g} in the window")
    return float(np.mean(rise)), float(np.mean(fall))


def crossing_level(time, positive, negative, start, stop):
    """Mean level of the two LO lines where they cross, in volts."""
    t, p = window(time, positive, start, stop)
    _, n = window(time, negative, start, stop)
    difference = p - n
    index = np.nonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))[0]
    if index.size < 2:
        raise MeasurementError("the LO lines do not cross in the window")
    share = difference[index] / (difference[index] - difference[index + 1])
    level = p[index] + share * (p[index + 1] - p[index])
    return float(np.mean(level))
