import math

import numpy as np
import pytest

from karif import model_fit
from karif.errors import MeasurementError
from karif.tone import phasor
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


def cubic_tones(coefficient, gain, amplitudes, offsets=(5e6, 25e6), length=0.2e-6):
    """Phasors of two tones into and out of y = gain (x + c x^3), sampled finely over a whole window."""
    time = np.linspace(0, length, 40_001)
    x = sum(amplitude * np.cos(2 * np.pi * offset * time + 0.3) for amplitude, offset in zip(amplitudes, offsets))
    y = gain * (x + coefficient * x**3)
    return [(phasor(time, x, offset, 0, length), phasor(time, y, offset, 0, length)) for offset in offsets]


def reading(tones, index=0):
    gain = tones[index][1] / tones[index][0]
    return gain, model_fit.effective_drive([source for source, _ in tones], index)


@pytest.mark.parametrize("coefficient", [-7.2, -1.0, 3.0])
def test_compression_gives_a_known_cubic_and_gain(coefficient):
    small = cubic_tones(coefficient, 4.7, (0.01, 0.01))
    large = cubic_tones(coefficient, 4.7, (0.06, 0.01))
    gain, cubic = model_fit.compression_cubic(reading(small), reading(large))
    assert cubic.real == pytest.approx(coefficient, rel=0.02)
    assert gain.real == pytest.approx(4.7, rel=1e-4)
    assert abs(cubic.imag) < 1e-3 * abs(coefficient)

    # either order, and the second tone's gain with its compression taken out
    again, recubic = model_fit.compression_cubic(reading(large), reading(small))
    assert (again, recubic) == (pytest.approx(gain), pytest.approx(cubic))
    second, drive = reading(large, 1)
    assert model_fit.small_signal(second, cubic, drive).real == pytest.approx(4.7, rel=1e-3)


@pytest.mark.parametrize("coefficient", [45.0, -300.0])
def test_intermodulation_gives_a_known_cubic_from_either_product(coefficient):
    time = np.linspace(0, 0.2e-6, 40_001)
    first, second = 0.011 * np.exp(0.4j), 0.0019 * np.exp(-1.1j)
    # tones 40 MHz above a carrier at zero, so both products land on positive bins
    x = (first * np.exp(2j * np.pi * 45e6 * time) + second * np.exp(2j * np.pi * 65e6 * time)).real
    y = 6.3 * (x + coefficient * x**3)
    lower = phasor(time, y, 2 * 45e6 - 65e6, 0, 0.2e-6)
    upper = phasor(time, y, 2 * 65e6 - 45e6, 0, 0.2e-6)
    assert model_fit.intermodulation_cubic(lower, 6.3, first, second) == pytest.approx(coefficient, rel=1e-3)
    assert model_fit.intermodulation_cubic(upper, 6.3, second, first) == pytest.approx(coefficient, rel=1e-3)
    # a product read against the wrong tone order is off by the ratio of the tones
    assert abs(model_fit.intermodulation_cubic(lower, 6.3, second, first)) == pytest.approx(abs(coefficient) * 0.011 / 0.0019, rel=1e-3)
    with pytest.raises(MeasurementError):
        model_fit.intermodulation_cubic(lower, 6.3, first, 0j)
    with pytest.raises(MeasurementError):
        model_fit.intermodulation_cubic(complex("nan"), 6.3, first, second)


def test_effective_drive_counts_the_other_tone_twice():
    assert model_fit.effective_drive([0.1, 0.02], 0) == pytest.approx(0.01 + 2 * 0.0004)
    assert model_fit.effective_drive([0.1, 0.02j], 1) == pytest.approx(0.0004 + 2 * 0.01)
    with pytest.raises(MeasurementError):
        model_fit.effective_drive([0.1, 0.02], 2)


def test_compression_refuses_equal_drives_and_a_missing_tone():
    with pytest.raises(MeasurementError, match="too close"):
        model_fit.compression_cubic((4.7, 1e-4), (4.69, 1.2e-4))
    with pytest.raises(MeasurementError):
        model_fit.compression_cubic((0j, 1e-4), (4.6, 4e-3))
    with pytest.raises(MeasurementError):
        model_fit.compression_cubic((4.7, 0.0), (4.6, 4e-3))
    with pytest.raises(MeasurementError):
        model_fit.compression_cubic((4.7, float("nan")), (4.6, 4e-3))


def test_signed_magnitude_keeps_the_sign_of_the_real_part():
    assert model_fit.signed_magnitude(-3 + 4j) == pytest.approx(-5.0)
    assert model_fit.signed_magnitude(3 - 4j) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        model_fit.signed_magnitude(complex("nan"))


def test_pin_coefficient_refers_the_mixer_through_the_rf_gain():
    # the mixer at -7 1/V^2 behind an RF gain of 6 adds -252 at the pin
    assert model_fit.pin_third_order(-20.0, -7.0, 6.0j) == pytest.approx(-272.0)
    assert model_fit.pin_third_order(20.0, -7.0, 6.0) == pytest.approx(-232.0)


