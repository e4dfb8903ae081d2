import math
from pathlib import Path

import numpy as np
import pytest

from karif import figures, intermod
from karif.errors import MeasurementError

from test_figures import write_table


def test_power_of_a_known_pin_voltage():
    assert intermod.power_dbm(math.sqrt(2 * 50 * 1e-7)) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        intermod.power_dbm(0.0)


def test_iip3_from_one_level():
    # 40 dB from fundamental to IM3 puts the intercept 20 dB above the input
    assert intermod.iip3_dbm(-40.0, 0.1, 1e-3) == pytest.approx(-20.0)
    assert intermod.iip3_dbm(-35.0, 0.1, 1e-2) == pytest.approx(-25.0)


def test_iip3_refuses_missing_tones():
    with pytest.raises(MeasurementError, match="unbounded"):
        intermod.iip3_dbm(-40.0, 0.1, 0.0)
    with pytest.raises(MeasurementError, match="fundamental"):
        intermod.iip3_dbm(-40.0, 0.0, 1e-3)


def test_cubic_nonlinearity_gives_its_intercept():
    # y = a1 x + a3 x^3 puts IM3 at 3/4 a3 A^3 and the intercept amplitude at sqrt(4/3 a1/a3)
    a1, a3, amplitude = 10.0, -2000.0, 2e-3
    time = np.linspace(0, 5e-6, 200_001)
    x = amplitude * (np.cos(2 * np.pi * 1.0e6 * time) + np.cos(2 * np.pi * 1.2e6 * time))
    level = intermod.amplitudes(time, a1 * x + a3 * x**3, {"low": 1.0e6, "im3": 0.8e6}, 0, 5e-6)
    assert level["im3"] == pytest.approx(0.75 * abs(a3) * amplitude**3, rel=1e-3)
    expected = intermod.power_dbm(math.sqrt(4 / 3 * a1 / abs(a3)))
    assert intermod.iip3_dbm(intermod.power_dbm(amplitude), level["low"], level["im3"]) == pytest.approx(expected, abs=0.3)


def test_slope_of_a_third_order_product_either_order():
    assert intermod.slope(-40.0, 1e-3, -35.0, 1e-3 * 10 ** (15 / 20)) == pytest.approx(3.0)
    assert intermod.slope(-35.0, 1e-3 * 10 ** (15 / 20), -40.0, 1e-3) == pytest.approx(3.0)
    assert intermod.slope(-40.0, 1e-3, -35.0, 1e-3 * 10 ** (5 / 20)) == pytest.approx(1.0)


def test_slope_refuses_equal_levels_and_missing_products():
    with pytest.raises(MeasurementError, match="too close"):
        intermod.slope(-40.0, 1e-3, -40.0, 2e-3)
    with pytest.raises(MeasurementError):
        intermod.slope(-40.0, 0.0, -35.0, 1e-3)


def run_figures(input_dbm, im3_low_dbv, im3_high_dbv):
    return {"input_dbm": input_dbm, "fundamental_dbv": -20.0, "im3_low_dbv": im3_low_dbv, "im3_high_dbv": im3_high_dbv, "iip3_dbm": -17.0}


def test_summary_in_either_order():
    low, high = run_figures(-40.0, -80.0, -82.0), run_figures(-35.0, -65.0, -67.0)
    single = {"input_dbm": -35.0, "fundamental_dbv": -15.0, "im3_low_dbv": -110.0, "im3_high_dbv": -105.0, "floor_below_fundamental_db": 90.0}
    for runs in ([low, high, single], [single, high, low]):
        result = intermod.summary(runs)
        assert result["im3_low_slope"] == pytest.approx(3.0)
        assert result["im3_high_slope"] == pytest.approx(3.0)
        assert result["floor_below_im3_db"] == pytest.approx(-67.0 - -105.0)


def test_summary_needs_two_levels():
    with pytest.raises(MeasurementError, match="two levels"):
        intermod.summary([run_figures(-40.0, -80.0, -82.0)])


STEPS_PER_CYCLE = 20


