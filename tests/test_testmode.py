import math
from pathlib import Path

import numpy as np
import pytest

from karif import figures, testmode
from karif.errors import MeasurementError
from karif.wavefile import read_table

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(2, 7, 251)


def high_pass(corner, gain, pole=15e6):
    return gain * (1j * FREQUENCY / corner) / (1 + 1j * FREQUENCY / corner) / (1 + 1j * FREQUENCY / pole)


def test_reading_recovers_corner_and_gain():
    corner, gain_db = testmode.reading(FREQUENCY, high_pass(4.7e3, 2.0))
    # |H(1 MHz)| carries the 15 MHz pole, 0.019 dB
    assert corner == pytest.approx(4.7e3, rel=0.01)
    assert gain_db == pytest.approx(20 * math.log10(2.0) - 0.0193, abs=0.002)


def test_reading_tells_a_factor_of_two():
    corner, gain_db = testmode.reading(FREQUENCY, high_pass(9.4e3, 4.0))
    assert corner == pytest.approx(9.4e3, rel=0.01)
    assert gain_db == pytest.approx(20 * math.log10(4.0) - 0.0193, abs=0.002)


def test_agreement_signs():
    corner, gain = testmode.agreement({"i": (4.8e3, 6.1)}, {"i": (4.7e3, 6.0)})
    assert corner["i"] == pytest.approx(0.1 / 4.7)
    assert gain["i"] == pytest.approx(0.1)


def test_worst_either_order():
    assert testmode.worst({"i": 0.01, "q": -0.03}) == ("q", -0.03)
    assert testmode.worst({"i": -0.03, "q": 0.01}) == ("i", -0.03)


def test_channels_must_match():
    with pytest.raises(MeasurementError):
        testmode.agreement({"i": (4.7e3, 6.0)}, {"q": (4.7e3, 6.0)})
    with pytest.raises(MeasurementError):
        testmode.agreement({}, {})


def cases():
    return read_table(CASES / "test_mode_test.txt"), read_table(CASES / "test_mode_receive.txt")


def test_bench_figures_from_cases():
    # test mode: I at 4.7 kHz and 6.02 dB, Q at 5.0 kHz and 0.99 of it; receive mode: both as I
    result = figures.test_mode(*cases())
    assert result["corner_i_khz"] == pytest.approx(4.7, rel=0.01)
    assert result["receive_corner_q_khz"] == pytest.approx(4.7, rel=0.01)
    assert result["corner_difference_i_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["corner_error_pct"] == pytest.approx(100 * (5.0 / 4.7 - 1), rel=0.02)
    assert result["gain_error_db"] == pytest.approx(-20 * math.log10(0.99), rel=0.02)


def swapped(table):
    table.columns["bb_i"], table.columns["bb_q"] = table.columns["bb_q"], table.columns["bb_i"]
    return table


def test_bench_takes_the_worse_channel_either_way():
    test, receive = cases()
    first = figures.test_mode(test, receive)
    second = figures.test_mode(swapped(test), receive)
    assert second["corner_error_pct"] == pytest.approx(first["corner_error_pct"])
    assert second["gain_error_db"] == pytest.approx(first["gain_error_db"])
    assert second["corner_difference_i_pct"] == pytest.approx(first["corner_difference_q_pct"])


def test_missing_drive_fails():
    test, receive = cases()
    del test.columns["tbus_emf"]
    with pytest.raises(MeasurementError, match="tbus_emf"):
        figures.test_mode(test, receive)


def test_zero_drive_fails():
    test, receive = cases()
    test.columns["tbus_emf"] = np.zeros_like(test.columns["tbus_emf"])
    with pytest.raises(MeasurementError, match="zero drive"):
        figures.test_mode(test, receive)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        figures.test_mode(read_table(CASES / "wrdata_garbled.txt"), cases()[1])


def test_no_notch_fails():
    test, receive = cases()
    test.columns["bb_i"] = np.ones_like(test.columns["bb_i"])
    with pytest.raises(MeasurementError, match="never falls"):
        figures.test_mode(test, receive)
