import math

import numpy as np
import pytest

from karif import commutation
from karif.errors import MeasurementError
from karif.wavefile import read_table

from test_figures import write_table

LO_HZ = 2.44e9
OFFSETS = (10e6, 25e6)
START, STOP = 0.0, 200e-9
TRANSCONDUCTANCE = 0.02
TRANSIMPEDANCE = 1500.0


def channel_run(path, common_source, commutation_factor, amplitude=0.01, drain_share=0.9, injection=1.1):
    """A switching run whose split is known at each offset: (common_source, commutation) per tone.

    drain_share of the Gm channel current reaches the drain terminal, and the quad's drain
    terminals carry injection times its channel current at baseband.
    """
    time = np.linspace(START, STOP, 100_001)
    bias = 0.85e-3
    gm = np.zeros_like(time)
    sources = np.zeros_like(time)
    output = np.zeros_like(time)
    for number, offset in enumerate(OFFSETS):
        tone = amplitude * np.cos(2 * np.pi * (LO_HZ + offset) * time + 0.3 * number)
        gm += tone
        sources += common_source[number] * TRANSCONDUCTANCE * tone
        sources += 0.3 * common_source[number] * TRANSCONDUCTANCE * amplitude * np.cos(2 * np.pi * (3 * LO_HZ + offset) * time)
        sources += 0.15 * common_source[number] * TRANSCONDUCTANCE * amplitude * np.cos(2 * np.pi * (LO_HZ - offset) * time)
        output += (commutation_factor[number] / injection * 2 / math.pi * common_source[number] * TRANSCONDUCTANCE * amplitude
                   * np.cos(2 * np.pi * offset * time - 0.7))
    drains = TRANSCONDUCTANCE * gm

    # quad_3 carries no signal, so quad_1 and quad_2 hold the source and output sums
    columns = {
        "gm": gm,
        "bb": -TRANSIMPEDANCE * injection * output,
        "gm_p": bias + drains / 2,
        "gm_n": bias - drains / 2,
        "quad_1": bias / 2 + (sources - output) / 2,
        "quad_2": bias / 2 + (sources + output) / 2,
        "quad_3": np.full_like(time, bias / 2),
        "quad_4": np.full_like(time, bias / 2),
        "drain_p": bias + drain_share * drains / 2,
        "drain_n": bias - drain_share * drains / 2,
        "quad_drain_1": bias / 2 + (sources - injection * output) / 2,
        "quad_drain_2": bias / 2 + (sources + injection * output) / 2,
        "quad_drain_3": np.full_like(time, bias / 2),
        "quad_drain_4": np.full_like(time, bias / 2),
    }
    write_table(path, ("time", time), columns)
    return read_table(path)


