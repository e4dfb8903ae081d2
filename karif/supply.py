"""Supply power over a window of a transient."""

import numpy as np

from karif.errors import MeasurementError
from karif.tone import mean


def power_mw(time, supplies, start, stop):
    """Mean power drawn, in mW, from supplies given as (voltage, current drawn) pairs of arrays or numbers."""
    if not supplies:
        raise MeasurementError("no supply given")
    total = 0.0
    for volts, current in supplies:
        drawn = mean(time, np.broadcast_to(volts, np.shape(current)) * np.asarray(current), start, stop)
        if drawn < 0:
            raise MeasurementError(f"a supply takes power in ({drawn * 1e3:.3g} mW): current sign or source wrong")
        total += drawn
    return total * 1e3
