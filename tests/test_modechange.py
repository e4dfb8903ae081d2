import math
from pathlib import Path

import numpy as np
import pytest

from karif import figures, modechange
from karif.errors import MeasurementError
from karif.wavefile import read_table

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 1.3e-6, 130001)
SPAN = 20 / 2.44e9
VCM = np.full_like(TIME, 0.83)


def gate_after(change, step, tau):
    return VCM + np.where(TIME > change, step * np.exp(-(TIME - change) / tau), 0.0)


def test_a_settled_gate_passes_and_a_slow_one_does_not():
    # kicked 0.15 V at 0.3 us and judged at the release 0.36 us later
    fast, _ = modechange.gate_error(TIME, {"fast": gate_after(0.3e-6, 0.15, 20e-9)}, VCM, [0.66e-6], SPAN)
    slow, _ = modechange.gate_error(TIME, {"slow": gate_after(0.3e-6, 0.15, 200e-9)}, VCM, [0.66e-6], SPAN)
    assert fast * 1e3 < 0.01
    # averaged over the 8.2 ns span from the release
    assert slow == pytest.approx(0.15 * math.exp(-1.8) * 200e-9 / SPAN * (1 - math.exp(-SPAN / 200e-9)), rel=1e-3)
    assert slow * 1e3 > 20


def test_lo_ripple_is_not_an_error():
    ripple = 0.03 * np.sin(2 * np.pi * 2.44e9 * TIME)
    settled, _ = modechange.gate_error(TIME, {"a": VCM + ripple}, VCM, [0.66e-6], SPAN)
    offset, _ = modechange.gate_error(TIME, {"a": VCM + 0.025 + ripple}, VCM, [0.66e-6], SPAN)
    assert settled * 1e3 < 0.1
    assert offset * 1e3 == pytest.approx(25, abs=0.1)


def test_gate_error_takes_the_worse_gate_either_order():
    good, bad = gate_after(0.3e-6, 0.15, 20e-9), gate_after(0.3e-6, -0.15, 200e-9)
    assert modechange.gate_error(TIME, {"a": good, "b": bad}, VCM, [0.66e-6], SPAN)[1] == "b"
    assert modechange.gate_error(TIME, {"a": bad, "b": good}, VCM, [0.66e-6], SPAN)[1] == "a"


def test_forward_and_reverse_junctions():
    well = np.full_like(TIME, 0.83)
    pushed = gate_after(0.3e-6, 0.12, 20e-9)
    pulled = gate_after(0.3e-6, -0.12, 20e-9)
    assert modechange.forward_voltage({"up": (pushed, well)})[0] == pytest.approx(0.12, rel=0.01)
    assert modechange.forward_voltage({"down": (pulled, well)})[0] == pytest.approx(0.0, abs=1e-9)
    # an NMOS side, n above p: reverse by the node voltage
    assert modechange.forward_voltage({"nmos": (np.zeros_like(TIME), well)})[0] == pytest.approx(-0.83)


def test_forward_picks_the_worst_either_order():
    well = np.full_like(TIME, 0.83)
    low, high = gate_after(0.3e-6, 0.05, 20e-9), gate_after(0.3e-6, 0.12, 20e-9)
    assert modechange.forward_voltage({"a": (low, well), "b": (high, well)})[1] == "b"
    assert modechange.forward_voltage({"a": (high, well), "b": (low, well)})[1] == "a"


def test_a_missing_junction_side_fails():
    with pytest.raises(MeasurementError):
        modechange.forward_voltage({"a": (np.array([]), np.array([]))})
    with pytest.raises(MeasurementError):
        modechange.forward_voltage({})


def pins(settle_points):
    test = np.interp(TIME, [0, 0.2999e-6, 0.3001e-6, 0.7999e-6, 0.8001e-6, 1.3e-6], [0, 0, 1.2, 1.2, 0, 0])
    return test, np.interp(TIME, *zip(*settle_points))


def test_releases_follow_each_change():
    test, settle = pins([(0, 1.2), (0.659e-6, 1.2), (0.661e-6, 0), (0.779e-6, 0), (0.781e-6, 1.2), (1.159e-6, 1.2), (1.161e-6, 0), (1.3e-6, 0)])
    changes, opens = modechange.releases(TIME, test, settle, 1.2)
    assert changes == pytest.approx([0.3e-6, 0.8e-6], abs=1e-10)
    assert opens == pytest.approx([0.66e-6, 1.16e-6], abs=1e-10)


def test_a_missing_settle_release_fails():
    # settle closes for the second change and never opens again
    test, settle = pins([(0, 1.2), (0.659e-6, 1.2), (0.661e-6, 0), (0.779e-6, 0), (0.781e-6, 1.2), (1.3e-6, 1.2)])
    with pytest.raises(MeasurementError, match="0.800 us"):
        modechange.releases(TIME, test, settle, 1.2)


def test_no_test_change_fails():
    with pytest.raises(MeasurementError, match="never changes"):
        modechange.releases(TIME, np.zeros_like(TIME), np.zeros_like(TIME), 1.2)


def test_an_enable_moving_with_settle_open_fails():
    settle = np.interp(TIME, [0, 0.2e-6, 0.201e-6, 1.3e-6], [1.2, 1.2, 0, 0])
    enable = np.interp(TIME, [0, 0.3049e-6, 0.3051e-6, 1.3e-6], [0, 0, 1.2, 1.2])
    with pytest.raises(MeasurementError, match="en_test changes at 0.305 us"):
        modechange.check_settle_held(TIME, settle, {"en_test": enable}, 1.2)
    modechange.check_settle_held(TIME, np.full_like(TIME, 1.2), {"en_test": enable}, 1.2)


def cases():
    return read_table(CASES / "mode_change_low.txt"), read_table(CASES / "mode_change_high.txt")


def test_bench_figures_from_cases():
    # low: gates kicked -0.15 V at 0.3 us and +0.15 V at 0.8 us, tau 20 ns, sampled every 5 ns,
    # so the largest forward voltage is 0.15 exp(-5/20) at 0.805 us; high: +0.12 V first
    result = figures.mode_change(*cases())
    assert result["gate_error_mv"] < 0.01
    assert result["forward_low_mv"] == pytest.approx(150 * math.exp(-0.25), rel=1e-4)
    assert result["forward_high_mv"] == pytest.approx(120 * math.exp(-0.25), rel=1e-4)
    assert result["forward_mv"] == pytest.approx(result["forward_low_mv"])
    assert result["hold_low_1_ns"] == pytest.approx(360, abs=0.1)
    assert result["hold_high_2_ns"] == pytest.approx(360, abs=0.1)


def test_swapped_tbus_ends_are_refused():
    low, high = cases()
    with pytest.raises(MeasurementError, match="TBUS low sits 150.0 mV"):
        figures.mode_change(high, low)


def test_tbus_left_near_the_common_mode_is_refused():
    # a deck whose TBUS setting failed and left it 36 mV above the mixer output
    low, high = cases()
    high.columns["tbus_p"] = high.columns["mixer_i_p"] + 0.036
    high.columns["tbus_n"] = high.columns["mixer_i_n"] + 0.036
    with pytest.raises(MeasurementError, match="TBUS high sits 36.0 mV"):
        figures.mode_change(low, high)


def test_bench_refuses_a_missing_column():
    low, high = cases()
    del low.columns["link_i_p"]
    with pytest.raises(MeasurementError, match="link_i_p"):
        figures.mode_change(low, high)


def test_bench_needs_both_runs():
    with pytest.raises(MeasurementError, match="1 runs"):
        figures.mode_change(cases()[0])
