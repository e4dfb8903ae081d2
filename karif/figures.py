"""Figures of each bench, from the tables its deck wrote."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from karif import intermod, lodrive, loop, modechange, noise, notch, psrr, quadrature, sparam, startup, supply, testmode, tone
from karif.errors import MeasurementError
from karif.report import emit
from karif.settle import check_common_mode, check_differential_dc
from karif.wavefile import read_table

LO_HZ = 2.44e9
RF_HZ = 2.441e9
BASEBAND_HZ = RF_HZ - LO_HZ
WINDOW = (0.5e-6, 1.5e-6)
TWOTONE_WINDOW = (0.5e-6, 5.5e-6)
TWOTONE_RF_HZ = {"low": LO_HZ + 1.0e6, "high": LO_HZ + 1.2e6}
TWOTONE_BASEBAND_HZ = {"low": 1.0e6, "high": 1.2e6, "im3_low": 0.8e6, "im3_high": 1.4e6}
BAND = (2.40e9, 2.48e9)
NOTCH_WINDOW_KHZ = (2.0, 11.0)
GATE_SPAN = 20 / LO_HZ


def db(ratio):
    if ratio == 0:
        raise MeasurementError("a gain of zero has no value in dB")
    return 20 * math.log10(abs(ratio))


def single(table, name):
    """The one value of a column that should hold a single analysis point."""
    values = table[name]
    if values.size != 1:
        raise MeasurementError(f"{table.path}: {name} holds {values.size} points, one expected")
    return complex(values[0]) if np.iscomplexobj(values) else float(values[0])


def rx_tran(table):
    time = table["time"]
    start, stop = WINDOW
    pairs = {channel: (table[f"gate_{channel}_p"], table[f"gate_{channel}_n"]) for channel in ("i", "q")}
    check_common_mode(time, pairs, table["vcm"], start, stop)

    # The stored-tone check reads the baseband gates, not the outputs, because the
    # baseband stage's own mismatch offset reaches 10% of the output tone in some samples.
    dc_share = {}
    for channel, (positive, negative) in pairs.items():
        dc_share[channel] = check_differential_dc(time, positive - negative, BASEBAND_HZ, start, stop)

    pin = tone.phasor(time, table["v(rf_in)"], RF_HZ, start, stop)
    if abs(pin) == 0:
        raise MeasurementError("no RF tone at the pin")
    phasor_i = tone.phasor(time, table["bb_i"], BASEBAND_HZ, start, stop)
    phasor_q = tone.phasor(time, table["bb_q"], BASEBAND_HZ, start, stop)
    gain_i, gain_q = db(phasor_i / pin), db(phasor_q / pin)
    phase_error, gain_error = quadrature.error_split(phasor_i, phasor_q)
    return {
        "gain_db": min(gain_i, gain_q),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "irr_db": quadrature.image_rejection_db(phasor_i, phasor_q),
        "quadrature_phase_deg": phase_error,
        "quadrature_gain_db": gain_error,
        "gate_dc_share_i": dc_share["i"],
        "gate_dc_share_q": dc_share["q"],
        "power_mw": supply.power_mw(time, [(table["v(vdd)"], table["idd"]), (table["v(vddd)"], table["iddd"])], start, stop),
    }



def compression(table):
    """rx_tran's figures at a set tone level, with the level at the antenna port and at the pin."""
    level = os.environ.get("SIGNOFF_TONE_DBM")
    if level is None:
        raise MeasurementError("SIGNOFF_TONE_DBM is not set, so the tone's available level is unknown")
    try:
        available_dbm = float(level)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TONE_DBM is not a number ({level!r})") from None

    figures = rx_tran(table)
    time = table["time"]
    start, stop = WINDOW
    pin = abs(tone.phasor(time, table["v(rf_in)"], RF_HZ, start, stop))
    return {
        "available_dbm": available_dbm,
        "input_dbm": intermod.power_dbm(pin),
        "gain_i_db": figures["gain_i_db"],
        "gain_q_db": figures["gain_q_db"],
        "output_i_v": abs(tone.phasor(time, table["bb_i"], BASEBAND_HZ, start, stop)),
        "output_q_v": abs(tone.phasor(time, table["bb_q"], BASEBAND_HZ, start, stop)),
        "gate_dc_share_i": figures["gate_dc_share_i"],
        "gate_dc_share_q": figures["gate_dc_share_q"],
    }


