import math
from pathlib import Path

from karif.errors import MeasurementError


def emit(name, value):
    """Print one figure as 'name = number', the form that signoff reads."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def read_figures(path):
    """The 'name = number' lines of a post script's log, as a dict; other lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: {name} is not a number ({value.strip()!r})") from None
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def run_logs(folders, pattern, what):
    """Post logs of the runs under signoff run folders, sorted; none at all is an error."""
    if not folders:
        raise MeasurementError("no run folder given")
    logs = sorted(log for folder in folders for log in Path(folder).glob(pattern))
    if not logs:
        raise MeasurementError(f"no {what} under {', '.join(map(str, folders))}")
    return logs
