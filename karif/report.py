import math

from karif.errors import MeasurementError


def emit(name, value):
    """Print one figure as 'name = number', the form that signoff reads."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")