def twotone_table(path, high_pin=3.1623e-3, im3_low=(1e-3, 1e-3), im3_high=(2e-3, 2e-3), gate_dc=0.0):
    """Pin tones of 3.1623 mV (-40 dBm), 0.1 V output fundamentals, IM3 of I and Q as given."""
    stop = 5.6e-6
    time = np.linspace(0, stop, int(stop * 2.4412e9 * STEPS_PER_CYCLE))
    pin = 3.1623e-3 * np.cos(2 * np.pi * 2.441e9 * time) + high_pin * np.cos(2 * np.pi * 2.4412e9 * time)

    def output(shift, low, high):
        tones = [(1.0e6, 0.1), (1.2e6, 0.1 if high_pin else 0.0), (0.8e6, low), (1.4e6, high)]
        return sum(amplitude * np.cos(2 * np.pi * frequency * time + shift) for frequency, amplitude in tones)

    bb_i = output(0.0, im3_low[0], im3_high[0])
    bb_q = output(np.pi / 2, im3_low[1], im3_high[1])
    vcm = np.full_like(time, 0.8)
    gate_i, gate_q = (bb_i / 10 + gate_dc) / 2, bb_q / 20
    return write_table(path, ("time", time), {
        "v(rf_in)": pin, "bb_i": bb_i, "bb_q": bb_q, "vcm": vcm,
        "gate_i_p": vcm + gate_i, "gate_i_n": vcm - gate_i, "gate_q_p": vcm + gate_q, "gate_q_n": vcm - gate_q,
    })


# linear interpolation at 20 points a cycle reads a pin tone 0.07 dB low
PIN_DBM = -40.0 + 40 * math.log10(math.sin(math.pi / STEPS_PER_CYCLE) / (math.pi / STEPS_PER_CYCLE))