def twotone(table):
    """Fundamentals, IM3 and IIP3 of a two-tone run, or the floor in the IM3 bins of a one-tone run.

    Input levels are the pin voltage of each tone into 50 ohm, and output levels
    are differential peak amplitudes in dBV, the worse channel of I and Q.
    """
    time = table["time"]
    start, stop = TWOTONE_WINDOW
    pairs = {channel: (table[f"gate_{channel}_p"], table[f"gate_{channel}_n"]) for channel in ("i", "q")}
    check_common_mode(time, pairs, table["vcm"], start, stop)
    for positive, negative in pairs.values():
        check_differential_dc(time, positive - negative, TWOTONE_BASEBAND_HZ["low"], start, stop)

    pin = intermod.amplitudes(time, table["v(rf_in)"], TWOTONE_RF_HZ, start, stop)
    if pin["low"] == 0:
        raise MeasurementError("no RF tone at the pin")
    two_tones = pin["high"] > 0.1 * pin["low"]
    if two_tones and abs(pin["high"] / pin["low"] - 1) > 0.05:
        raise MeasurementError(f"the two tones differ by {db(pin['high'] / pin['low']):+.2f} dB at the pin")
    input_dbm = intermod.power_dbm(pin["low"])

    levels = {channel: intermod.amplitudes(time, table[f"bb_{channel}"], TWOTONE_BASEBAND_HZ, start, stop) for channel in ("i", "q")}
    figures = {"input_dbm": input_dbm}
    figures["fundamental_dbv"] = min(db(level["low"]) for level in levels.values())
    figures["im3_low_dbv"] = max(db(level["im3_low"]) for level in levels.values())
    figures["im3_high_dbv"] = max(db(level["im3_high"]) for level in levels.values())
    if not two_tones:
        figures["floor_below_fundamental_db"] = figures["fundamental_dbv"] - max(figures["im3_low_dbv"], figures["im3_high_dbv"])
        return figures

    intercepts = {}
    for channel, level in levels.items():
        intercepts[f"iip3_{channel}_low_dbm"] = intermod.iip3_dbm(intermod.power_dbm(pin["low"]), level["low"], level["im3_low"])
        intercepts[f"iip3_{channel}_high_dbm"] = intermod.iip3_dbm(intermod.power_dbm(pin["high"]), level["high"], level["im3_high"])
    figures["iip3_dbm"] = min(intercepts.values())
    figures.update(intercepts)
    return figures


TWOTONE_GATE_WINDOW = (0.5e-6, 1.5e-6)
TWOTONE_IM3_RF_HZ = {"im3_low": LO_HZ + 0.8e6, "im3_high": LO_HZ + 1.4e6}


def twotone_gate(table):
    """RF tone at the LNA output and at each channel's Gm input for one tone at the pin.

    The transfer from pin power to gate amplitude (dBV less dBm) is what refers a
    channel run back to the pin.
    """
    time = table["time"]
    start, stop = TWOTONE_GATE_WINDOW
    pin = abs(tone.phasor(time, table["v(rf_in)"], RF_HZ, start, stop))
    if pin == 0:
        raise MeasurementError("no RF tone at the pin")
    input_dbm = intermod.power_dbm(pin)
    figures = {"input_dbm": input_dbm}
    for name in ("lna_out", "gm_i", "gm_q"):
        figures[f"{name}_dbv"] = db(tone.phasor(time, table[name], RF_HZ, start, stop))
    figures["gate_transfer_i_db"] = figures["gm_i_dbv"] - input_dbm
    figures["gate_transfer_q_db"] = figures["gm_q_dbv"] - input_dbm
    return figures


