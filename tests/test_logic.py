import pytest

from karif.errors import MeasurementError
from karif.flow_figures import main, route_violations, slacks
from karif.logic_bench import LEVELS, level_sources, read_count, run_bench

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as file:
        return file.read()


def test_bench_count():
    log = read("control_bench.log")
    assert read_count(log, "failures") == 2
    with pytest.raises(MeasurementError, match="0 lines"):
        read_count(log, "unknown_outputs")


def test_garbled_or_unfinished_bench_log_fails():
    log = read("control_bench.log")
    with pytest.raises(MeasurementError, match="not a count"):
        read_count(log.replace("failures = 2", "failures = x"), "failures")
    with pytest.raises(MeasurementError, match="did not reach its end"):
        read_count(log.replace("$finish called", "killed"), "failures")


def test_route_violations_are_the_last_count():
    assert route_violations(read("route.log")) == 1
    with pytest.raises(MeasurementError, match="no final violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_slacks_keep_their_sign():
    assert slacks(read("timing_slow.log"), "slow") == {
        "setup_slack_slow_ns": 19.7793, "hold_slack_slow_ns": -0.0412}
    with pytest.raises(MeasurementError, match="0 lines"):
        slacks(read("timing_slow.log"), "fast")
    with pytest.raises(MeasurementError, match="no path was timed"):
        slacks(read("timing_unconstrained.log"), "fast")


def test_figures_of_the_flow(capsys):
    logs = [f"{CASES}/{name}" for name in ("route.log", "timing_slow.log", "timing_fast.log")]
    assert main(logs) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["violations = 1", "setup_slack_slow_ns = 19.7793",
                       "hold_slack_slow_ns = -0.0412", "setup_slack_fast_ns = 21.3636",
                       "hold_slack_fast_ns = 0.1161"]
    assert main(logs[:2] + [f"{CASES}/missing.log"]) == 1
    assert main(logs[::-1]) == 1


HANDOVER = "tb/test_control_handover_tb.sv"


@pytest.fixture(scope="module", params=LEVELS)
def handover_log(request, tmp_path_factory):
    return run_bench(level_sources(request.param), HANDOVER, tmp_path_factory.mktemp(request.param), "handover")


def test_reset_handover_ends_in_the_pins_mode(handover_log):
    assert read_count(handover_log, "final_errors") == 0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="design review case 22: a TEST change within "
                   "three clocks of the reset release swaps the enables with no break cycle (signoff/pending "
                   "control_reset_handover, doc/failures/reset-handover.md)")
def test_reset_handover_breaks_before_make(handover_log):
    assert read_count(handover_log, "overlaps") == 0


def test_unknown_level_fails():
    with pytest.raises(MeasurementError, match="no level"):
        level_sources("layout")
