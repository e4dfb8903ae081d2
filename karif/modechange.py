"""Settle releases, gate recovery and notch junctions over a mode-change transient."""

import numpy as np

from karif.errors import MeasurementError
from karif.tone import mean


def edges(time, signal, level, falling):
    """Times where signal crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal 1-d arrays of two samples or more")
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def releases(time, test, settle, supply):
    """For each TEST change, the first settle release after it.

    Fails when TEST never changes, when settle does not release after a change
    before the next one, or when an edge lies in the first sample.
    """
    level = supply / 2
    changes = np.sort(np.concatenate([edges(time, test, level, False), edges(time, test, level, True)]))
    if changes.size == 0:
        raise MeasurementError("TEST never changes in the run")
    opens = edges(time, settle, level, True)
    found = []
    for number, change in enumerate(changes):
        limit = changes[number + 1] if number + 1 < changes.size else np.inf
        after = opens[(opens > change) & (opens < limit)]
        if after.size == 0:
            raise MeasurementError(f"settle does not release after the TEST change at {change * 1e6:.3f} us")
        found.append(after[0])
    return changes, np.array(found)


def check_settle_held(time, settle, enables, supply):
    """Raise if an enable line changes while settle is open."""
    level = supply / 2
    for name, enable in enables.items():
        for edge in np.concatenate([edges(time, enable, level, False), edges(time, enable, level, True)]):
            if np.interp(edge, time, settle) < level:
                raise MeasurementError(f"{name} changes at {edge * 1e6:.3f} us with settle open")


def gate_error(time, gates, vcm, instants, span):
    """Largest |gate - VCM| over every gate after every instant, and the gate's name.

    Each gate and VCM are averaged over span seconds from the instant. The gates
    carry tens of mV of LO ripple through the coupling caps, which the baseband
    stage never sees, so span should hold whole LO periods; the charge that the
    settle switch injects as it opens is kept, since it stays on the caps.
    """
    if not gates or len(instants) == 0:
        raise MeasurementError("no gate or no instant to judge")
    errors = {}
    for name, gate in gates.items():
        errors[name] = max(abs(mean(time, gate, t, t + span) - mean(time, vcm, t, t + span)) for t in instants)
    name = max(errors, key=errors.get)
    return errors[name], name


def forward_voltage(junctions):
    """Largest forward voltage over time across a set of p-n junctions, and the junction's name.

    junctions maps a name to its (p side, n side) voltage arrays on one time base.
    """
    if not junctions:
        raise MeasurementError("no junction given")
    largest = {}
    for name, (p_side, n_side) in junctions.items():
        p_side, n_side = np.asarray(p_side, dtype=float), np.asarray(n_side, dtype=float)
        if p_side.size == 0 or p_side.shape != n_side.shape:
            raise MeasurementError(f"junction {name}: sides missing or of unequal length")
        largest[name] = float(np.max(p_side - n_side))
    name = max(largest, key=largest.get)
    return largest[name], name