def twotone_channel(table):
    """Baseband IM3 of the channel alone, with its intercept as a peak tone amplitude at the Gm input.

    iip3_gate_dbv is the gate level of each tone plus half the fundamental-to-IM3
    ratio in dB, the worse of the two products.
    """
    time = table["time"]
    start, stop = TWOTONE_WINDOW
    check_common_mode(time, {"i": (table["gate_p"], table["gate_n"])}, table["vcm"], start, stop)
    check_differential_dc(time, table["gate_p"] - table["gate_n"], TWOTONE_BASEBAND_HZ["low"], start, stop)

    gate = intermod.amplitudes(time, table["gm"], TWOTONE_RF_HZ, start, stop)
    if gate["low"] == 0:
        raise MeasurementError("no RF tone at the Gm input")
    two_tones = gate["high"] > 0.1 * gate["low"]
    if two_tones and abs(gate["high"] / gate["low"] - 1) > 0.05:
        raise MeasurementError(f"the two tones differ by {db(gate['high'] / gate['low']):+.2f} dB at the Gm input")

    level = intermod.amplitudes(time, table["bb"], TWOTONE_BASEBAND_HZ, start, stop)
    figures = {
        "gate_dbv": db(gate["low"]),
        "fundamental_dbv": db(level["low"]),
        "im3_low_dbv": db(level["im3_low"]),
        "im3_high_dbv": db(level["im3_high"]),
    }
    if not two_tones:
        figures["floor_below_fundamental_db"] = figures["fundamental_dbv"] - max(figures["im3_low_dbv"], figures["im3_high_dbv"])
        return figures
    figures["iip3_gate_dbv"] = min(
        db(gate["low"]) + db(level["low"] / level["im3_low"]) / 2,
        db(gate["high"]) + db(level["high"] / level["im3_high"]) / 2,
    )
    return figures


def twotone_frozen(table):
    """RF IM3 of the input switch and LNA, at the LNA output and at each Gm input, quads frozen.

    Intercepts are referred to the pin level of each tone, the worse of the two products.
    """
    time = table["time"]
    start, stop = TWOTONE_WINDOW
    pin = intermod.amplitudes(time, table["v(rf_in)"], TWOTONE_RF_HZ, start, stop)
    if pin["low"] == 0:
        raise MeasurementError("no RF tone at the pin")
    two_tones = pin["high"] > 0.1 * pin["low"]
    if two_tones and abs(pin["high"] / pin["low"] - 1) > 0.05:
        raise MeasurementError(f"the two tones differ by {db(pin['high'] / pin['low']):+.2f} dB at the pin")
    figures = {"input_dbm": intermod.power_dbm(pin["low"])}

    frequencies = TWOTONE_RF_HZ | TWOTONE_IM3_RF_HZ
    for name in ("lna_out", "gm_i", "gm_q"):
        level = intermod.amplitudes(time, table[name], frequencies, start, stop)
        figures[f"{name}_fundamental_dbv"] = db(level["low"])
        figures[f"{name}_im3_low_dbv"] = db(level["im3_low"])
        figures[f"{name}_im3_high_dbv"] = db(level["im3_high"])
        if two_tones:
            figures[f"{name}_iip3_dbm"] = min(
                intermod.iip3_dbm(intermod.power_dbm(pin["low"]), level["low"], level["im3_low"]),
                intermod.iip3_dbm(intermod.power_dbm(pin["high"]), level["high"], level["im3_high"]),
            )
        else:
            figures[f"{name}_floor_below_fundamental_db"] = db(level["low"]) - max(db(level["im3_low"]), db(level["im3_high"]))
    return figures


def low_percentile(time, value, share, step=1e-12):
    """The level that value lies below for the given share of the time, on a uniform grid."""
    if not 0 < share < 1:
        raise MeasurementError(f"share {share} lies outside 0 to 1")
    if time[-1] - time[0] < 100 * step:
        raise MeasurementError("too short a record for a time share")
    grid = np.arange(time[0], time[-1], step)
    return float(np.quantile(np.interp(grid, time, value), share))