def test_intercept_of_a_known_cubic():
    # c = -4/3 1/V^2 puts the intercept at 1 V peak, 10 dBm into 50 ohm
    assert model_fit.intercept_dbm(-4 / 3, 0.0, 5.0) == pytest.approx(10.0)
    assert model_fit.intercept_dbm(0.0, -4 / 3 / 4, 2.0) == pytest.approx(10.0)
    # a gate term of the same sign as the pin term halves the intercept amplitude squared
    assert model_fit.intercept_dbm(-4 / 3, -4 / 3 / 4, 2.0) == pytest.approx(10.0 - 10 * math.log10(2))
    with pytest.raises(MeasurementError, match="unbounded"):
        model_fit.intercept_dbm(-1.0, 0.25, 2.0)


def model_parameters(rf_third_order_q):
    parameters = {}
    for channel, pin_term in (("i", -300.0), ("q", rf_third_order_q)):
        parameters.update({
            f"rf_gain_{channel}": 6.3, f"conversion_{channel}": 0.85, f"mixer_gain_{channel}": 9.0,
            f"notch_hz_{channel}": 4.7e3, f"pole_hz_{channel}": 14.5e6,
            f"rf_third_order_{channel}": pin_term, f"gate_third_order_{channel}": -1.0,
        })
    return parameters


def test_model_intercept_takes_the_worse_channel_either_way():
    gain = 6.3 * 0.85 * 2 / math.pi * 9.0 * model_fit.shape(1e6, 4.7e3, 14.5e6)
    worse = model_fit.intercept_dbm(-600.0, -1.0, gain)
    assert model_fit.model_intercept_dbm(model_parameters(-600.0), 1e6) == pytest.approx(worse)
    swapped = model_parameters(-300.0)
    swapped["rf_third_order_i"] = -600.0
    assert model_fit.model_intercept_dbm(swapped, 1e6) == pytest.approx(worse)
    # the gate term is referred through about 30 V/V, so it outweighs a pin term of -300
    assert worse < model_fit.intercept_dbm(-600.0, 0.0, gain) - 3
    missing = model_parameters(-600.0)
    del missing["gate_third_order_q"]
    with pytest.raises(MeasurementError, match="gate_third_order_q"):
        model_fit.model_intercept_dbm(missing, 1e6)


def test_rf_and_supply_gains_from_ac_tables(tmp_path):
    for state in (1, 2):
        write_table(tmp_path / f"rf{state}.txt", ("frequency", [2.441e9, 2.445e9]),
                    {"gm_i": [3.0 + 0j, 2.9 + 0j], "gm_q": [3.2j, 3.0j], "pin": [0.5 + 0j, 0.5 + 0j]})
    tables = [read_table(tmp_path / f"rf{state}.txt") for state in (1, 2)]
    assert model_fit.rf_gain(tables, "i", 2.441e9) == pytest.approx(6.0)
    assert model_fit.rf_gain(tables, "q", 2.441e9) == pytest.approx(6.4)
    assert model_fit.rf_gain(tables, "q", 2.445e9) == pytest.approx(6.0)
    with pytest.raises(MeasurementError, match="no point"):
        model_fit.rf_gain(tables, "i", 2.45e9)

    write_table(tmp_path / "supply1.txt", ("frequency", [1e6]), {"bb_i": [-0.02 + 0j], "bb_q": [0.01 + 0j], "supply": [1.0 + 0j]})
    write_table(tmp_path / "supply2.txt", ("frequency", [1e6]), {"bb_i": [0.01 + 0j], "bb_q": [-0.03 + 0j], "supply": [1.0 + 0j]})
    supply = [read_table(tmp_path / "supply1.txt"), read_table(tmp_path / "supply2.txt")]
    assert model_fit.supply_gain(supply, "i") == pytest.approx(-0.02)
    assert model_fit.supply_gain(supply[::-1], "q") == pytest.approx(-0.03)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_fit.rf_gain([], "i", 2.441e9)
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "model_rf_state1.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency gm_i gm_i pin pin\n2.441e9 3.0 zero 0.5 0.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(garbled)
    write_table(tmp_path / "rf.txt", ("frequency", [2.441e9]), {"gm_i": [3.0 + 0j], "pin": [0.5 + 0j]})
    table = read_table(tmp_path / "rf.txt")
    with pytest.raises(MeasurementError, match="no column"):
        model_fit.rf_gain([table], "q", 2.441e9)


def test_model_card_lists_every_parameter_and_refuses_nan():
    card = model_fit.model_card("karif_fit", {"rf_gain_i": 6.7, "gate_third_order_i": -2.0})
    assert card.startswith(".model karif_fit karif_rx ")
    assert "rf_gain_i=6.7" in card and "gate_third_order_i=-2" in card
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
