"""How each operating point of a deck converged, from op-only copies of the deck and their logs."""

import re

from karif.errors import MeasurementError

MARK = "opcheck_point"
ANALYSIS = re.compile(r"^(\s*)(ac|noise|tran|dc|op|pz|sens|run)\b", re.IGNORECASE)
DROPPED = re.compile(r"^\s*(meas|wrdata|write|print|plot|fourier|linearize)\b", re.IGNORECASE)

# worst first
OUTCOMES = ("failed", "transient", "source", "gmin", "newton")


def op_only(deck):
    """The deck with every analysis replaced by an op (a 2 ps transient for a transient) and a marker.

    Measurements and output are dropped, because they read analyses that no longer run.
    Everything else (alterparam, reset, alter, loops) stays, so each operating point the deck
    solves is solved again in the same order.
    """
    lines = deck.splitlines()
    control = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    if len(control) != 1:
        raise MeasurementError(f"expected one .control block, found {len(control)}")
    out = []
    inside = False
    dropping = False
    analyses = 0
    for line in lines:
        word = line.strip().lower()
        if dropping and word.startswith("+"):
            continue
        dropping = False
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
            out.append(f"echo op_lines = {analyses}")
        elif inside:
            match = ANALYSIS.match(line)
            if match:
                analyses += 1
                indent = match.group(1)
                # A transient's own operating point takes each source at its value at time zero,
                # which can differ from its dc value, so a transient stays a transient of 2 ps.
                if match.group(2).lower() == "tran":
                    out.append(f"{indent}tran 1p 2p")
                else:
                    out.append(f"{indent}op")
                out.append(f"{indent}echo {MARK}")
                continue
            if DROPPED.match(line):
                dropping = True
                continue
        out.append(line)
    if inside:
        raise MeasurementError("the .control block has no .endc")
    if analyses == 0:
        raise MeasurementError("the control block runs no analysis")
    return "\n".join(out) + "\n"


def outcome(segment):
    """How one operating point converged, from the log lines ngspice wrote while solving it."""
    if re.search(r"Transient op started", segment):
        return "transient"
    if re.search(r"could not be simulated|operating point failed|DC solution failed", segment, re.IGNORECASE):
        return "failed"
    if re.search(r"source stepping completed", segment, re.IGNORECASE):
        return "source"
    if re.search(r"gmin stepping completed", segment, re.IGNORECASE):
        return "gmin"
    if re.search(r"stepping failed", segment, re.IGNORECASE):
        return "failed"
    return "newton"


def outcomes(log):
    """One outcome for each marked operating point of an op-only run's log."""
    if not log.strip():
        raise MeasurementError("the log is empty")
    parts = re.split(rf"^{MARK}\s*$", log, flags=re.MULTILINE)
    if len(parts) < 2:
        raise MeasurementError("the log holds no finished operating point")
    # The deck's own lets may fail on vectors that only its analyses made, so errors after the
    # last operating point are left alone, but the control block must have reached its end.
    if not re.search(r"^op_lines\s*=\s*\d+\s*$", parts[-1], re.MULTILINE):
        raise MeasurementError("the run stopped before the end of its control block")
    return [outcome(segment) for segment in parts[:-1]]


def worst(results):
    """The worst outcome over a list of them."""
    if not results:
        raise MeasurementError("no outcomes to judge")
    for name in OUTCOMES:
        if name in results:
            return name
    raise MeasurementError(f"unknown outcome among {results}")
