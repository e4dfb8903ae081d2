"""Levels of one LO pair at the quad gates."""

import numpy as np

from karif.errors import MeasurementError


def crossing_level(time, positive, negative, period, cycles=10):
    """Lowest voltage of the higher of the two gates over the last cycles.

    The quad's common source follows the higher gate, so this is the level that
    the Gm pair's drains fall towards at each commutation.
    """
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if not (time.shape == positive.shape == negative.shape) or time.size < 4:
        raise MeasurementError("time and both gates must be equal arrays")
    if period <= 0 or cycles < 1:
        raise MeasurementError("period and cycles must be positive")
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasurementError(f"fewer than {cycles} LO cycles in the record")

    last = time >= start
    if np.count_nonzero(last) < 8 * cycles:
        raise MeasurementError("fewer than eight samples an LO cycle: time step too coarse")
    upper = np.maximum(positive[last], negative[last])
    return {
        "crossing_v": float(upper.min()),
        "low_v": float(min(positive[last].min(), negative[last].min())),
        "high_v": float(min(positive[last].max(), negative[last].max())),
    }
