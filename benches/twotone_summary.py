import sys

from karif.errors import MeasurementError
from karif.intermod import summary
from karif.report import emit, read_figures, run_logs

try:
    logs = run_logs(sys.argv[1:], "spec/twotone/*/post.log", "twotone runs")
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
