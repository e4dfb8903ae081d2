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
        "input_low_dbm": low["input_dbm"],
        "input_high_dbm": high["input_dbm"],
        "iip3_low_level_dbm": low["iip3_dbm"],
        "iip3_high_level_dbm": high["iip3_dbm"],
    }
    if len(singles) > 1:
        raise MeasurementError(f"{len(singles)} one-tone runs found, one expected")
    if singles:
        floor = max(singles[0]["im3_low_dbv"], singles[0]["im3_high_dbv"])
        nearest = min(pairs, key=lambda run: abs(run["input_dbm"] - singles[0]["input_dbm"]))
        result["floor_below_im3_db"] = min(nearest["im3_low_dbv"], nearest["im3_high_dbv"]) - floor
    return result


def corner_of(folder, corners):
    """The corner a signoff run folder belongs to; its name is the corner, then any changed parameters."""
    found = [corner for corner in corners if folder == corner or folder.startswith(corner + "_")]
    if len(found) != 1:
        raise MeasurementError(f"run folder {folder!r} names {'no' if not found else 'more than one'} corner of {', '.join(corners)}")
    return found[0]


def corner_summary(runs):
    """Each corner's summary, named CORNER_FIGURE, and the worst intercept and slope over all corners.

    runs holds (corner, figures) pairs. Every corner needs its two two-tone levels,
    and exactly one one-tone run must give the floor at one of them.
    """
    grouped = {}
    for corner, figures in runs:
        grouped.setdefault(corner, []).append(figures)
    if not grouped:
        raise MeasurementError("no twotone runs")
    singles = [corner for corner, figures in runs if "floor_below_fundamental_db" in figures]
    if len(singles) != 1:
        raise MeasurementError(f"{len(singles)} one-tone runs found over the corners, one expected")

    result = {}
    worst = None
    slope_error = None
    for corner in sorted(grouped):
        for name, value in summary(grouped[corner]).items():
            result[f"{corner}_{name}"] = value
        for level in ("low", "high"):
            intercept = result[f"{corner}_iip3_{level}_level_dbm"]
            if worst is None or intercept < worst[1]:
                worst = (corner, intercept)
            measured = result[f"{corner}_im3_{level}_slope"]
            if slope_error is None or abs(measured - 3) > abs(slope_error - 3):
                slope_error = measured
    result["worst_iip3_dbm"] = worst[1]
    result["im3_slope_farthest_from_3"] = slope_error
    return worst[0], result


def cascade_dbm(*intercepts_dbm):
    """Input intercept of stages whose intercepts, all referred to one input, add as 1/IIP3 in power."""
    if not intercepts_dbm:
        raise MeasurementError("no stage intercept given")
    return -10 * math.log10(sum(10 ** (-value / 10) for value in intercepts_dbm))


def source_impedance(total, load):
    """Impedance behind a node whose total impedance is total, once the load on it is taken away."""
    if total == 0 or load == 0:
        raise MeasurementError("an impedance of zero leaves no source to split off")
    admittance = 1 / total - 1 / load
    if admittance == 0:
        raise MeasurementError("the load takes the whole admittance, so the source is open")
    return 1 / admittance


def _two_levels(runs, level, what):
    pairs = sorted((run for run in runs if "floor_below_fundamental_db" not in run and not any(name.endswith("floor_below_fundamental_db") for name in run)), key=lambda run: run[level])
    if len(pairs) != 2:
        raise MeasurementError(f"{len(pairs)} two-tone runs of the {what} found, two levels expected")
    return pairs


def stage_split(transfer_db, channel_runs, frozen_runs):
    """Pin-referred intercepts of the channel and of the switch and LNA at one corner, and their cascade.

    transfer_db is the whole front end's pin power to Gm-gate amplitude (dBV less dBm),
    which refers the channel's gate intercept to the pin. The frozen runs give the
    switch and LNA at the Gm gate of channel I. Levels pair up in order, low with low.
    """
    channel = _two_levels(channel_runs, "gate_dbv", "channel")
    frozen = _two_levels(frozen_runs, "input_dbm", "switch and LNA")
    result = {}
    for name, run_channel, run_frozen in zip(("low", "high"), channel, frozen):
        channel_dbm = run_channel["iip3_gate_dbv"] - transfer_db
        lna_dbm = run_frozen["gm_i_iip3_dbm"]
        result[f"channel_input_{name}_dbm"] = run_channel["gate_dbv"] - transfer_db
        result[f"channel_iip3_{name}_dbm"] = channel_dbm
        result[f"lna_input_{name}_dbm"] = run_frozen["input_dbm"]
        result[f"lna_iip3_{name}_dbm"] = lna_dbm
        result[f"lna_out_iip3_{name}_dbm"] = run_frozen["lna_out_iip3_dbm"]
        result[f"cascade_iip3_{name}_dbm"] = cascade_dbm(channel_dbm, lna_dbm)
    for product in ("low", "high"):
        result[f"channel_im3_{product}_slope"] = slope(
            channel[0]["gate_dbv"], 10 ** (channel[0][f"im3_{product}_dbv"] / 20),
            channel[1]["gate_dbv"], 10 ** (channel[1][f"im3_{product}_dbv"] / 20))
        result[f"lna_im3_{product}_slope"] = slope(
            frozen[0]["input_dbm"], 10 ** (frozen[0][f"gm_i_im3_{product}_dbv"] / 20),
            frozen[1]["input_dbm"], 10 ** (frozen[1][f"gm_i_im3_{product}_dbv"] / 20))

    singles = [run for run in channel_runs if "floor_below_fundamental_db" in run]
    if len(singles) > 1:
        raise MeasurementError(f"{len(singles)} one-tone runs of the channel found, one expected")
    if singles:
        nearest = min(channel, key=lambda run: abs(run["gate_dbv"] - singles[0]["gate_dbv"]))
        floor = max(singles[0]["im3_low_dbv"], singles[0]["im3_high_dbv"])
        result["channel_floor_below_im3_db"] = min(nearest["im3_low_dbv"], nearest["im3_high_dbv"]) - floor
    return result
