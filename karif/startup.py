"""Start-up time of the LO limiter after a supply ramp."""

import numpy as np

from karif.errors import MeasurementError


def startup_time(time, supply, output, period, low_share=0.1, high_share=0.9, settled_cycles=10):
    """Seconds from the end of the supply ramp until the output swings rail to rail in every cycle.

    The ramp ends where the supply first reaches 99% of its final value. A cycle is
    full swing when it dips below low_share and rises above high_share of that value.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (time.shape == supply.shape == output.shape) or time.size < 4:
        raise MeasurementError("time, supply and output must be equal arrays")
    if period <= 0:
        raise MeasurementError("period must be positive")
    final = supply[-1]
    if final <= 0:
        raise MeasurementError("the supply ends at or below zero")
    ramp_end = time[np.argmax(supply >= 0.99 * final)]

    edges = np.arange(ramp_end, time[-1] - period / 2, period)
    if edges.size < settled_cycles + 1:
        raise MeasurementError("too few LO cycles after the ramp")
    full = []
    for start in edges[:-1]:
        inside = (time >= start) & (time < start + period)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError("fewer than four samples in an LO cycle: time step too coarse")
        segment = output[inside]
        full.append(segment.min() < low_share * final and segment.max() > high_share * final)
    full = np.array(full)
    if not full[-settled_cycles:].all():
        raise MeasurementError("the output does not swing rail to rail at the end of the run")
    failing = np.nonzero(~full)[0]
    first = 0 if failing.size == 0 else failing[-1] + 1
    return edges[first] - ramp_end


def settling_time(time, supply, value, target, tolerance):
    """Seconds from the end of the supply ramp until value stays within tolerance of target.

    target is the node's operating point at full supply, so a circuit that starts
    into another state (a bias core stuck at zero current) never settles and is refused.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time.shape == supply.shape == value.shape) or time.size < 4:
        raise MeasurementError("time, supply and value must be equal arrays")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    final = supply[-1]
    if final <= 0:
        raise MeasurementError("the supply ends at or below zero")
    ramp_end = time[np.argmax(supply >= 0.99 * final)]

    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        raise MeasurementError(f"ends {value[-1] - target:+.4g} V from its operating point")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(time[last + 1] - ramp_end, 0.0)
