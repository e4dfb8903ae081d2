"""Refuses a transient window whose baseband inputs have not settled to VCM."""

from karif.errors import MeasurementError
from karif.tone import mean


def check_common_mode(time, pairs, vcm, start, stop, limit=0.020):
    """Raise unless the common mode of every baseband input pair lies within limit volts of VCM.

    pairs maps a channel's name to its (positive, negative) gate voltages. Each
    node alone may sit off VCM by the signal sampled when the settle switch
    opened, which the notch holds as a slow differential offset, so only the
    mean of the pair is judged, averaged over the window.
    """
    if not pairs:
        raise MeasurementError("no baseband input pair given")
    reference = mean(time, vcm, start, stop)
    far = {}
    for name, (positive, negative) in pairs.items():
        offset = mean(time, (positive + negative) / 2, start, stop) - reference
        if abs(offset) > limit:
            far[name] = offset
    if far:
        listed = ", ".join(f"{name} {offset * 1e3:+.1f} mV" for name, offset in far.items())
        raise MeasurementError(f"baseband input common mode off VCM over the window: {listed}")
    return reference
