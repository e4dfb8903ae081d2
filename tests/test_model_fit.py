import math

import numpy as np
import pytest

from karif import model_fit
from karif.errors import MeasurementError
from karif.wavefile import read_table

from test_figures import write_table


def band_pass_response(frequency, midband, notch_hz, pole_hz):
    s = 1j * frequency
    return midband * (s / notch_hz) / (1 + s / notch_hz) / (1 + s / pole_hz)


def test_band_pass_recovers_gain_notch_and_pole():
    frequency = np.logspace(2, 8, 301)
    fit = model_fit.band_pass(frequency, band_pass_response(frequency, 9.7, 4.7e3, 14.5e6))
    assert fit["midband"] == pytest.approx(9.7, rel=2e-3)
    assert fit["notch_hz"] == pytest.approx(4.7e3, rel=5e-3)
    assert fit["pole_hz"] == pytest.approx(14.5e6, rel=5e-3)

    # a factor of 2 in either corner is seen
    doubled = model_fit.band_pass(frequency, band_pass_response(frequency, 9.7, 9.4e3, 29e6))
    assert doubled["notch_hz"] == pytest.approx(9.4e3, rel=5e-3)
    assert doubled["pole_hz"] == pytest.approx(29e6, rel=5e-3)


def test_band_pass_refuses_a_sweep_without_both_corners():
    frequency = np.logspace(4, 6, 101)
    with pytest.raises(MeasurementError, match="no notch"):
        model_fit.band_pass(frequency, band_pass_response(frequency, 9.7, 4.7e3, 14.5e6))
    frequency = np.logspace(2, 6, 101)
    with pytest.raises(MeasurementError, match="no pole"):
        model_fit.band_pass(frequency, band_pass_response(frequency, 9.7, 4.7e3, 14.5e6))
    with pytest.raises(MeasurementError):
        model_fit.band_pass(frequency[::-1], band_pass_response(frequency, 9.7, 4.7e3, 14.5e6))


def test_conversion_factor_of_a_known_commutation_loss():
    assert model_fit.conversion_factor(0.9 * 2 / math.pi * 5.0, 5.0) == pytest.approx(0.9)
    assert model_fit.conversion_factor(-0.45 * 2 / math.pi * 5.0, 5.0j) == pytest.approx(0.45)
    with pytest.raises(MeasurementError):
        model_fit.conversion_factor(1.0, 0.0)


def cascade_phasors(c1, c2, gain1, gain2, amplitude=0.015, frequency=1e6, pole_hz=14.5e6):
    """Time signals through x + c1 x^3, a first-order pole, then u + c2 u^3, and their phasors."""
    time = np.linspace(0, 1e-6, 20_001)
    x = amplitude * np.cos(2 * np.pi * frequency * time)
    current = gain1 * (x + c1 * x**3)

    # the pole acts on each harmonic of the Gm stage's output alone
    bins = np.fft.rfftfreq(time.size - 1, time[1] - time[0])
    filtered = np.fft.irfft(np.fft.rfft(current[:-1]) / (1 + 1j * bins / pole_hz), n=time.size - 1)
    gate = np.append(filtered, filtered[0])
    output = gain2 * (gate + c2 * gate**3)

    nodes = {name: model_fit.harmonics(time, value, frequency, 0, 1e-6) for name, value in (("gm", x), ("gate", gate), ("bb", output))}
    gate_shape = (1 + 1j * frequency / pole_hz) / (1 + 3j * frequency / pole_hz)
    return nodes, gate_shape


@pytest.mark.parametrize("c1, c2", [(-7.0, -1.0), (7.0, -1.0), (-3.5, -2.0)])
def test_third_order_of_both_stages(c1, c2):
    nodes, gate_shape = cascade_phasors(c1, c2, 4.7, 2.05)
    gm_stage, baseband_stage = model_fit.third_order(nodes["gm"], nodes["gate"], nodes["bb"], gate_shape, 1.0)
    assert gm_stage == pytest.approx(c1, rel=0.05)
    assert baseband_stage == pytest.approx(c2, rel=0.05, abs=0.05 * abs(c1) / 4.7**2)


def test_third_order_refuses_a_missing_tone():
    nodes, gate_shape = cascade_phasors(-7.0, -1.0, 4.7, 2.05)
    with pytest.raises(MeasurementError, match="no fundamental"):
        model_fit.third_order((0j, 0j), nodes["gate"], nodes["bb"], gate_shape, 1.0)


