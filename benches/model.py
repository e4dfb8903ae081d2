"""Model bench: block runs, fit, OpenVAF model, two tones on the model, one transistor transient."""

import cmath
import math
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
RUNNING_OFFSETS_HZ = (5e6, 25e6)
SMALL_WINDOW = (0.25e-6, 0.45e-6)
LARGE_WINDOW = (0.5e-6, 0.7e-6)
BASEBAND_HZ = figures.BASEBAND_HZ
RF_HZ = figures.RF_HZ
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
    check_run(deck, status, log)
    return finished.children_user + finished.children_system - started.children_user - started.children_system


def check_run(deck, status, log):
    """Refuse a run that failed, logged an error or fell back to a transient op."""
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise SimulationError(f"{deck}: {failure.group(0).strip()!r} in {log}")
    if "Transient op started" in text:
        raise SimulationError(f"{deck}: the operating point fell back to a transient op, see {log}")


def table(folder, name):
    return read_table(folder / name)


def running_tones(run, channel, window):
    """Phasors of both tones at the pin, the Gm input, the gate and the output of one channel."""
    time = run["time"]
    tones = []
    for offset in RUNNING_OFFSETS_HZ:
        tones.append({
            "pin": phasor(time, run["v(rf_in)"], LO_HZ + offset, *window),
            "gm": phasor(time, run[f"gm_{channel}"], LO_HZ + offset, *window),
            "gate": phasor(time, run[f"gate_{channel}"], offset, *window),
            "bb": phasor(time, run[f"bb_{channel}"], offset, *window),
        })
    return tones


STAGES = (("rf", "pin", "gm"), ("mixer", "gm", "gate"), ("baseband", "gate", "bb"))


def stage_reading(tones, source, load, index=0):
    """Gain of one stage for one tone, and the drive at its input."""
    gain = model_fit.ratio(tones[index][load], tones[index][source], f"{source} to {load}")
    return gain, model_fit.effective_drive([tone[source] for tone in tones], index)


def fit_channel(run, channel, frozen, frozen_rf, pole_hz):
    """Running RF gain, conversion factor and third-order coefficients of one channel."""
    small = running_tones(run, channel, SMALL_WINDOW)
    large = running_tones(run, channel, LARGE_WINDOW)
    stages, readings = {}, {}
    for name, source, load in STAGES[1:]:
        small_gain, small_drive = stage_reading(small, source, load)
        large_gain, large_drive = stage_reading(large, source, load)
        stages[name] = model_fit.compression_cubic((small_gain, small_drive), (large_gain, large_drive))
        readings[f"{name}_compression_db_{channel}"] = figures.db(abs(large_gain / small_gain))

    # The large tone lifts the LNA gate's mean voltage, which relaxes through the bias resistor
    # over about 0.4 us, so the LNA's gain change is no cubic. Its third order is read from the
    # product 2 f1 - f2 at the Gm input instead, with the tones 20 MHz apart.
    small_gain, small_drive = stage_reading(small, "pin", "gm")
    large_gain, _ = stage_reading(large, "pin", "gm")
    first, second = large[0]["pin"], large[1]["pin"]
    product_hz = LO_HZ + 2 * RUNNING_OFFSETS_HZ[0] - RUNNING_OFFSETS_HZ[1]
    product = phasor(run["time"], run[f"gm_{channel}"], product_hz, *LARGE_WINDOW)
    rf_cubic = model_fit.intermodulation_cubic(product, small_gain, first, second)
    stages["rf"] = (model_fit.small_signal(small_gain, rf_cubic, small_drive), rf_cubic)
    readings[f"rf_compression_db_{channel}"] = figures.db(abs(large_gain / small_gain))
    readings[f"rf_product_uv_{channel}"] = abs(product) * 1e6
    for name, (_, cubic) in stages.items():
        readings[f"{name}_stage_cubic_{channel}"] = abs(cubic)
        readings[f"{name}_stage_cubic_phase_deg_{channel}"] = math.degrees(cmath.phase(cubic))

    # running gain from the Gm input to the output at both offsets, compression taken out
    (_, mixer_cubic), (_, baseband_cubic) = stages["mixer"], stages["baseband"]
    gains = [stages["mixer"][0] * stages["baseband"][0]]
    for index in range(1, len(RUNNING_OFFSETS_HZ)):
        mixer_gain, gm_drive = stage_reading(small, "gm", "gate", index)
        baseband_gain, gate_drive = stage_reading(small, "gate", "bb", index)
        gains.append(model_fit.small_signal(mixer_gain, mixer_cubic, gm_drive) * model_fit.small_signal(baseband_gain, baseband_cubic, gate_drive))
    factors = [model_fit.conversion_factor(gain, frozen("bb", "gm", offset)) for gain, offset in zip(gains, RUNNING_OFFSETS_HZ)]
    conversion, running_pole = model_fit.low_frequency_conversion(RUNNING_OFFSETS_HZ, factors, pole_hz)

    # the running RF gain is read 5 MHz above the LO and carried to the tone by the frozen shape
    rf_small_signal, rf_cubic = stages["rf"]
    reading_hz = LO_HZ + RUNNING_OFFSETS_HZ[0]
    rf_gain = abs(rf_small_signal) * frozen_rf(RF_HZ) / frozen_rf(reading_hz)

    readings.update({
        f"conversion_5mhz_{channel}": factors[0],
        f"conversion_25mhz_{channel}": factors[1],
        f"running_pole_hz_{channel}": running_pole,
        f"rf_running_over_frozen_{channel}": abs(rf_small_signal) / frozen_rf(reading_hz),
        f"pin_small_mv_{channel}": abs(small[0]["pin"]) * 1e3,
        f"pin_large_mv_{channel}": abs(large[0]["pin"]) * 1e3,
    })
    parameters = {
        f"rf_gain_{channel}": rf_gain,
        f"conversion_{channel}": conversion,
        f"rf_third_order_{channel}": model_fit.signed_magnitude(model_fit.pin_third_order(rf_cubic, mixer_cubic, rf_small_signal)),
        f"gate_third_order_{channel}": model_fit.signed_magnitude(baseband_cubic),
    }
    return parameters, readings


