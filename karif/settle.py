"""Refuses a transient window whose baseband inputs have not settled."""

from karif.errors import MeasurementError
from karif.tone import mean, phasor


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


DC_SHARE = 0.05


def check_differential_dc(time, signal, frequency, start, stop, share=DC_SHARE):
    """Raise if the differential dc over the window exceeds share of the tone's amplitude.

    A tone present when the settle switch opens is held on the coupling caps as a
    differential dc that decays only with the notch. A tone that starts at sine
    phase after the release still leaves about 0.5% of its amplitude behind the
    notch, so the share must stay well above that. Returns the signed share.
    """
    amplitude = abs(phasor(time, signal, frequency, start, stop))
    if amplitude == 0:
        raise MeasurementError(f"no tone at {frequency:g} Hz to compare the dc with")
    offset = mean(time, signal, start, stop)
    if abs(offset) > share * amplitude:
        raise MeasurementError(
            f"differential dc of {offset * 1e3:+.2f} mV is {abs(offset) / amplitude:.1%} of the "
            f"{amplitude * 1e3:.2f} mV tone, over the {share:.0%} allowed: a tone was stored at the settle release")
    return offset / amplitude
