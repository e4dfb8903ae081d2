"""Third-order intermodulation of a two-tone transient."""

import math

from karif.errors import MeasurementError
from karif.tone import phasor


def amplitudes(time, value, frequencies, start, stop):
    """Peak amplitude of each named frequency over a coherent window."""
    return {name: abs(phasor(time, value, frequency, start, stop)) for name, frequency in frequencies.items()}


def power_dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak voltage into the reference resistance."""
    if amplitude <= 0:
        raise MeasurementError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def iip3_dbm(input_dbm, fundamental, product):
    """Input intercept from one level: the input plus half the fundamental-to-IM3 ratio in dB."""
    if fundamental <= 0:
        raise MeasurementError("no fundamental at the output")
    if product <= 0:
        raise MeasurementError("no IM3 product at the output, so the intercept is unbounded")
    return input_dbm + 10 * math.log10(fundamental / product)


def slope(level_low_dbm, product_low, level_high_dbm, product_high):
    """dB of IM3 change for each dB of input between two levels; 3 for a clean third-order product."""
    if product_low <= 0 or product_high <= 0:
        raise MeasurementError("an IM3 product of zero has no slope")
    if abs(level_high_dbm - level_low_dbm) < 0.1:
        raise MeasurementError(f"input levels {level_low_dbm:.2f} and {level_high_dbm:.2f} dBm are too close for a slope")
    return 20 * math.log10(product_high / product_low) / (level_high_dbm - level_low_dbm)


def summary(runs):
    """IM3 slopes between the two two-tone runs, and how far the one-tone floor lies below their IM3.

    runs holds the figures each run printed; two-tone runs carry iip3_dbm and a
    one-tone run carries floor_below_fundamental_db.
    """
    pairs = sorted((run for run in runs if "iip3_dbm" in run), key=lambda run: run["input_dbm"])
    singles = [run for run in runs if "floor_below_fundamental_db" in run]
    if len(pairs) != 2:
        raise MeasurementError(f"{len(pairs)} two-tone runs found, two levels expected")
    low, high = pairs
    result = {
        "im3_low_slope": slope(low["input_dbm"], 10 ** (low["im3_low_dbv"] / 20), high["input_dbm"], 10 ** (high["im3_low_dbv"] / 20)),
        "im3_high_slope": slope(low["input_dbm"], 10 ** (low["im3_high_dbv"] / 20), high["input_dbm"], 10 ** (high["im3_high_dbv"] / 20)),
        "iip3_spread_db": abs(high["iip3_dbm"] - low["iip3_dbm"]),
    }
    if len(singles) > 1:
        raise MeasurementError(f"{len(singles)} one-tone runs found, one expected")
    if singles:
        floor = max(singles[0]["im3_low_dbv"], singles[0]["im3_high_dbv"])
        nearest = min(pairs, key=lambda run: abs(run["input_dbm"] - singles[0]["input_dbm"]))
        result["floor_below_im3_db"] = min(nearest["im3_low_dbv"], nearest["im3_high_dbv"]) - floor
    return result
