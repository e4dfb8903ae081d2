"""Channel two-tone on a renamed copy of the extracted channel with its quad resized (quad_scale)."""

import os
import re
import subprocess
import sys
from pathlib import Path

from benches.model import FAILURE, SimulationError, environment
from karif import figures
from karif.errors import MeasurementError
from karif.netlist_copy import resized_copy
from karif.report import emit
from karif.wavefile import read_table

BENCHES = Path(__file__).resolve().parent
PARAMETERS = ("source_dbv", "source_r", "source_l", "tones")


def trial_deck(folder, header, netlist, scale):
    copy, resized = resized_copy(Path(netlist).read_text(), "channel", "channel_trial", ["LOP", "LON"], scale)
    if resized != 4:
        raise SimulationError(f"{resized} quad devices resized, four expected")
    (folder / "channel_trial.spice").write_text(copy)

    pins = (BENCHES / "channel_pins.spice").read_text()
    pins, count = re.subn(r"^(xch .*) channel$", r"\1 channel_trial", pins, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("no channel instance in channel_pins.spice")
    (folder / "channel_pins_trial.spice").write_text(pins)

    lines = (BENCHES / "twotone_channel.sp").read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}", ".include channel_trial.spice"]
    for line in lines[1:]:
        if line.strip() == ".include channel_pins.spice":
            line = ".include channel_pins_trial.spice"
        words = line.split()
        if len(words) == 2 and words[0] == ".param":
            name = words[1].partition("=")[0]
            if name in PARAMETERS and os.environ.get(f"SIGNOFF_{name.upper()}"):
                line = f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}"
        body.append(line)
    path = folder / "twotone_trial.sp"
    path.write_text("\n".join(body) + "\n")
    return path


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        deck = trial_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_QUAD_SCALE")))
        log = folder / "twotone_trial.log"
        with log.open("w") as output:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if status != 0 or FAILURE.search(text) or "Transient op started" in text:
            raise SimulationError(f"the trial transient failed, see {log}")
        for name, value in figures.twotone_channel(read_table(folder / "twotone_channel.txt")).items():
            emit(name, value)
    except (MeasurementError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
