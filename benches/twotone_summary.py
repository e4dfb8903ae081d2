import sys

from karif.errors import MeasurementError
from karif.intermod import corner_of, corner_summary
from karif.report import emit, read_figures, run_logs

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")

try:
    logs = run_logs(sys.argv[1:], "spec/twotone/*/post.log", "twotone runs")
    runs = []
    for log in logs:
        figures = read_figures(log)
        print(f"{log.parent.name}: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
        runs.append((corner_of(log.parent.name, CORNERS), figures))
    worst_corner, result = corner_summary(runs)
    for name, value in result.items():
        emit(name, value)
    print(f"worst corner: {worst_corner}")
except MeasurementError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
