"""Input 1 dB compression point from single-tone runs at several levels."""

import re
from pathlib import Path

from karif.errors import MeasurementError
from karif.report import read_figures

CHANNELS = ("i", "q")
COMPRESSION_DB = 1.0
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_tone_dbm_(?P<level>-?\d+(?:\.\d+)?)$")
FIGURES = ("available_dbm", "input_dbm", "gain_i_db", "gain_q_db")
LEVEL_TOLERANCE_DB = 1e-6


def read_runs(folders):
    """The figures of every compression run under signoff run folders, as {corner: [figures, ...]}.

    Every run folder must hold a post log with the four figures, and its name must
    carry the same level as its figures, so a run that failed or was cut off stops
    the summary rather than dropping out of the table.
    """
    if not folders:
        raise MeasurementError("no run folder given")
    runs = [run for folder in folders for run in sorted(Path(folder).glob("spec/compression/*")) if run.is_dir()]
    if not runs:
        raise MeasurementError(f"no compression runs under {', '.join(map(str, folders))}")

    corners = {}
    for run in runs:
        name = RUN_NAME.match(run.name)
        if not name:
            raise MeasurementError(f"{run}: not a run at one tone level (corner_tone_dbm_LEVEL)")
        figures = read_figures(run / "post.log")
        missing = [figure for figure in FIGURES if figure not in figures]
        if missing:
            raise MeasurementError(f"{run}: no {', '.join(missing)} in its post log")
        if abs(figures["available_dbm"] - float(name["level"])) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(f"{run}: the post log reads {figures['available_dbm']:g} dBm, the folder {name['level']} dBm")
        corners.setdefault(name["corner"], []).append(figures | {"run": run.name})

    # a level missing at one corner only means a run that never started
    levels = {corner: sorted(run["available_dbm"] for run in found) for corner, found in corners.items()}
    if len({tuple(found) for found in levels.values()}) > 1:
        listed = "; ".join(f"{corner} at {', '.join(f'{level:g}' for level in found)} dBm" for corner, found in levels.items())
        raise MeasurementError(f"the corners ran different levels: {listed}")
    return corners


def gain_table(runs):
    """The runs of one corner sorted by available level, refusing repeats and fewer than three levels."""
    table = sorted(runs, key=lambda run: run["available_dbm"])
    levels = [run["available_dbm"] for run in table]
    if len(levels) < 3:
        raise MeasurementError(f"{len(levels)} levels given, three or more needed for a compression point")
    repeated = sorted({level for level, following in zip(levels, levels[1:]) if following - level < 0.01})
    if repeated:
        raise MeasurementError(f"level {', '.join(f'{level:g}' for level in repeated)} dBm given twice")
    return table


def crossing(levels, gains, compression_db=COMPRESSION_DB):
    """Where the gain first falls compression_db below its value at the lowest level, as a fraction of
    the way from one level index to the next (index 2.25 is a quarter of the way from the third to the fourth)."""
    reference = gains[0]
    for index in range(1, len(levels)):
        below, above = reference - gains[index - 1], reference - gains[index]
        if above >= compression_db:
            return index - 1 + (compression_db - below) / (above - below)
    raise MeasurementError(f"the gain falls {max(reference - gain for gain in gains):.2f} dB at most up to "
                           f"{levels[-1]:g} dBm, never {compression_db:g} dB")


def interpolate(values, position):
    """A column read at a fractional index, linear between its neighbours."""
    index = min(int(position), len(values) - 2)
    fraction = position - index
    return values[index] + fraction * (values[index + 1] - values[index])


def compression_point(runs):
    """Input 1 dB compression point of one corner, the worse of I and Q, at the antenna port
    (available power) and at the pin."""
    table = gain_table(runs)
    levels = [run["available_dbm"] for run in table]
    pins = [run["input_dbm"] for run in table]
    figures = {}
    positions = {}
    for channel in CHANNELS:
        gains = [run[f"gain_{channel}_db"] for run in table]
        positions[channel] = crossing(levels, gains)
        figures[f"small_signal_gain_{channel}_db"] = gains[0]
        figures[f"p1db_{channel}_dbm"] = interpolate(levels, positions[channel])
    worst = min(CHANNELS, key=lambda channel: positions[channel])
    figures["p1db_dbm"] = figures[f"p1db_{worst}_dbm"]
    figures["p1db_input_dbm"] = interpolate(pins, positions[worst])
    return figures
