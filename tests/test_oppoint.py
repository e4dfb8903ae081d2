import pytest

from karif.errors import MeasurementError
from karif.oppoint import MARK, op_only, outcomes, worst

DECK = """Karif bench
vvdd vdd 0 1.2
.control
set wr_vecnames
ac lin 41 2.40e9 2.48e9
wrdata out.txt v(a)
+ v(b)
meas ac peak max v(a)
alterparam state=0
reset
  tran 10p 1u
let x = v(a)
.endc
.end
"""

NEWTON = ""
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
SOURCE = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting source stepping\nNote: source stepping completed\n")
TRANSIENT = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
             "Warning: source stepping failed\nNote: Transient op started\n"
             "Note: Transient op finished successfully\n")
FAILED = ("Warning: source stepping failed\n"
          "Error: The operating point could not be simulated successfully.\n")


def log(*segments):
    return "Circuit: bench\n" + "".join(segment + MARK + "\n" for segment in segments) + "op_lines = 2\n"


def test_op_only_replaces_every_analysis_and_keeps_the_sequence():
    lines = op_only(DECK).splitlines()
    body = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert body == ["set wr_vecnames", "op", f"echo {MARK}", "alterparam state=0", "reset",
                    "  tran 1p 2p", f"  echo {MARK}", "let x = v(a)", "echo op_lines = 2"]
    assert lines[:2] == ["Karif bench", "vvdd vdd 0 1.2"]


def test_op_only_refuses_a_deck_without_an_analysis_or_a_control_block():
    with pytest.raises(MeasurementError):
        op_only("Karif bench\n.control\nset wr_vecnames\n.endc\n")
    with pytest.raises(MeasurementError):
        op_only("Karif bench\nvvdd vdd 0 1.2\n.end\n")
    with pytest.raises(MeasurementError):
        op_only("Karif bench\n.control\nop\n")


def test_outcomes_in_order():
    assert outcomes(log(NEWTON, GMIN, SOURCE, TRANSIENT, FAILED)) == [
        "newton", "gmin", "source", "transient", "failed"]
    assert outcomes(log(FAILED, NEWTON)) == ["failed", "newton"]


def test_worst_in_both_orders():
    assert worst(["newton", "gmin"]) == "gmin"
    assert worst(["gmin", "newton"]) == "gmin"
    assert worst(["transient", "source"]) == "transient"
    assert worst(["source", "transient"]) == "transient"
    assert worst(["newton", "failed", "gmin"]) == "failed"


def test_garbled_or_missing_logs_fail():
    with pytest.raises(MeasurementError):
        outcomes("")
    with pytest.raises(MeasurementError):
        outcomes("Circuit: bench\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(MeasurementError):
        outcomes(log(GMIN).replace("op_lines = 2\n", "Error: simulation(s) aborted\n"))
    assert outcomes(log(GMIN) + 'Error: RHS "db(gain)" invalid\n') == ["gmin"]
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst(["converged"])


def test_op_only_replaces_run_of_a_dot_analysis():
    lines = op_only("Karif bench\n.tran 5p 160n\n.control\nrun\nmeas tran t when v(a)=1 rise=1\n.endc\n").splitlines()
    assert lines[2:] == [".control", "op", f"echo {MARK}", "echo op_lines = 1", ".endc"]
