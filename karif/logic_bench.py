"""Icarus benches of test_control on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from karif.errors import MeasurementError

CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SYNTHESISED = "build/synth/results/ihp-sg13g2/test_control/base/1_2_yosys.v"
BENCHES = {
    "failures": "tb/test_control_tb.sv",
    "unknown_outputs": "tb/test_control_reset_tb.sv",
}


def read_count(text, name):
    """The one 'name = N' line of a bench log, as a count."""
    found = re.findall(rf"^{name} = (.*)$", text, flags=re.M)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lines of {name} in the log, not one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise MeasurementError(f"{name} is not a count: {found[0].strip()!r}")
    if "$finish called" not in text:
        raise MeasurementError("the bench did not reach its end")
    return int(found[0])


def run_bench(sources, bench, work, label):
    """Compile and run one bench; its log text, or an error if either tool fails."""
    image = work / f"{label}.vvp"
    log = work / f"{label}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), bench],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise MeasurementError(f"iverilog failed on {label}; see {log}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp failed on {label}; see {log}")
    return ran.stdout


LEVELS = ("rtl", "gates")


def level_sources(level):
    """Source files of test_control at one level: the RTL, or the synthesised netlist of kit cells."""
    if level == "rtl":
        return [Path("rtl/test_control.sv")]
    if level != "gates":
        raise MeasurementError(f"no level {level!r}")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    netlist = Path(SYNTHESISED)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing; make netlists builds it")
    return [models / "sg13g2_udp.v", models / "sg13g2_stdcell.v", netlist]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    try:
        if not args.work:
            raise MeasurementError("no work folder: give --work or set SIGNOFF_DIR")
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        totals = dict.fromkeys(BENCHES, 0)
        for level in LEVELS:
            sources = level_sources(level)
            for name, bench in BENCHES.items():
                count = read_count(run_bench(sources, bench, work, f"{level}_{name}"), name)
                print(f"{level}: {count} {name.replace('_', ' ')}")
                totals[name] += count
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, count in totals.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