def test_gate_coefficient_folds_the_gm_stage_through_the_running_gain():
    # the Gm stage at -8 1/V^2 behind a running gain of 2 adds -2 at the gate
    assert model_fit.gate_third_order(-8.0, -1.0, 2.0) == pytest.approx(-3.0)
    assert model_fit.gate_third_order(8.0, -1.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        model_fit.gate_third_order(-8.0, -1.0, 0.0)


def test_rf_and_supply_gains_from_ac_tables(tmp_path):
    for state in (1, 2):
        write_table(tmp_path / f"rf{state}.txt", ("frequency", [2.441e9]), {"gm_i": [3.0 + 0j], "gm_q": [3.2j], "pin": [0.5 + 0j]})
    tables = [read_table(tmp_path / f"rf{state}.txt") for state in (1, 2)]
    assert model_fit.rf_gain(tables, "i") == pytest.approx(6.0)
    assert model_fit.rf_gain(tables, "q") == pytest.approx(6.4)

    write_table(tmp_path / "supply1.txt", ("frequency", [1e6]), {"bb_i": [-0.02 + 0j], "bb_q": [0.01 + 0j], "supply": [1.0 + 0j]})
    write_table(tmp_path / "supply2.txt", ("frequency", [1e6]), {"bb_i": [0.01 + 0j], "bb_q": [-0.03 + 0j], "supply": [1.0 + 0j]})
    supply = [read_table(tmp_path / "supply1.txt"), read_table(tmp_path / "supply2.txt")]
    assert model_fit.supply_gain(supply, "i") == pytest.approx(-0.02)
    assert model_fit.supply_gain(supply[::-1], "q") == pytest.approx(-0.03)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_fit.rf_gain([], "i")
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "model_rf_state1.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency gm_i gm_i pin pin\n2.441e9 3.0 zero 0.5 0.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(garbled)
    write_table(tmp_path / "rf.txt", ("frequency", [2.441e9]), {"gm_i": [3.0 + 0j], "pin": [0.5 + 0j]})
    table = read_table(tmp_path / "rf.txt")
    with pytest.raises(MeasurementError, match="no column"):
        model_fit.rf_gain([table], "q")


def test_model_card_lists_every_parameter_and_refuses_nan():
    card = model_fit.model_card("karif_fit", {"rf_gain_i": 6.7, "third_order_i": -2.0})
    assert card.startswith(".model karif_fit karif_rx ")
    assert "rf_gain_i=6.7" in card and "third_order_i=-2" in card
    with pytest.raises(MeasurementError):
        model_fit.model_card("karif_fit", {"rf_gain_i": float("nan")})


def running_over_frozen(offset, factor, frozen_pole_hz, running_pole_hz):
    return factor * math.hypot(1, offset / frozen_pole_hz) / math.hypot(1, offset / running_pole_hz)


def test_low_frequency_conversion_recovers_factor_and_running_pole():
    offsets = (10e6, 25e6)
    factors = [running_over_frozen(offset, 0.842, 14.5e6, 15.9e6) for offset in offsets]
    factor, running_pole = model_fit.low_frequency_conversion(offsets, factors, 14.5e6)
    assert factor == pytest.approx(0.842, rel=1e-6)
    assert running_pole == pytest.approx(15.9e6, rel=1e-6)

    # equal poles leave the factor flat
    flat, _ = model_fit.low_frequency_conversion(offsets, [0.5, 0.5 * (1 + 1e-9)], 14.5e6)
    assert flat == pytest.approx(0.5, rel=1e-6)


def test_low_frequency_conversion_refuses_a_fall_no_pole_explains_and_bad_offsets():
    with pytest.raises(MeasurementError, match="no running pole"):
        model_fit.low_frequency_conversion((10e6, 25e6), [0.9, 0.3], 14.5e6)
    with pytest.raises(MeasurementError):
        model_fit.low_frequency_conversion((25e6, 10e6), [0.8, 0.9], 14.5e6)
    with pytest.raises(MeasurementError):
        model_fit.low_frequency_conversion((10e6, 25e6), [0.0, 0.9], 14.5e6)


def test_running_rf_gain_loads_the_lna_with_both_channels():
    assert model_fit.running_rf_gain(5.0, 100.0, 0.0, 0.8) == pytest.approx(4.0)
    # each channel adds 1 mS against 100 ohm, so the LNA output falls by 1.2
    assert model_fit.running_rf_gain(5.0, 100.0, 1e-3, 0.8) == pytest.approx(4.0 / 1.2)
    assert model_fit.running_rf_gain(5.0, 100.0, 1e-3, 0.8, channels=1) == pytest.approx(4.0 / 1.1)


def test_gain_error_takes_the_worse_channel_either_way():
    transistors = {"gain_i_db": 29.5, "gain_q_db": 30.0}
    assert model_fit.gain_error_db({"i": 30.0, "q": 28.0}, transistors) == pytest.approx(2.0)
    assert model_fit.gain_error_db({"i": 27.5, "q": 30.5}, transistors) == pytest.approx(2.0)

    # a model below the transistors counts as much as one above
    assert model_fit.gain_error_db({"i": 23.5, "q": 30.0}, transistors) == pytest.approx(6.0)
    assert model_fit.gain_error_db({"i": 29.5, "q": 30.0}, transistors) == 0


def test_gain_error_needs_both_channels():
    with pytest.raises(MeasurementError, match="channel q"):
        model_fit.gain_error_db({"i": 30.0}, {"gain_i_db": 29.5, "gain_q_db": 30.0})
    with pytest.raises(MeasurementError, match="channel i"):
        model_fit.gain_error_db({"i": 30.0, "q": 30.0}, {"gain_q_db": 30.0})