def twotone_swing(table):
    """Headroom of the Gm pair and its tails, and the mixer and baseband output swings, in mV."""
    time = table["time"]
    gm = [table["gm_vds_p"], table["gm_vds_n"]]
    tails = [table["tail_vds_p"], table["tail_vds_n"]]
    mixer = [table["mixer_p"], table["mixer_n"]]
    outputs = [table["bb_p"], table["bb_n"]]
    return {
        "gm_vds_min_mv": 1e3 * min(float(np.min(side)) for side in gm),
        "gm_vds_p5_mv": 1e3 * min(low_percentile(time, side, 0.05) for side in gm),
        "gm_vds_median_mv": 1e3 * min(low_percentile(time, side, 0.5) for side in gm),
        "tail_vds_min_mv": 1e3 * min(float(np.min(side)) for side in tails),
        "mixer_out_min_mv": 1e3 * min(float(np.min(side)) for side in mixer),
        "bb_out_min_mv": 1e3 * min(float(np.min(side)) for side in outputs),
        "bb_out_max_mv": 1e3 * max(float(np.max(side)) for side in outputs),
        "bb_swing_mv": 1e3 * float(np.max(np.abs(outputs[0] - outputs[1]))),
        "lo_high_mv": 1e3 * float(np.max(table["lo_p"])),
        "lo_low_mv": 1e3 * float(np.min(table["lo_p"])),
    }


def impedance_at(tables, column, frequency=RF_HZ):
    """Mean over the frozen LO states of the impedance a unit ac current reads at one frequency."""
    values = []
    for table in tables:
        index = np.flatnonzero(np.isclose(table["frequency"], frequency, rtol=1e-9))
        if index.size != 1:
            raise MeasurementError(f"{table.path}: no single point at {frequency:g} Hz")
        values.append(complex(table[column][index[0]]))
    if not values:
        raise MeasurementError("no ac table given")
    return sum(values) / len(values)


def twotone_source(state1, state2):
    impedance = impedance_at((state1, state2), "lna_out")
    return {"lna_out_r_ohm": impedance.real, "lna_out_x_ohm": impedance.imag}


def twotone_channel_input(state1, state2):
    impedance = impedance_at((state1, state2), "rf")
    return {"channel_r_ohm": impedance.real, "channel_x_ohm": impedance.imag}


def rx_s11(tables):
    worst = []
    for table in tables:
        s11 = sparam.reflection(table["v(rf_in)"], table["v(rf_src)"])
        worst.append(sparam.worst_db(table["frequency"], s11, *BAND))
    return {"s11_db": max(worst)}


def rx_isolation(receive, test):
    gain_receive = single(receive, "lna_out") / single(receive, "pin")
    gain_test = single(test, "lna_out") / single(test, "pin")
    return {"isolation_db": db(gain_receive) - db(gain_test), "receive_gain_db": db(gain_receive)}


def rx_nf(front_noise, front_gain, frozen, front_parts):
    """front_noise, front_gain: tables at RF; frozen: (noise table, gain table) for each LO state;
    front_parts: the lines of the RF run's 'print all', for the input switch's own share."""
    density = abs(single(front_noise, "onoise_spectrum")) ** 2
    gain = abs(single(front_gain, "gm_in") / single(front_gain, "emf"))
    switch = noise.share(noise.device_densities(front_parts, "xdut.xswitch"), gain)
    states = []
    for noise_table, gain_table in frozen:
        output = abs(single(noise_table, "onoise_spectrum")) ** 2
        states.append((output, abs(single(gain_table, "bb") / single(gain_table, "gm_in"))))
    input_density = noise.frozen_input_density(states)
    return {
        "nf_db": noise.noise_figure_db(density, gain, input_density),
        "nf_front_db": noise.noise_figure_db(density, gain, 0.0),
        "switch_noise_factor": switch,
        "mixer_input_nv": math.sqrt(input_density) * 1e9,
    }


