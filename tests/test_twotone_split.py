import math

import numpy as np
import pytest

from karif import figures
from karif.errors import MeasurementError

from test_figures import write_table

STEPS_PER_CYCLE = 20
# linear interpolation at 20 points a cycle reads an RF tone this many dB low
RF_LOSS_DB = 40 * math.log10(math.sin(math.pi / STEPS_PER_CYCLE) / (math.pi / STEPS_PER_CYCLE))


def rf_time(stop):
    return np.linspace(0, stop, int(stop * 2.4414e9 * STEPS_PER_CYCLE))


def tones(time, parts, shift=0.0):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + shift) for frequency, amplitude in parts)


def test_gate_transfer_from_pin_power_to_gate_amplitude(tmp_path):
    time = rf_time(1.6e-6)
    pin = 3.1623e-3
    table = write_table(tmp_path / "gate.txt", ("time", time), {
        "v(rf_in)": tones(time, [(2.441e9, pin), (2.44e9, 0.1)]),
        "lna_out": tones(time, [(2.441e9, 10 * pin)]),
        "gm_i": tones(time, [(2.441e9, 6 * pin)], 0.3),
        "gm_q": tones(time, [(2.441e9, 5 * pin)]),
        "bb_i": tones(time, [(1e6, 0.1)]),
    })
    result = figures.twotone_gate(table)
    assert result["input_dbm"] == pytest.approx(-40.0 + RF_LOSS_DB, abs=0.01)
    assert result["gate_transfer_i_db"] == pytest.approx(20 * math.log10(6) - 10, abs=0.005)
    assert result["gate_transfer_q_db"] == pytest.approx(20 * math.log10(5) - 10, abs=0.005)
    assert result["lna_out_dbv"] - result["gm_i_dbv"] == pytest.approx(20 * math.log10(10 / 6), abs=0.005)


def test_gate_transfer_refuses_a_silent_pin(tmp_path):
    time = rf_time(1.6e-6)
    silent = np.zeros_like(time)
    table = write_table(tmp_path / "gate.txt", ("time", time), {"v(rf_in)": silent, "lna_out": silent, "gm_i": silent, "gm_q": silent, "bb_i": silent})
    with pytest.raises(MeasurementError, match="no RF tone"):
        figures.twotone_gate(table)


def channel_table(path, gate=10e-3, high_gate=10e-3, im3=(1e-4, 2e-4), gate_dc=0.0):
    """Gm input tones of gate volts, 0.1 V baseband fundamentals, products at 0.8 and 1.4 MHz as given."""
    time = rf_time(5.6e-6)
    bb = tones(time, [(1.0e6, 0.1), (1.2e6, 0.1 if high_gate else 0.0), (0.8e6, im3[0]), (1.4e6, im3[1])])
    vcm = np.full_like(time, 0.8)
    gate_half = (bb / 10 + gate_dc) / 2
    return write_table(path, ("time", time), {
        "v(rfin)": tones(time, [(2.441e9, 2 * gate), (2.4412e9, 2 * high_gate)]),
        "gm": tones(time, [(2.441e9, gate), (2.4412e9, high_gate), (2.44e9, 0.05)]),
        "bb": bb, "vcm": vcm, "gate_p": vcm + gate_half, "gate_n": vcm - gate_half,
    })


