"""Phasors of tones in transient data, over a coherent window."""

import numpy as np

from karif.errors import MeasurementError


def window(time, value, start, stop):
    """Samples within [start, stop], with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-d arrays of two samples or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    ends = np.array([start, stop])
    ends_value = np.interp(ends, time, value.real) + (1j * np.interp(ends, time, value.imag) if np.iscomplexobj(value) else 0)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([ends_value[0]], value[inside], [ends_value[1]]))


def phasor(time, value, frequency, start, stop):
    """Complex amplitude P such that value(t) holds Re(P exp(j 2 pi f t)).

    The data are taken as piecewise linear and integrated exactly against
    exp(-j w t), so a coarse time step costs no accuracy beyond the
    simulator's own. The window must hold a whole number of cycles.
    """
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    length = stop - start
    cycles = frequency * length
    if cycles < 1 - 1e-9 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasurementError(f"{cycles:.6f} cycles of {frequency:g} Hz in the window: not coherent")

    t, v = window(time, value, start, stop)
    omega = 2 * np.pi * frequency
    step = np.diff(t)
    keep = step > 0
    t0, h = t[:-1][keep], step[keep]
    v0, v1 = v[:-1][keep], v[1:][keep]
    slope = (v1 - v0) / h

    # segment integral of (v0 + slope tau) exp(-j w tau), tau from 0 to h
    decay = np.exp(-1j * omega * h)
    flat = v0 * (1j / omega) * (decay - 1)
    ramp = slope * (decay * (1j * h / omega + 1 / omega**2) - 1 / omega**2)
    total = np.sum(np.exp(-1j * omega * t0) * (flat + ramp))
    return 2 * total / length


def mean(time, value, start, stop):
    """Time average over [start, stop], trapezoidal."""
    t, v = window(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)