@pytest.mark.parametrize("im3_low, im3_high", [((1e-3, 1e-3), (2e-3, 1e-3)), ((1e-3, 2e-3), (1e-3, 1e-3)), ((2e-3, 1e-3), (1e-3, 1e-3))])
def test_twotone_takes_the_worst_product(tmp_path, im3_low, im3_high):
    result = figures.twotone(twotone_table(tmp_path / "t.txt", im3_low=im3_low, im3_high=im3_high))
    assert result["input_dbm"] == pytest.approx(PIN_DBM, abs=0.01)
    assert result["fundamental_dbv"] == pytest.approx(-20.0, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(PIN_DBM + 10 * math.log10(0.1 / 2e-3), abs=0.02)
    assert max(result["im3_low_dbv"], result["im3_high_dbv"]) == pytest.approx(20 * math.log10(2e-3), abs=0.01)


def test_one_tone_reads_the_floor(tmp_path):
    result = figures.twotone(twotone_table(tmp_path / "t.txt", high_pin=0.0, im3_low=(1e-6, 1e-6), im3_high=(3e-6, 1e-6)))
    assert "iip3_dbm" not in result
    assert result["floor_below_fundamental_db"] == pytest.approx(20 * math.log10(0.1 / 3e-6), abs=0.01)


def test_twotone_refuses_a_stored_tone(tmp_path):
    with pytest.raises(MeasurementError, match="stored"):
        figures.twotone(twotone_table(tmp_path / "t.txt", gate_dc=1e-3))


def test_twotone_refuses_unequal_tones(tmp_path):
    with pytest.raises(MeasurementError, match="differ"):
        figures.twotone(twotone_table(tmp_path / "t.txt", high_pin=2e-3))


def corner_runs(corner, iip3_low, iip3_high, im3_step_db=15.0):
    """Two levels 5 dB apart whose products rise im3_step_db, and intercepts as given."""
    low = {"input_dbm": -39.7, "fundamental_dbv": -20.0, "im3_low_dbv": -64.0, "im3_high_dbv": -64.5, "iip3_dbm": iip3_low}
    high = {"input_dbm": -34.7, "fundamental_dbv": -15.0, "im3_low_dbv": -64.0 + im3_step_db, "im3_high_dbv": -64.5 + 15.0, "iip3_dbm": iip3_high}
    return [(corner, low), (corner, high)]


SLOW_HOT_SINGLE = ("slow_hot", {"input_dbm": -34.7, "fundamental_dbv": -15.0, "im3_low_dbv": -100.0, "im3_high_dbv": -104.0, "floor_below_fundamental_db": 85.0})


def test_cascade_adds_intercepts_in_power():
    assert intermod.cascade_dbm(-17.0) == pytest.approx(-17.0)
    assert intermod.cascade_dbm(-17.0, -17.0) == pytest.approx(-17.0 - 10 * math.log10(2))
    # a stage 10 dB better costs the other 0.41 dB
    assert intermod.cascade_dbm(-20.0, -10.0) == pytest.approx(-20.0 - 10 * math.log10(1.1))
    assert intermod.cascade_dbm(-10.0, -20.0) == pytest.approx(-20.0 - 10 * math.log10(1.1))
    with pytest.raises(MeasurementError):
        intermod.cascade_dbm()


def test_source_impedance_splits_off_the_load():
    source, load = complex(150, 40), complex(20, -300)
    total = 1 / (1 / source + 1 / load)
    assert intermod.source_impedance(total, load) == pytest.approx(source)
    with pytest.raises(MeasurementError):
        intermod.source_impedance(load, load)
    with pytest.raises(MeasurementError):
        intermod.source_impedance(0, load)


def test_corner_of_a_run_folder():
    corners = ("typ", "slow_hot", "slow_cold", "fast_cold")
    assert intermod.corner_of("slow_hot_tone_dbm_-40.0", corners) == "slow_hot"
    assert intermod.corner_of("slow_cold_tone_dbm_-35.0_tones_1.0", corners) == "slow_cold"
    assert intermod.corner_of("typ", corners) == "typ"
    for folder in ("slow_tone_dbm_-40.0", "typical_tone_dbm_-40.0", ""):
        with pytest.raises(MeasurementError, match="corner"):
            intermod.corner_of(folder, corners)


@pytest.mark.parametrize("order", [1, -1])
def test_corner_summary_names_each_corner_and_the_worst(order):
    runs = corner_runs("typ", -17.55, -17.61) + corner_runs("slow_hot", -19.99, -19.51) + [SLOW_HOT_SINGLE]
    worst_corner, result = intermod.corner_summary(runs[::order])
    assert worst_corner == "slow_hot"
    assert result["worst_iip3_dbm"] == pytest.approx(-19.99)
    assert result["typ_iip3_low_level_dbm"] == pytest.approx(-17.55)
    assert result["typ_iip3_high_level_dbm"] == pytest.approx(-17.61)
    assert result["slow_hot_iip3_low_level_dbm"] == pytest.approx(-19.99)
    assert result["slow_hot_iip3_high_level_dbm"] == pytest.approx(-19.51)
    assert result["typ_im3_low_slope"] == pytest.approx(3.0)
    assert result["slow_hot_floor_below_im3_db"] == pytest.approx(-49.5 - -100.0)
    assert "typ_floor_below_im3_db" not in result


@pytest.mark.parametrize("order", [1, -1])
def test_corner_summary_worst_at_the_higher_level_and_the_farthest_slope(order):
    # fast_cold is worse at its higher level only, and its low product rises 2.6 dB a dB
    runs = corner_runs("typ", -17.5, -17.6) + corner_runs("fast_cold", -17.4, -18.2, im3_step_db=13.0) + [("typ", SLOW_HOT_SINGLE[1])]
    worst_corner, result = intermod.corner_summary(runs[::order])
    assert worst_corner == "fast_cold"
    assert result["worst_iip3_dbm"] == pytest.approx(-18.2)
    assert result["fast_cold_im3_low_slope"] == pytest.approx(2.6)
    assert result["im3_slope_farthest_from_3"] == pytest.approx(2.6)


def test_corner_summary_refuses_a_missing_level_or_floor():
    with pytest.raises(MeasurementError, match="two levels"):
        intermod.corner_summary(corner_runs("typ", -17.5, -17.6) + corner_runs("slow_hot", -20.0, -19.5)[:1] + [SLOW_HOT_SINGLE])
    with pytest.raises(MeasurementError, match="one-tone"):
        intermod.corner_summary(corner_runs("typ", -17.5, -17.6) + corner_runs("slow_hot", -20.0, -19.5))
    with pytest.raises(MeasurementError, match="one-tone"):
        intermod.corner_summary(corner_runs("slow_hot", -20.0, -19.5) + [SLOW_HOT_SINGLE, SLOW_HOT_SINGLE])
    with pytest.raises(MeasurementError, match="no twotone"):
        intermod.corner_summary([])


def channel_run(gate_dbv, im3_dbv, iip3_gate_dbv):
    return {"gate_dbv": gate_dbv, "fundamental_dbv": -20.0, "im3_low_dbv": im3_dbv, "im3_high_dbv": im3_dbv - 0.5, "iip3_gate_dbv": iip3_gate_dbv}


def frozen_run(input_dbm, im3_dbv, iip3_dbm):
    return {"input_dbm": input_dbm, "gm_i_im3_low_dbv": im3_dbv, "gm_i_im3_high_dbv": im3_dbv, "gm_i_iip3_dbm": iip3_dbm, "lna_out_iip3_dbm": iip3_dbm + 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_stage_split_refers_the_channel_to_the_pin_and_cascades(order):
    # 16 dB from pin dBm to gate dBV: a gate intercept of -1 dBV is -17 dBm at the pin
    channel = [channel_run(-44.0, -90.0, -1.0), channel_run(-39.0, -75.0, -1.5), {"gate_dbv": -39.0, "im3_low_dbv": -130.0, "im3_high_dbv": -128.0, "floor_below_fundamental_db": 100.0}]
    frozen = [frozen_run(-39.7, -100.0, -10.0), frozen_run(-34.7, -85.0, -10.2)]
    result = intermod.stage_split(16.0, channel[::order], frozen[::order])
    assert result["channel_iip3_low_dbm"] == pytest.approx(-17.0)
    assert result["channel_iip3_high_dbm"] == pytest.approx(-17.5)
    assert result["channel_input_low_dbm"] == pytest.approx(-60.0)
    assert result["lna_iip3_high_dbm"] == pytest.approx(-10.2)
    assert result["cascade_iip3_low_dbm"] == pytest.approx(-10 * math.log10(10 ** 1.7 + 10 ** 1.0))
    assert result["channel_im3_low_slope"] == pytest.approx(3.0)
    assert result["lna_im3_high_slope"] == pytest.approx(3.0)
    assert result["channel_floor_below_im3_db"] == pytest.approx(-75.5 - -128.0)


def test_stage_split_needs_both_levels_of_each_stage():
    channel = [channel_run(-44.0, -90.0, -1.0), channel_run(-39.0, -75.0, -1.5)]
    frozen = [frozen_run(-39.7, -100.0, -10.0), frozen_run(-34.7, -85.0, -10.2)]
    with pytest.raises(MeasurementError, match="channel"):
        intermod.stage_split(16.0, channel[:1], frozen)
    with pytest.raises(MeasurementError, match="LNA"):
        intermod.stage_split(16.0, channel, frozen[:1])


def write_post_log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_summary_script_over_run_folders_of_every_corner(tmp_path):
    import subprocess
    import sys

    intercepts = {"typ": (-17.55, -17.61), "slow_hot": (-19.99, -19.51), "slow_cold": (-18.3, -18.2), "fast_cold": (-17.3, -17.4)}
    for corner, (low, high) in intercepts.items():
        for level, (_, figures) in zip(("-40.0", "-35.0"), corner_runs(corner, low, high)):
            write_post_log(tmp_path / "pair" / "spec" / "twotone" / f"{corner}_tone_dbm_{level}", figures)
    write_post_log(tmp_path / "single" / "spec" / "twotone" / "slow_hot_tone_dbm_-35.0_tones_1.0", SLOW_HOT_SINGLE[1])

    done = subprocess.run([sys.executable, "-m", "benches.twotone_summary", str(tmp_path / "pair"), str(tmp_path / "single")],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parent.parent)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "worst_iip3_dbm = -19.99" in lines
    assert "fast_cold_iip3_high_level_dbm = -17.4" in lines
    assert "slow_cold_im3_low_slope = 3" in lines
    assert "slow_hot_floor_below_im3_db = 50.5" in lines
    assert lines[-1] == "worst corner: slow_hot"

    (tmp_path / "single" / "spec" / "twotone" / "slow_hot_tone_dbm_-35.0_tones_1.0" / "post.log").write_text("garbled\n")
    done = subprocess.run([sys.executable, "-m", "benches.twotone_summary", str(tmp_path / "pair"), str(tmp_path / "single")],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parent.parent)
    assert done.returncode == 1
    assert "no figures" in done.stderr
