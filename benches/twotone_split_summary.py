import argparse
import sys

from karif.errors import MeasurementError
from karif.intermod import corner_of, stage_split
from karif.report import emit, read_figures, run_logs

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


def by_corner(folders, bench):
    runs = {}
    for log in run_logs(folders, f"spec/{bench}/*/post.log", f"{bench} runs"):
        figures = read_figures(log)
        print(f"{bench} {log.parent.name}: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
        runs.setdefault(corner_of(log.parent.name, CORNERS), []).append(figures)
    return runs


parser = argparse.ArgumentParser()
parser.add_argument("--gate", nargs="+", default=[])
parser.add_argument("--channel", nargs="+", default=[])
parser.add_argument("--frozen", nargs="+", default=[])
args = parser.parse_args()

try:
    gate, channel, frozen = by_corner(args.gate, "twotone_gate"), by_corner(args.channel, "twotone_channel"), by_corner(args.frozen, "twotone_frozen")
    for corner in gate:
        if len(gate[corner]) != 1:
            raise MeasurementError(f"{len(gate[corner])} twotone_gate runs at {corner}, one expected")
        if corner not in channel or corner not in frozen:
            raise MeasurementError(f"{corner} has a gate run but not both stage runs")
        split = stage_split(gate[corner][0]["gate_transfer_i_db"], channel[corner], frozen[corner])
        for name, value in split.items():
            emit(f"{corner}_{name}", value)
except MeasurementError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