def test_split_of_a_known_channel(tmp_path):
    run = channel_run(tmp_path / "run.txt", (0.8, 0.6), (0.9, 0.7))
    frozen = TRANSIMPEDANCE * TRANSCONDUCTANCE * 10 ** (0.1 / 20)
    low = commutation.split(run, LO_HZ, 10e6, START, STOP, frozen)
    assert low["common_source"] == pytest.approx(0.8, rel=2e-3)
    assert low["commutation"] == pytest.approx(0.9, rel=2e-3)
    assert low["transconductance"] == pytest.approx(TRANSCONDUCTANCE, rel=2e-3)
    assert low["transimpedance"] == pytest.approx(TRANSIMPEDANCE, rel=2e-3)
    assert low["running_gain"] == pytest.approx(2 / math.pi * 0.8 * 0.9 * TRANSIMPEDANCE * TRANSCONDUCTANCE, rel=3e-3)
    assert low["common_source_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert low["gm_drain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    assert low["quad_source_db"] == pytest.approx(20 * math.log10(0.8 / 0.9), abs=0.02)
    assert low["source_image"] == pytest.approx(0.15, rel=0.01)
    assert low["source_third_upper"] == pytest.approx(0.3, rel=0.01)
    assert low["source_third_lower"] < 0.01
    assert low["commutation_channel_db"] == pytest.approx(20 * math.log10(0.9 / 1.1), abs=0.02)
    assert low["residual_db"] == pytest.approx(-0.1, abs=0.02)
    assert low["running_over_frozen_db"] == pytest.approx(20 * math.log10(0.72) - 0.1, abs=0.02)

    # each offset reads its own tone
    high = commutation.split(run, LO_HZ, 25e6, START, STOP, frozen)
    assert high["common_source"] == pytest.approx(0.6, rel=2e-3)
    assert high["commutation"] == pytest.approx(0.7, rel=2e-3)


def test_split_refuses_bad_inputs(tmp_path):
    run = channel_run(tmp_path / "run.txt", (0.8, 0.6), (0.9, 0.7))
    with pytest.raises(MeasurementError, match="frozen"):
        commutation.split(run, LO_HZ, 10e6, START, STOP, 0.0)
    with pytest.raises(MeasurementError, match="not coherent"):
        commutation.split(run, LO_HZ, 10e6, START, 0.9 * STOP, 30.0)

    # a run without one quad current
    columns = {name: values for name, values in run.columns.items() if name not in ("time", "quad_1")}
    write_table(tmp_path / "short.txt", ("time", run["time"]), columns)
    with pytest.raises(MeasurementError, match="quad_1"):
        commutation.split(read_table(tmp_path / "short.txt"), LO_HZ, 10e6, START, STOP, 30.0)

    # quiet quad: no source current to divide by
    silent = channel_run(tmp_path / "silent.txt", (0.0, 0.0), (0.9, 0.7))
    with pytest.raises(MeasurementError, match="quad source"):
        commutation.split(silent, LO_HZ, 10e6, START, STOP, 30.0)


def trapezoid(time, period, rise, fall, high):
    """A square wave with linear edges, rising at the start of each period."""
    phase = np.mod(time, period)
    flat = period / 2 - rise
    wave = np.where(phase < rise, phase / rise, 1.0)
    wave = np.where(phase >= rise + flat, np.clip(1 - (phase - rise - flat) / fall, 0, 1), wave)
    return high * wave


def test_edges_tell_rise_from_fall():
    time = np.linspace(0, 10e-9, 200_001)
    period = 1 / LO_HZ
    wave = trapezoid(time, period, 40e-12, 70e-12, 1.2)
    rise, fall = commutation.edges(time, wave, 1e-9, 9e-9, 0.12, 1.08)
    assert rise == pytest.approx(0.8 * 40e-12, rel=0.02)
    assert fall == pytest.approx(0.8 * 70e-12, rel=0.02)
    rise, fall = commutation.edges(time, trapezoid(time, period, 70e-12, 40e-12, 1.2), 1e-9, 9e-9, 0.12, 1.08)
    assert rise == pytest.approx(0.8 * 70e-12, rel=0.02)
    assert fall == pytest.approx(0.8 * 40e-12, rel=0.02)


def test_edges_refuse_a_line_without_full_swing():
    time = np.linspace(0, 10e-9, 20_001)
    with pytest.raises(MeasurementError, match="no full swing"):
        commutation.edges(time, 0.6 + 0.3 * np.sin(2 * np.pi * LO_HZ * time), 1e-9, 9e-9, 0.12, 1.08)
    with pytest.raises(MeasurementError):
        commutation.edges(time, time, 1e-9, 9e-9, 1.08, 0.12)


def test_crossing_level_of_offset_lines():
    time = np.linspace(0, 10e-9, 100_001)
    phase = 2 * np.pi * LO_HZ * time
    positive = 0.55 + 0.6 * np.sin(phase)
    negative = 0.55 - 0.6 * np.sin(phase)
    assert commutation.crossing_level(time, positive, negative, 1e-9, 9e-9) == pytest.approx(0.55, abs=1e-3)
    assert commutation.crossing_level(time, positive + 0.1, negative + 0.1, 1e-9, 9e-9) == pytest.approx(0.65, abs=1e-3)
    with pytest.raises(MeasurementError, match="do not cross"):
        commutation.crossing_level(time, positive + 2, negative, 1e-9, 9e-9)
