from pathlib import Path

import pytest

from tests import script

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def flow():
    return script("flow/run.py")


def test_route_violations_counted_and_checked_against_the_log():
    run = flow()
    assert run.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2
    assert run.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_route_report_missing_garbled_or_disagreeing_fails():
    run = flow()
    with pytest.raises(run.FlowError):
        run.route_violations(CASES / "no_such_drc.rpt", CASES / "flow_route_clean.log")
    with pytest.raises(run.FlowError, match="violation type"):
        run.route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_route_clean.log")
    with pytest.raises(run.FlowError, match="Number of violations"):
        run.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_cut.log")
    with pytest.raises(run.FlowError, match="ends with 2"):
        run.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_two.log")


def test_slacks_read():
    figures = flow().slacks(CASES / "flow_timing_slow.rpt")
    assert figures == {"setup_slack_ns": pytest.approx(0.0261), "hold_slack_ns": pytest.approx(0.2623)}


@pytest.mark.parametrize("name", ["no_such_timing.rpt", "flow_timing_garbled.rpt",
                                  "flow_timing_unconstrained.rpt", "flow_timing_nan.rpt"])
def test_missing_garbled_or_untimed_slack_fails(name):
    run = flow()
    with pytest.raises(run.FlowError):
        run.slacks(CASES / name)


def test_antennas():
    run = flow()
    assert run.antenna_violations(CASES / "flow_antennas_three.rpt") == 3
    for name in ("flow_antennas_garbled.rpt", "no_such_antennas.rpt", "flow_drc_clean.rpt"):
        with pytest.raises(run.FlowError):
            run.antenna_violations(CASES / name)


def test_work_folder_outside_the_kit_and_the_source_tree():
    run = flow()
    run.check_work(ROOT / "build" / "flow")
    run.check_work(Path("/tmp/trim_sar_flow"))
    for place in (run.FLOW_HOME / "work", ROOT, ROOT / "flow"):
        with pytest.raises(run.FlowError):
            run.check_work(place)


def test_routed_comparison_read_once():
    run = flow()
    assert run.keyed(CASES / "flow_routed_sim.log", ["compared", "mismatches"]) == {"compared": 4000, "mismatches": 3}
    with pytest.raises(run.FlowError):
        run.keyed(CASES / "flow_routed_twice.log", ["mismatches"])
    with pytest.raises(run.FlowError):
        run.keyed(CASES / "flow_routed_sim.log", ["cycles"])