def fit(folder, vdd):
    """Every model parameter from the block runs, with the figures that show how each was read."""
    rf_states = [table(folder, f"model_rf_state{state}.txt") for state in (1, 2)]
    supply_states = [table(folder, f"model_supply_state{state}.txt") for state in (1, 2)]
    sweeps = [table(folder, f"model_channel_sweep_state{state}.txt") for state in (1, 2)]
    points = [table(folder, f"model_channel_points_state{state}.txt") for state in (1, 2)]
    run = table(folder, "model_running.txt")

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
    baseband_gain = frozen("bb", "gate", BASEBAND_HZ)
    mixer_gain = channel["midband"] / baseband_gain

    # both channels running in the whole front end, common mode checked in both windows
    pairs = {name: (run[f"gate_{name}_p"], run[f"gate_{name}_n"]) for name in model_fit.CHANNELS}
    for window in (SMALL_WINDOW, LARGE_WINDOW):
        figures.check_common_mode(run["time"], pairs, run["vcm"], *window)

    parameters = {"vdd_nominal": vdd}
    readings = {}
    for name in model_fit.CHANNELS:
        fitted, read = fit_channel(run, name, frozen, lambda hz: model_fit.rf_gain(rf_states, name, hz), channel["pole_hz"])
        parameters.update(fitted)
        readings.update(read)
        readings[f"rf_gain_frozen_{name}"] = model_fit.rf_gain(rf_states, name, RF_HZ)
        parameters.update({
            f"mixer_gain_{name}": mixer_gain,
            f"baseband_gain_{name}": baseband_gain,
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

        for deck in ("model_running", "model_rf", "model_channel_ac"):
            spent = simulate(deck, folder, header, netlist)
            print(f"cpu {deck}: {spent / 60:.2f} min")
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

        spent = simulate("model_twotone", folder, header)
        print(f"cpu model_twotone: {spent / 60:.2f} min")
        model, model_gains = model_figures(folder)
        for name, value in model.items():
            emit(name, value)
        emit("iip3_cubic_dbm", model_fit.model_intercept_dbm(parameters, BASEBAND_HZ))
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