def rx_psrr(states):
    """states: for each LO state, (rf table at 2.441 GHz, baseband table at 1 MHz, supply table at 1 MHz)."""
    figures, gains = [], []
    for rf, baseband, ripple in states:
        for channel in ("i", "q"):
            rf_gain = single(rf, f"gm_{channel}") / single(rf, "pin")
            frozen_gain = single(baseband, f"bb_{channel}") / single(baseband, f"gm_{channel}")
            figures.append(psrr.psrr_db(rf_gain, frozen_gain, single(ripple, f"bb_{channel}")))
            gains.append(db(psrr.conversion_gain(rf_gain, frozen_gain)))
    if not figures:
        raise MeasurementError("no LO state given")
    return {"psrr_db": min(figures), "frozen_conversion_gain_db": min(gains)}


def notch_corner(tables):
    corners = []
    for table in tables:
        response = table["hre"] + 1j * table["him"]
        corners.append(notch.corner_hz(table["frequency"], response) / 1e3)
    return {"corner_khz": notch.worst_in_window(corners, *NOTCH_WINDOW_KHZ)}


def test_mode(test, receive):
    """Notch corner and in-band gain read through TBUS in test mode, against the same channels in receive mode.

    The test-mode response is taken from the tester's EMF, the receive-mode one from the mixer outputs.
    """
    readings = {"test": {}, "receive": {}}
    for channel in ("i", "q"):
        emf = test["tbus_emf"]
        mixer = receive[f"mixer_{channel}"]
        if np.any(emf == 0) or np.any(mixer == 0):
            raise MeasurementError("a zero drive in the sweep")
        readings["test"][channel] = testmode.reading(test["frequency"], test[f"bb_{channel}"] / emf)
        readings["receive"][channel] = testmode.reading(receive["frequency"], receive[f"bb_{channel}"] / mixer)
    corner, gain = testmode.agreement(readings["test"], readings["receive"])

    figures = {}
    for channel in ("i", "q"):
        figures[f"corner_{channel}_khz"] = readings["test"][channel][0] / 1e3
        figures[f"gain_{channel}_db"] = readings["test"][channel][1]
        figures[f"receive_corner_{channel}_khz"] = readings["receive"][channel][0] / 1e3
        figures[f"receive_gain_{channel}_db"] = readings["receive"][channel][1]
        figures[f"corner_difference_{channel}_pct"] = corner[channel] * 100
        figures[f"gain_difference_{channel}_db"] = gain[channel]
    figures["corner_error_pct"] = abs(testmode.worst(corner)[1]) * 100
    figures["gain_error_db"] = abs(testmode.worst(gain)[1])
    return figures


def notch_junctions(table):
    """Every p-n junction of both notches as (p side, n side): the triode, settle and replica
    PMOS against their n-well at VCM, the transmission gates against VDD and VSS."""
    supply, vcm = table["supply"], table["vcm"]
    ground = np.zeros_like(supply)
    junctions = {"replica": (table["ng"], vcm)}
    for channel in ("i", "q"):
        for side in ("p", "n"):
            junctions[f"gate_{channel}_{side}"] = (table[f"gate_{channel}_{side}"], vcm)
            for net in (f"link_{channel}_{side}", f"mixer_{channel}_{side}", f"tbus_{side}"):
                junctions[f"{net}_pmos"] = (table[net], supply)
                junctions[f"{net}_nmos"] = (ground, table[net])
    return junctions


# TBUS ends against the receive-mode mixer output common mode, in V
TBUS_OFFSETS = {"low": -0.15, "high": 0.15}
TBUS_TOLERANCE = 0.005


