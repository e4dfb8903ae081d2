"""Model bench: block runs, fit, OpenVAF model, two tones on the model, one transistor transient."""

import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
import time
from pathlib import Path

from karif import figures, intermod, model_fit
from karif.errors import MeasurementError
from karif.report import emit
from karif.tone import phasor
from karif.wavefile import read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_SOURCE = ROOT / "model" / "karif_rx.va"

LO_HZ = 2.44e9
MIXER_OFFSETS_HZ = (10e6, 25e6)
MIXER_WINDOW = (0.25e-6, 0.45e-6)
LINEARITY_HZ = 1e6
LINEARITY_WINDOW = (0.5e-6, 1.5e-6)
BASEBAND_HZ = figures.BASEBAND_HZ
CHANNEL_RANGE_HZ = (100.0, 100e6)

# ngspice goes on after many errors in batch mode, so its log is read as well as its status
FAILURE = re.compile(r"^\s*(error|fatal)|doAnalyses|simulation\(s\) aborted|timestep too small|"
                     r"no such (vector|file)|could not find|cannot (open|find)", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the model bench runs under signoff")
    return value


def compose(deck, folder, header, netlist):
    """Write deck into folder with the corner header and the cells ahead of its body."""
    lines = (BENCHES / f"{deck}.sp").read_text().splitlines()
    body = [lines[0], f".include {header}"]
    if netlist:
        body.append(f".include {netlist}")
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            local = BENCHES / words[1]
            if local.is_file():
                line = f".include {local.resolve()}"
        body.append(line)
    path = folder / f"{deck}.sp"
    path.write_text("\n".join(body) + "\n")
    return path


def simulate(deck, folder, header, netlist=None):
    """Run one deck in ngspice and return its CPU seconds; any failure raises."""
    path = compose(deck, folder, header, netlist)
    log = folder / f"{deck}.log"
    started = os.times()
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    finished = os.times()
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise SimulationError(f"{deck}: {failure.group(0).strip()!r} in {log}")
    if "Transient op started" in text:
        raise SimulationError(f"{deck}: the operating point fell back to a transient op, see {log}")
    return finished.children_user + finished.children_system - started.children_user - started.children_system


def table(folder, name):
    return read_table(folder / name)


def harmonic_shape(point, numerator, denominator):
    """Frozen response at the third harmonic of the linearity tone over that at the tone, state 1 as that run."""
    def response(frequency_hz):
        return model_fit.at(point, numerator, frequency_hz) / model_fit.at(point, denominator, frequency_hz)
    return response(3 * LINEARITY_HZ) / response(LINEARITY_HZ)


def fit(folder, vdd):
    """Every model parameter from the block runs, with the figures that show how each was read."""
    rf_states = [table(folder, f"model_rf_state{state}.txt") for state in (1, 2)]
    lna_states = [table(folder, f"model_lna_out_state{state}.txt") for state in (1, 2)]
    rf_inputs = [table(folder, f"model_channel_rf_state{state}.txt") for state in (1, 2)]
    supply_states = [table(folder, f"model_supply_state{state}.txt") for state in (1, 2)]
    sweeps = [table(folder, f"model_channel_sweep_state{state}.txt") for state in (1, 2)]
    points = [table(folder, f"model_channel_points_state{state}.txt") for state in (1, 2)]
    mixer = table(folder, "model_mixer.txt")
    linearity = table(folder, "model_im3.txt")

    # channel response from the Gm input, mean magnitude of the two LO states
    frequency = sweeps[0]["frequency"]
    for sweep in sweeps[1:]:
        if sweep["frequency"].shape != frequency.shape or abs(sweep["frequency"] - frequency).max() > 1e-6 * frequency.max():
            raise MeasurementError("the frozen sweeps of the two LO states differ in frequency")
    if frequency[0] > CHANNEL_RANGE_HZ[0] * 1.001 or frequency[-1] < CHANNEL_RANGE_HZ[1] * 0.999:
        raise MeasurementError("the frozen sweep does not cover 100 Hz to 100 MHz")
    response = sum(abs(sweep["bb"] / sweep["gm"]) for sweep in sweeps) / len(sweeps)
    channel = model_fit.band_pass(frequency, response)

    def frozen(numerator, denominator, frequency_hz):
        values = [model_fit.at(point, numerator, frequency_hz) / model_fit.at(point, denominator, frequency_hz) for point in points]
        return sum(abs(value) for value in values) / len(values)

    # baseband stage gain at 1 MHz, the rest of the mid-band gain is the mixer's
    baseband_gain = frozen("bb", "gate", LINEARITY_HZ)
    mixer_gain = channel["midband"] / baseband_gain

    # conversion factor: the running gain of one channel over 2/pi of its frozen gain at two offsets
    time_points = mixer["time"]
    start, stop = MIXER_WINDOW
    pairs = {"i": (mixer["gate_p"], mixer["gate_n"])}
    figures.check_common_mode(time_points, pairs, mixer["vcm"], start, stop)
    factors = []
    for offset in MIXER_OFFSETS_HZ:
        gm_rf = phasor(time_points, mixer["gm"], LO_HZ + offset, start, stop)
        bb_running = phasor(time_points, mixer["bb"], offset, start, stop)
        frozen_gain = frozen("bb", "gm", offset)
        factors.append(model_fit.conversion_factor(model_fit.ratio(bb_running, gm_rf, "running gain"), frozen_gain))
    conversion, running_pole = model_fit.low_frequency_conversion(MIXER_OFFSETS_HZ, factors, channel["pole_hz"])

    # RF gain while running: the channel's input admittance and Gm divider change when the quad switches
    rf_hz = LO_HZ + MIXER_OFFSETS_HZ[0]
    rf_running = phasor(time_points, mixer["rf"], rf_hz, start, stop)
    admittance_running = phasor(time_points, mixer["rf_current"], rf_hz, start, stop) / rf_running
    divider = phasor(time_points, mixer["gm"], rf_hz, start, stop) / rf_running
    admittance_frozen = sum(complex(state["rf_current"][0] / state["rf"][0]) for state in rf_inputs) / len(rf_inputs)
    change = admittance_running - admittance_frozen

    # third-order coefficients of both stages, folded into one at the gate
    start, stop = LINEARITY_WINDOW
    nodes = {name: model_fit.harmonics(linearity["time"], linearity[name], LINEARITY_HZ, start, stop) for name in ("gm", "gate", "bb")}
    gate_shape = harmonic_shape(points[0], "gate", "gm")
    output_shape = harmonic_shape(points[0], "bb", "gate")
    gm_stage, baseband_stage = model_fit.third_order(nodes["gm"], nodes["gate"], nodes["bb"], gate_shape, output_shape)
    gate_frozen = frozen("gate", "gm", LINEARITY_HZ)
    switching_gate_gain = model_fit.SWITCHING * conversion * gate_frozen
    third_order = model_fit.gate_third_order(gm_stage, baseband_stage, switching_gate_gain)

    readings = {
        "conversion_10mhz": factors[0],
        "conversion_25mhz": factors[1],
        "running_pole_hz": running_pole,
        "gm_stage_third_order": gm_stage,
        "baseband_stage_third_order": baseband_stage,
        "linearity_gm_mv": abs(nodes["gm"][0]) * 1e3,
        "linearity_gm_harmonic_db": figures.db(abs(nodes["gm"][1]) / abs(nodes["gm"][0])),
        "mixer_gm_mv": abs(phasor(time_points, mixer["gm"], rf_hz, *MIXER_WINDOW)) * 1e3,
        "divider_running": abs(divider),
    }
    parameters = {"vdd_nominal": vdd}
    for name in model_fit.CHANNELS:
        rf_gain = sum(model_fit.running_rf_gain(complex(rf["lna_out"][0] / rf["pin"][0]), complex(lna["lna_out"][0]), change, divider)
                      for rf, lna in zip(rf_states, lna_states)) / len(rf_states)
        readings[f"rf_gain_frozen_{name}"] = model_fit.rf_gain(rf_states, name)
        parameters.update({
            f"rf_gain_{name}": rf_gain,
            f"conversion_{name}": conversion,
            f"mixer_gain_{name}": mixer_gain,
            f"baseband_gain_{name}": baseband_gain,
            f"third_order_{name}": third_order,
            f"pole_hz_{name}": channel["pole_hz"],
            f"notch_hz_{name}": channel["notch_hz"],
            f"supply_gain_{name}": model_fit.supply_gain(supply_states, name),
        })
    return parameters, readings


def model_figures(folder):
    """IIP3, IM3 slopes, the floor and the conversion gain of the model runs."""
    start, stop = figures.TWOTONE_WINDOW
    runs = []
    for level in (40, 35):
        run = table(folder, f"model_twotone_{level}.txt")
        pin = intermod.amplitudes(run["time"], run["v(rf_in)"], figures.TWOTONE_RF_HZ, start, stop)
        if pin["low"] == 0 or abs(pin["high"] / pin["low"] - 1) > 0.05:
            raise MeasurementError(f"model run at -{level} dBm: the two pin tones differ or are missing")
        levels = {name: intermod.amplitudes(run["time"], run[f"bb_{name}"], figures.TWOTONE_BASEBAND_HZ, start, stop) for name in model_fit.CHANNELS}
        intercepts = []
        for level_at in levels.values():
            intercepts.append(intermod.iip3_dbm(intermod.power_dbm(pin["low"]), level_at["low"], level_at["im3_low"]))
            intercepts.append(intermod.iip3_dbm(intermod.power_dbm(pin["high"]), level_at["high"], level_at["im3_high"]))
        runs.append({
            "input_dbm": intermod.power_dbm(pin["low"]),
            "fundamental_dbv": min(figures.db(level_at["low"]) for level_at in levels.values()),
            "im3_low_dbv": max(figures.db(level_at["im3_low"]) for level_at in levels.values()),
            "im3_high_dbv": max(figures.db(level_at["im3_high"]) for level_at in levels.values()),
            "iip3_dbm": min(intercepts),
        })

    single = table(folder, "model_onetone_40.txt")
    levels = {name: intermod.amplitudes(single["time"], single[f"bb_{name}"], figures.TWOTONE_BASEBAND_HZ, start, stop) for name in model_fit.CHANNELS}
    floor = {
        "input_dbm": intermod.power_dbm(intermod.amplitudes(single["time"], single["v(rf_in)"], figures.TWOTONE_RF_HZ, start, stop)["low"]),
        "fundamental_dbv": min(figures.db(level_at["low"]) for level_at in levels.values()),
        "im3_low_dbv": max(figures.db(level_at["im3_low"]) for level_at in levels.values()),
        "im3_high_dbv": max(figures.db(level_at["im3_high"]) for level_at in levels.values()),
    }
    floor["floor_below_fundamental_db"] = floor["fundamental_dbv"] - max(floor["im3_low_dbv"], floor["im3_high_dbv"])
    summary = intermod.summary(runs + [floor])

    # conversion gain over the same window as the transistor run
    start, stop = figures.WINDOW
    pin = phasor(single["time"], single["v(rf_in)"], figures.RF_HZ, start, stop)
    gains = {name: figures.db(phasor(single["time"], single[f"bb_{name}"], BASEBAND_HZ, start, stop) / pin) for name in model_fit.CHANNELS}

    result = {
        "iip3_dbm": min(run["iip3_dbm"] for run in runs),
        "iip3_40_dbm": runs[0]["iip3_dbm"],
        "iip3_35_dbm": runs[1]["iip3_dbm"],
        "im3_low_slope": summary["im3_low_slope"],
        "im3_high_slope": summary["im3_high_slope"],
        "floor_below_im3_db": summary["floor_below_im3_db"],
    }
    return result, gains


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        started = os.times()

        # The comparison transient is the longest run, so it starts first beside the block runs.
        # The fit never reads its output.
        pool = ThreadPoolExecutor(max_workers=1)
        comparison_run = pool.submit(simulate, "model_frontend", folder, header, netlist)

        for deck in ("model_rf", "model_channel_ac", "model_mixer", "model_im3"):
            simulate(deck, folder, header, netlist)
        parameters, readings = fit(folder, vdd)
        (folder / "model_card.spice").write_text(model_fit.model_card("karif_fit", parameters))
        for name, value in sorted(parameters.items()):
            print(f"fit {name}: {value:.6g}")
        for name, value in readings.items():
            print(f"fit {name}: {value:.6g}")

        compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "karif_rx.osdi")],
                                  cwd=folder, capture_output=True, text=True)
        (folder / "openvaf.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0 or not (folder / "karif_rx.osdi").is_file():
            raise SimulationError(f"openvaf failed, see {folder / 'openvaf.log'}")

        simulate("model_twotone", folder, header)
        model, model_gains = model_figures(folder)
        for name, value in model.items():
            emit(name, value)
        for name, value in model_gains.items():
            emit(f"model_gain_{name}_db", value)

        comparison_run.result()
        pool.shutdown()
        comparison = table(folder, "model_frontend.txt")
        transistors = figures.rx_tran(comparison)
        emit("transistor_gain_db", transistors["gain_db"])
        emit("model_gain_db", min(model_gains.values()))
        emit("gain_error_db", model_fit.gain_error_db(model_gains, transistors))
        start, stop = figures.WINDOW
        pin = phasor(comparison["time"], comparison["v(rf_in)"], figures.RF_HZ, start, stop)
        for name in model_fit.CHANNELS:
            running = phasor(comparison["time"], comparison[f"gm_{name}"], figures.RF_HZ, start, stop) / pin
            emit(f"transistor_rf_gain_{name}_db", figures.db(running))
            emit(f"fitted_rf_gain_{name}_db", figures.db(parameters[f"rf_gain_{name}"]))

        finished = os.times()
        spent = finished.children_user + finished.children_system - started.children_user - started.children_system
        emit("cpu_minutes", spent / 60)
    except (MeasurementError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
