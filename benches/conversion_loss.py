"""Conversion loss bench: channel I switching with its device currents, and its frozen gain."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from benches.model import SimulationError, check_run, environment
from karif import commutation
from karif.errors import MeasurementError
from karif.report import emit
from karif.settle import check_common_mode
from karif.tone import mean
from karif.wavefile import read_table

BENCHES = Path(__file__).resolve().parent
LO_HZ = 2.44e9
OFFSETS_HZ = (10e6, 25e6)
WINDOW = (0.25e-6, 0.45e-6)
DEVICE = re.compile(r"^(XM(?:Q[1-4]|G[PN]))\s+(\S+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\bw=\S+(\s+l=\S+\s+)ng=\S+")
AMMETERS = {"XMQ1": "vquad_1", "XMQ2": "vquad_2", "XMQ3": "vquad_3", "XMQ4": "vquad_4", "XMGP": "vdrain_p", "XMGN": "vdrain_n"}


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise SimulationError(f"no subcircuit {name} in the cells")
    return found.group(0)


def probed_cells(netlist, folder, width=None, fingers=None):
    """The cells with a copy of the channel that has a 0 V source in series with each Gm and quad drain.

    The sources change nothing in the circuit and give the drain terminal currents, which
    hold the charge currents that the channel currents (ids) leave out. A width and finger
    count resize the quad of the copy.
    """
    text = Path(netlist).read_text()
    mixer = subcircuit(text, "mixer").splitlines()
    probed = []
    for line in mixer:
        found = DEVICE.match(line)
        if found:
            device, drain, rest = found.groups()
            ammeter = AMMETERS[device.upper()]
            if width and device.upper().startswith("XMQ"):
                rest, count = SIZE.subn(rf"w={width}\1ng={fingers}", rest)
                if count != 1:
                    raise SimulationError(f"no size on {device}")
            probed.append(f"{ammeter} {drain} {drain}_{ammeter} 0")
            line = f"{device} {drain}_{ammeter} {rest}"
        probed.append(line)
    if sum(line.split()[0].lower() in AMMETERS.values() for line in probed if line.strip()) != len(AMMETERS):
        raise SimulationError("the mixer does not hold the four quad and two Gm devices")
    probed[0] = probed[0].replace("mixer", "mixer_probed", 1)
    channel = subcircuit(text, "channel").replace(".subckt channel", ".subckt channel_probed", 1)
    channel = re.sub(r"\bmixer$", "mixer_probed", channel, flags=re.MULTILINE)
    if "mixer_probed" not in channel:
        raise SimulationError("the channel copy does not use the mixer copy")
    cells = folder / "cells_probed.spice"
    cells.write_text(text + "\n* channel with drain ammeters\n" + "\n".join(probed) + "\n\n" + channel + "\n")

    pins = (BENCHES / "channel_pins.spice").read_text()
    pins, count = re.subn(r"^(xch .*) channel$", r"\1 channel_probed", pins, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("no channel instance in the pins deck")
    (folder / "channel_pins_probed.spice").write_text(pins)
    return cells


def compose(deck, folder, header, netlist, pins):
    lines = (BENCHES / f"{deck}.sp").read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {pins if words[1] == 'channel_pins.spice' else (BENCHES / words[1]).resolve()}"
        body.append(line)
    (folder / f"{deck}.sp").write_text("\n".join(body) + "\n")


def run(deck, folder, header, netlist, pins):
    """Compose and run one deck in ngspice; any failure raises."""
    compose(deck, folder, header, netlist, pins)
    log = folder / f"{deck}.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    check_run(deck, status, log)


def frozen_gain(folder, offset_hz):
    """Mean magnitude over both frozen LO states of the output over the Gm input."""
    gains = []
    for state in (1, 2):
        table = read_table(folder / f"conversion_loss_ac_state{state}.txt")
        frequency = table["frequency"]
        index = abs(frequency - offset_hz).argmin()
        if abs(frequency[index] - offset_hz) > 1e-6 * offset_hz:
            raise MeasurementError(f"{table.path}: no point at {offset_hz:g} Hz")
        gains.append(abs(table["bb"][index] / table["gm"][index]))
    return sum(gains) / len(gains)


def figures(folder, vdd):
    data = read_table(folder / "conversion_loss.txt")
    start, stop = WINDOW
    check_common_mode(data["time"], {"i": (data["gate_p"], data["gate_n"])}, data["vcm"], start, stop)
    for offset in OFFSETS_HZ:
        name = f"{offset / 1e6:.0f}mhz"
        split = commutation.split(data, LO_HZ, offset, start, stop, frozen_gain(folder, offset))
        for key, value in split.items():
            emit(f"{key}_{name}", value)
    rise, fall = commutation.edges(data["time"], data["lop"], start, stop, 0.1 * vdd, 0.9 * vdd)
    emit("lo_rise_ps", rise * 1e12)
    emit("lo_fall_ps", fall * 1e12)
    emit("lo_crossing_v", commutation.crossing_level(data["time"], data["lop"], data["lon"], start, stop))
    emit("common_source_v", mean(data["time"], (data["dp"] + data["dn"]) / 2, start, stop))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--quad-width", help="quad device width of a copy of the mixer, such as 60u")
    parser.add_argument("--quad-fingers", type=int, help="finger count of that copy")
    options = parser.parse_args()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        if bool(options.quad_width) != bool(options.quad_fingers):
            raise SimulationError("a quad variant needs both its width and its finger count")
        netlist = probed_cells(netlist, folder, options.quad_width, options.quad_fingers)
        pins = folder / "channel_pins_probed.spice"
        started = os.times()
        for deck in ("conversion_loss_ac", "conversion_loss"):
            run(deck, folder, header, netlist, pins)
        figures(folder, vdd)
        finished = os.times()
        emit("cpu_minutes", (finished.children_user + finished.children_system
                             - started.children_user - started.children_system) / 60)
    except (MeasurementError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