def tbus_offset(table, first_change):
    """Mean TBUS less the mixer output common mode, in receive mode before the first TEST change."""
    time = table["time"]
    before = (time > 0.5 * first_change) & (time < first_change)
    if not np.any(before):
        raise MeasurementError("no samples in receive mode before the first TEST change")
    bus = (table["tbus_p"][before] + table["tbus_n"][before]) / 2
    mixer = sum(table[f"mixer_{channel}_{side}"][before] for channel in ("i", "q") for side in ("p", "n")) / 4
    return float(np.mean(bus - mixer))


def mode_change(*runs):
    """Gate recovery at each settle release and the largest forward junction voltage, over
    runs with TBUS at each end of its range (named low and high, in that order)."""
    if len(runs) != 2:
        raise MeasurementError(f"{len(runs)} runs given, one with TBUS low and one high expected")
    figures = {}
    for end, table in zip(("low", "high"), runs):
        time = table["time"]
        level = float(np.max(table["supply"]))
        changes, opens = modechange.releases(time, table["test"], table["settle"], level)
        offset = tbus_offset(table, changes[0])
        if abs(offset - TBUS_OFFSETS[end]) > TBUS_TOLERANCE:
            raise MeasurementError(f"TBUS {end} sits {offset * 1e3:.1f} mV from the mixer output common mode, "
                                   f"not {TBUS_OFFSETS[end] * 1e3:.0f} mV")
        modechange.check_settle_held(time, table["settle"], {"en_rx": table["en_rx"], "en_test": table["en_test"]}, level)
        gates = {f"gate_{channel}_{side}": table[f"gate_{channel}_{side}"] for channel in ("i", "q") for side in ("p", "n")}
        error, _ = modechange.gate_error(time, gates, table["vcm"], opens, GATE_SPAN)
        forward, _ = modechange.forward_voltage(notch_junctions(table))
        figures[f"gate_error_{end}_mv"] = error * 1e3
        figures[f"forward_{end}_mv"] = forward * 1e3
        for number, (change, release) in enumerate(zip(changes, opens), start=1):
            figures[f"hold_{end}_{number}_ns"] = (release - change) * 1e9
    figures["gate_error_mv"] = max(figures["gate_error_low_mv"], figures["gate_error_high_mv"])
    figures["forward_mv"] = max(figures["forward_low_mv"], figures["forward_high_mv"])
    return figures


def lo_startup(table, lo_hz=2.48e9):
    seconds = startup.startup_time(table["time"], table["v(vdd)"], table["v(out)"], 1 / lo_hz)
    return {"startup_ns": seconds * 1e9}


def lo_crossing(table, lo_hz=2.44e9):
    return lodrive.crossing_level(table["time"], table["v(lop)"], table["v(lon)"], 1 / lo_hz)


def bias_startup(operating_point, ramp, tolerance=0.002):
    """Latest settling of the bias lines and VCM after the supply ramp, in ns."""
    times = []
    for node in ("ib_lna", "ib_ch_i", "vcm"):
        target = single(operating_point, node)
        times.append(startup.settling_time(ramp["time"], ramp["v(vdd)"], ramp[node], target, tolerance))
    return {"startup_ns": max(times) * 1e9}


def loop_margin(table):
    margin, crossover = loop.phase_margin(table["frequency"], table["loop_gain"])
    return {"phase_margin_deg": margin, "crossover_mhz": crossover / 1e6}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def check_operating_point(log):
    """Refuse a run whose operating point fell back to ngspice's transient op.

    That fallback stops once the circuit looks steady, which leaves slow nodes
    (large coupling caps, the notch) part-way, and every figure after it is wrong.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no simulator log")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasurementError(f"{log}: the operating point failed and fell back to a transient op")


def text_lines(name):
    path = run_folder() / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text().splitlines()


def tables(*names):
    folder = run_folder()
    check_operating_point(folder / "run.log")
    return [read_table(folder / name) for name in names]


def main(figure_function, *names):
    """Read the named tables from the run folder, print their figures, and exit non-zero on any failure."""
    try:
        for name, value in figure_function(*tables(*names)).items():
            emit(name, value)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
