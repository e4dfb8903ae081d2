import sys
from pathlib import Path

from karif.errors import MeasurementError
from karif.intermod import summary
from karif.report import emit, read_figures

try:
    if len(sys.argv) < 2:
        raise MeasurementError("usage: python3 -m benches.twotone_summary FOLDER...")
    logs = sorted(log for folder in sys.argv[1:] for log in Path(folder).glob("spec/twotone/*/post.log"))
    if not logs:
        raise MeasurementError(f"no twotone runs under {', '.join(sys.argv[1:])}")
    runs = []
    for log in logs:
        figures = read_figures(log)
        print(f"{log.parent.name}: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
        runs.append(figures)
    for name, value in summary(runs).items():
        emit(name, value)
except MeasurementError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
