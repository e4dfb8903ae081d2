"""Routing violations and slacks of the test_control flow, from its route and timing logs."""

import math
import re
import sys
from pathlib import Path

from karif.errors import MeasurementError
from karif.report import emit

CORNERS = ("slow", "fast")


def route_violations(text):
    """Violations left by the last pass of the detailed router."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise MeasurementError("the route log has no final violation count")
    return int(found[-1])


def slacks(text, corner):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    figures = {}
    for check in ("setup", "hold"):
        name = f"{check}_slack_{corner}_ns"
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} lines of {name} in the timing log, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {found[0]!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasurementError(f"{name} is {found[0]}: no path was timed")
        figures[name] = value
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 + len(CORNERS):
            raise MeasurementError("give the route log and one timing log a corner (slow, fast)")
        paths = [Path(arg) for arg in argv]
        for path in paths:
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file")
        figures = {"violations": route_violations(paths[0].read_text())}
        for corner, path in zip(CORNERS, paths[1:]):
            figures.update(slacks(path.read_text(), corner))
        for name, value in figures.items():
            emit(name, value)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