@pytest.mark.parametrize("im3", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_channel_intercept_at_the_gate_takes_the_worse_product(tmp_path, im3):
    result = figures.twotone_channel(channel_table(tmp_path / "c.txt", im3=im3))
    gate_dbv = 20 * math.log10(10e-3) + RF_LOSS_DB
    assert result["gate_dbv"] == pytest.approx(gate_dbv, abs=0.01)
    assert result["fundamental_dbv"] == pytest.approx(-20.0, abs=0.01)
    # 54 dB from fundamental to product puts the intercept 27 dB above the gate tone
    assert result["iip3_gate_dbv"] == pytest.approx(gate_dbv + 10 * math.log10(0.1 / 2e-4), abs=0.02)


def test_channel_one_tone_reads_the_floor(tmp_path):
    result = figures.twotone_channel(channel_table(tmp_path / "c.txt", high_gate=0.0, im3=(1e-6, 3e-6)))
    assert "iip3_gate_dbv" not in result
    assert result["floor_below_fundamental_db"] == pytest.approx(20 * math.log10(0.1 / 3e-6), abs=0.01)


def test_channel_refuses_a_stored_tone_and_unequal_tones(tmp_path):
    with pytest.raises(MeasurementError, match="stored"):
        figures.twotone_channel(channel_table(tmp_path / "c.txt", gate_dc=1e-3))
    with pytest.raises(MeasurementError, match="differ"):
        figures.twotone_channel(channel_table(tmp_path / "d.txt", high_gate=8e-3))


def frozen_table(path, high_pin=3.1623e-3, im3_i=(1e-5, 1e-5), im3_q=(1e-5, 1e-5)):
    """Pin tones of 3.1623 mV, 10x at the LNA output with products 80 dB down, 6x at the Gm inputs."""
    time = rf_time(5.6e-6)
    pin = 3.1623e-3

    def node(gain, im3):
        return tones(time, [(2.441e9, gain * pin), (2.4412e9, gain * high_pin), (2.4408e9, im3[0]), (2.4414e9, im3[1])])

    return write_table(path, ("time", time), {
        "v(rf_in)": tones(time, [(2.441e9, pin), (2.4412e9, high_pin)]),
        "lna_out": node(10, (3.1623e-6, 3.1623e-6)),
        "gm_i": node(6, im3_i),
        "gm_q": node(6, im3_q),
    })


@pytest.mark.parametrize("im3_i, im3_q", [((1e-5, 2e-5), (1e-5, 1e-5)), ((1e-5, 1e-5), (2e-5, 1e-5))])
def test_frozen_intercepts_at_the_lna_output_and_gates(tmp_path, im3_i, im3_q):
    result = figures.twotone_frozen(frozen_table(tmp_path / "f.txt", im3_i=im3_i, im3_q=im3_q))
    pin_dbm = -40.0 + RF_LOSS_DB
    assert result["input_dbm"] == pytest.approx(pin_dbm, abs=0.01)
    assert result["lna_out_iip3_dbm"] == pytest.approx(pin_dbm + 40.0, abs=0.02)
    worse_i, worse_q = max(im3_i), max(im3_q)
    assert result["gm_i_iip3_dbm"] == pytest.approx(pin_dbm + 10 * math.log10(6 * 3.1623e-3 / worse_i), abs=0.02)
    assert result["gm_q_iip3_dbm"] == pytest.approx(pin_dbm + 10 * math.log10(6 * 3.1623e-3 / worse_q), abs=0.02)


def test_frozen_one_tone_reads_the_floor_and_refuses_unequal_tones(tmp_path):
    result = figures.twotone_frozen(frozen_table(tmp_path / "f.txt", high_pin=0.0))
    assert "lna_out_iip3_dbm" not in result
    assert result["lna_out_floor_below_fundamental_db"] == pytest.approx(20 * math.log10(10 * 3.1623e-3 / 3.1623e-6), abs=0.01)
    with pytest.raises(MeasurementError, match="differ"):
        figures.twotone_frozen(frozen_table(tmp_path / "g.txt", high_pin=2e-3))


def ac_table(path, column, value):
    frequency = np.linspace(2.4408e9, 2.4414e9, 7)
    return write_table(path, ("frequency", frequency), {column: np.full(7, value, dtype=complex)})


def test_impedances_average_the_two_states(tmp_path):
    result = figures.twotone_source(ac_table(tmp_path / "a.txt", "lna_out", 100 + 40j), ac_table(tmp_path / "b.txt", "lna_out", 120 + 20j))
    assert result["lna_out_r_ohm"] == pytest.approx(110.0)
    assert result["lna_out_x_ohm"] == pytest.approx(30.0)
    result = figures.twotone_channel_input(ac_table(tmp_path / "c.txt", "rf", 20 - 300j), ac_table(tmp_path / "d.txt", "rf", 20 - 300j))
    assert result["channel_x_ohm"] == pytest.approx(-300.0)


def test_impedance_refuses_a_sweep_without_the_tone(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, 5)
    table = write_table(tmp_path / "a.txt", ("frequency", frequency), {"lna_out": np.full(5, 100 + 0j)})
    with pytest.raises(MeasurementError, match="no single point"):
        figures.twotone_source(table, table)


def test_swing_reads_the_headroom_of_each_stage(tmp_path):
    time = np.linspace(0, 1e-6, 20_001)
    square = np.sign(np.sin(2 * np.pi * 2.44e9 * time))
    # the Gm drain dips to 50 mV for a fifth of each cycle on the n side only
    phase = (time * 10e6) % 1
    dip = np.where(phase < 0.2, 0.05, 0.2)
    table = write_table(tmp_path / "s.txt", ("time", time), {
        "gm_vds_p": np.full_like(time, 0.2), "gm_vds_n": dip,
        "tail_vds_p": np.full_like(time, 0.21), "tail_vds_n": np.full_like(time, 0.19),
        "mixer_p": 0.68 + 0.02 * square, "mixer_n": 0.68 - 0.03 * square,
        "bb_p": 0.78 + 0.1 * np.sin(2 * np.pi * 1e6 * time), "bb_n": 0.78 - 0.1 * np.sin(2 * np.pi * 1e6 * time),
        "lo_p": 0.54 + 0.54 * square, "lo_n": 0.54 - 0.54 * square,
    })
    result = figures.twotone_swing(table)
    assert result["gm_vds_min_mv"] == pytest.approx(50.0)
    assert result["gm_vds_p5_mv"] == pytest.approx(50.0)
    assert result["gm_vds_median_mv"] == pytest.approx(200.0)
    assert result["tail_vds_min_mv"] == pytest.approx(190.0)
    assert result["mixer_out_min_mv"] == pytest.approx(650.0)
    assert result["bb_out_min_mv"] == pytest.approx(680.0, abs=0.1)
    assert result["bb_out_max_mv"] == pytest.approx(880.0, abs=0.1)
    assert result["bb_swing_mv"] == pytest.approx(200.0, abs=0.1)
    assert result["lo_high_mv"] == pytest.approx(1080.0)


def test_swing_refuses_a_record_too_short():
    with pytest.raises(MeasurementError, match="too short"):
        figures.low_percentile(np.array([0.0, 1e-11]), np.array([0.0, 1.0]), 0.5)
