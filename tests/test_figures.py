import math

import numpy as np
import pytest

from karif import figures
from karif.errors import MeasurementError
from karif.noise import BOLTZMANN
from karif.wavefile import read_table


def write_table(path, scale, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names, data = [scale[0]], [np.asarray(scale[1], dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return read_table(path)


def tran_table(tmp_path, gain_i=20.0, gain_q=20.0, q_lead_deg=90.0, gate_offset=0.0, gate_dc_i=0.0, gate_dc_q=0.0, idd=10e-3):
    """Gates carry a tenth of the output tone, split evenly, with a differential dc of gate_dc volts."""
    time = np.linspace(0, 1.6e-6, 200_001)
    pin = 3e-3 * np.cos(2 * np.pi * figures.RF_HZ * time)
    baseband_i = gain_i * 3e-3 * np.cos(2 * np.pi * 1e6 * time + 0.4)
    baseband_q = gain_q * 3e-3 * np.cos(2 * np.pi * 1e6 * time + 0.4 + np.radians(q_lead_deg))
    vcm = np.full_like(time, 0.8)
    gate_i = (baseband_i / 10 + gate_dc_i) / 2
    gate_q = (baseband_q / 10 + gate_dc_q) / 2
    return write_table(tmp_path / "rx_tran.txt", ("time", time), {
        "v(rf_in)": pin, "bb_i": baseband_i, "bb_q": baseband_q,
        "v(vdd)": np.full_like(time, 1.2), "idd": np.full_like(time, idd),
        "v(vddd)": np.full_like(time, 1.2), "iddd": np.full_like(time, 0.1e-3),
        "vcm": vcm, "gate_i_p": vcm + gate_offset + gate_i, "gate_i_n": vcm + gate_offset - gate_i,
        "gate_q_p": vcm + gate_q, "gate_q_n": vcm - gate_q,
    })


def test_rx_tran_known_figures(tmp_path):
    result = figures.rx_tran(tran_table(tmp_path, gain_i=20.0, gain_q=18.0))
    assert result["gain_i_db"] == pytest.approx(20 * math.log10(20), abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * math.log10(18), abs=0.02)
    assert result["power_mw"] == pytest.approx(12.12, rel=1e-3)
    assert result["irr_db"] > 25


def test_rx_tran_takes_the_worse_channel_either_way(tmp_path):
    result = figures.rx_tran(tran_table(tmp_path, gain_i=18.0, gain_q=20.0))
    assert result["gain_db"] == pytest.approx(20 * math.log10(18), abs=0.02)


def test_rx_tran_swapped_quadrature_reads_negative(tmp_path):
    assert figures.rx_tran(tran_table(tmp_path, q_lead_deg=-90.0))["irr_db"] < -25


def test_rx_tran_splits_the_quadrature_error(tmp_path):
    result = figures.rx_tran(tran_table(tmp_path, gain_i=20.0, gain_q=18.0, q_lead_deg=93.0))
    assert result["quadrature_phase_deg"] == pytest.approx(3.0, abs=0.01)
    assert result["quadrature_gain_db"] == pytest.approx(20 * math.log10(18 / 20), abs=0.01)
    result = figures.rx_tran(tran_table(tmp_path, gain_i=18.0, gain_q=20.0, q_lead_deg=87.0))
    assert result["quadrature_phase_deg"] == pytest.approx(-3.0, abs=0.01)
    assert result["quadrature_gain_db"] == pytest.approx(20 * math.log10(20 / 18), abs=0.01)


def test_rx_tran_reads_the_held_gate_dc(tmp_path):
    # the gate tone is 6 mV, so 0.18 mV of dc is a 3% share
    result = figures.rx_tran(tran_table(tmp_path, gate_dc_i=0.18e-3, gate_dc_q=-0.18e-3))
    assert result["gate_dc_share_i"] == pytest.approx(0.03, abs=1e-3)
    assert result["gate_dc_share_q"] == pytest.approx(-0.03, abs=1e-3)


@pytest.mark.parametrize("dc_i, dc_q", [(0.6e-3, 0.0), (0.0, -0.6e-3)])
def test_rx_tran_refuses_a_tone_stored_at_the_release(tmp_path, dc_i, dc_q):
    with pytest.raises(MeasurementError, match="stored at the settle release"):
        figures.rx_tran(tran_table(tmp_path, gate_dc_i=dc_i, gate_dc_q=dc_q))


def test_rx_tran_refuses_unsettled_baseband_gates(tmp_path):
    with pytest.raises(MeasurementError, match="i [+]30.0 mV"):
        figures.rx_tran(tran_table(tmp_path, gate_offset=0.03))


def test_rx_s11_worst_state_either_order(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, 41)
    matched = write_table(tmp_path / "a.txt", ("frequency", frequency), {
        "v(rf_in)": np.full(41, 0.5 + 0j), "v(rf_src)": np.full(41, 1 + 0j)})
    # a 100 ohm input reads as 1/3, -9.54 dB
    poor = write_table(tmp_path / "b.txt", ("frequency", frequency), {
        "v(rf_in)": np.full(41, 2 / 3 + 0j), "v(rf_src)": np.full(41, 1 + 0j)})
    assert figures.rx_s11([matched, poor])["s11_db"] == pytest.approx(-9.542, abs=1e-3)
    assert figures.rx_s11([poor, matched])["s11_db"] == pytest.approx(-9.542, abs=1e-3)


def test_rx_isolation_known(tmp_path):
    receive = write_table(tmp_path / "r.txt", ("frequency", [2.45e9]), {"lna_out": [6.0 + 1j], "pin": [0.5 + 0j]})
    test = write_table(tmp_path / "t.txt", ("frequency", [2.45e9]), {"lna_out": [0.06 + 0j], "pin": [0.5 + 0j]})
    result = figures.rx_isolation(receive, test)
    assert result["isolation_db"] == pytest.approx(20 * math.log10(abs(6.0 + 1j) / 0.06), abs=1e-6)
    assert figures.rx_isolation(test, receive)["isolation_db"] < 0


def test_rx_isolation_refuses_a_dead_output(tmp_path):
    receive = write_table(tmp_path / "r.txt", ("frequency", [2.45e9]), {"lna_out": [6.0 + 1j], "pin": [0.5 + 0j]})
    dead = write_table(tmp_path / "t.txt", ("frequency", [2.45e9]), {"lna_out": [0j], "pin": [0.5 + 0j]})
    with pytest.raises(MeasurementError, match="zero"):
        figures.rx_isolation(receive, dead)


def test_rx_isolation_refuses_a_sweep(tmp_path):
    sweep = write_table(tmp_path / "s.txt", ("frequency", [2.4e9, 2.5e9]), {"lna_out": [1 + 0j, 1 + 0j], "pin": [1 + 0j, 1 + 0j]})
    with pytest.raises(MeasurementError, match="one expected"):
        figures.rx_isolation(sweep, sweep)


def nf_tables(tmp_path, states):
    source = 4 * BOLTZMANN * 290 * 50
    front_noise = write_table(tmp_path / "fn.txt", ("frequency", [2.441e9]), {"onoise_spectrum": [math.sqrt(0.5 * source * 9)]})
    front_gain = write_table(tmp_path / "fg.txt", ("frequency", [2.441e9]), {"gm_in": [3.0 + 0j], "emf": [1.0 + 0j]})
    frozen = []
    for index, (density, gain) in enumerate(states):
        noise = write_table(tmp_path / f"n{index}.txt", ("frequency", [1e6]), {"onoise_spectrum": [math.sqrt(density)]})
        gains = write_table(tmp_path / f"g{index}.txt", ("frequency", [1e6]), {"bb": [gain + 0j], "gm_in": [1.0 + 0j]})
        frozen.append((noise, gains))
    return front_noise, front_gain, frozen, source


def test_rx_nf_hand_computed(tmp_path):
    source = 4 * BOLTZMANN * 290 * 50
    front_noise, front_gain, frozen, _ = nf_tables(tmp_path, [(source * 9 * 16, 4.0), (source * 9 * 16, 4.0)])
    parts = [f"onoise_n.xdut.xswitch.xmseries.nsg13_lv_nmos = {math.sqrt(0.1 * source * 9):.10e}"]
    result = figures.rx_nf(front_noise, front_gain, frozen, parts)
    assert result["switch_noise_factor"] == pytest.approx(0.1)
    assert result["nf_db"] == pytest.approx(10 * math.log10(1.5 + math.pi**2 / 8), abs=1e-6)
    assert result["nf_front_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_rx_nf_averages_states_in_either_order(tmp_path):
    source = 4 * BOLTZMANN * 290 * 50
    parts = ["onoise_n.xdut.xswitch.xmseries.nsg13_lv_nmos = 1e-10"]
    one = figures.rx_nf(*nf_tables(tmp_path, [(source * 9 * 16, 4.0), (source * 9 * 48, 4.0)])[:3], parts)
    two = figures.rx_nf(*nf_tables(tmp_path, [(source * 9 * 48, 4.0), (source * 9 * 16, 4.0)])[:3], parts)
    assert one["nf_db"] == pytest.approx(two["nf_db"])
    assert one["nf_db"] == pytest.approx(10 * math.log10(1.5 + 2 * math.pi**2 / 8), abs=1e-6)


def psrr_state(tmp_path, tag, supply_i, supply_q, rf_gain=10):
    rf = write_table(tmp_path / f"rf{tag}.txt", ("frequency", [2.441e9]), {"gm_i": [rf_gain + 0j], "gm_q": [rf_gain + 0j], "pin": [1 + 0j]})
    baseband = write_table(tmp_path / f"bb{tag}.txt", ("frequency", [1e6]), {
        "bb_i": [4 + 0j], "bb_q": [4 + 0j], "gm_i": [1 + 0j], "gm_q": [1 + 0j]})
    ripple = write_table(tmp_path / f"s{tag}.txt", ("frequency", [1e6]), {"bb_i": [supply_i + 0j], "bb_q": [supply_q + 0j]})
    return rf, baseband, ripple


def test_rx_psrr_worst_of_states_and_channels(tmp_path):
    # 2/pi x 10 x 4 over 0.1 is 48.1 dB, over 0.2 it is 42.1 dB
    quiet = psrr_state(tmp_path, "a", 0.1, 0.1)
    noisy = psrr_state(tmp_path, "b", 0.1, 0.2)
    expected = 20 * math.log10(80 / math.pi / 0.2)
    assert figures.rx_psrr([quiet, noisy])["psrr_db"] == pytest.approx(expected)
    assert figures.rx_psrr([noisy, quiet])["psrr_db"] == pytest.approx(expected)
    assert figures.rx_psrr([noisy, quiet])["frozen_conversion_gain_db"] == pytest.approx(20 * math.log10(80 / math.pi))


def test_rx_psrr_lower_frozen_gain_either_order(tmp_path):
    strong = psrr_state(tmp_path, "a", 0.1, 0.1, rf_gain=10)
    weak = psrr_state(tmp_path, "b", 0.1, 0.1, rf_gain=5)
    expected = 20 * math.log10(40 / math.pi)
    assert figures.rx_psrr([strong, weak])["frozen_conversion_gain_db"] == pytest.approx(expected)
    assert figures.rx_psrr([weak, strong])["frozen_conversion_gain_db"] == pytest.approx(expected)


def test_notch_corner_worst_state_either_order(tmp_path):
    frequency = np.logspace(2, 8, 301)

    def response(corner, name):
        h = (1j * frequency / corner) / (1 + 1j * frequency / corner)
        return write_table(tmp_path / name, ("frequency", frequency), {"hre": h.real, "him": h.imag})

    near_top, middle = response(10e3, "a.txt"), response(4.7e3, "b.txt")
    assert figures.notch_corner([middle, near_top])["corner_khz"] == pytest.approx(10.0, rel=0.01)
    assert figures.notch_corner([near_top, middle])["corner_khz"] == pytest.approx(10.0, rel=0.01)


def test_loop_margin_reads_the_table(tmp_path):
    frequency = np.logspace(3, 11, 321)
    gain = 20 / (1 + 1j * frequency / 5e6) / (1 + 1j * frequency / 3e8)
    result = figures.loop_margin(write_table(tmp_path / "l.txt", ("frequency", frequency), {"loop_gain": gain}))
    assert 50 < result["phase_margin_deg"] < 80
    assert result["crossover_mhz"] == pytest.approx(math.sqrt(20**2 - 1) * 5, rel=0.1)


def test_operating_point_fallback_is_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(MeasurementError, match="transient op"):
        figures.check_operating_point(log)
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    figures.check_operating_point(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no simulator log"):
        figures.check_operating_point(tmp_path / "run.log")
