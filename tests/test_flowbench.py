# ------------------------------------------------------------------------------
# test_flowbench.py  Tests of the flow report readers
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from apatite import MeasurementError
from apatite.flowbench import (antenna_net_count, read_report, route_drc_count,
                               sta_figures, violations, worst_slack)

CASES = Path(__file__).parent / "cases" / "flow_run"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_known_run_has_two_drc_and_one_antenna_violation():
    # the route log's last counts are 2 and 1, after earlier iterations with 5 and 0
    drc, antenna = violations(case("5_route_drc.rpt"), case("drt_antennas.log"), case("5_2_route.log"))
    assert (drc, antenna) == (2, 1)


def test_clean_reports_are_empty():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert violations("", "", log) == (0, 0)


def test_antenna_net_without_a_violated_ratio_is_not_counted():
    text = case("drt_antennas.log") + case("drt_antennas.log").replace("net7", "net8").replace(" (VIOLATED)", "")
    assert antenna_net_count(text) == 1


def test_garbled_reports_raise():
    with pytest.raises(MeasurementError, match="not understood"):
        route_drc_count("Metal Spacing at (14.65, 22.83)\n")
    with pytest.raises(MeasurementError, match="not understood"):
        antenna_net_count("output7/A met3 512.40 400.00\n")


def test_route_log_without_counts_raises():
    with pytest.raises(MeasurementError, match="no routing violation count"):
        violations(case("5_route_drc.rpt"), case("drt_antennas.log"), "[INFO ANT-0002] Found 1 net violations.\n")
    with pytest.raises(MeasurementError, match="no antenna violation count"):
        violations(case("5_route_drc.rpt"), case("drt_antennas.log"), "[INFO DRT-0199]   Number of violations = 2.\n")


def test_report_that_disagrees_with_the_log_raises():
    log = case("5_2_route.log").replace("Number of violations = 2.", "Number of violations = 3.")
    with pytest.raises(MeasurementError, match="lists 2 violations and the route log 3"):
        violations(case("5_route_drc.rpt"), case("drt_antennas.log"), log)


def test_missing_report_raises():
    with pytest.raises(MeasurementError, match="missing"):
        read_report(CASES / "6_finish.rpt")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_known_corner_figures():
    figures = sta_figures(case("sta_slow.log"))
    assert figures["setup_slack_ns"] == pytest.approx(2997.7092143)
    assert figures["hold_slack_ns"] == pytest.approx(0.8541)
    assert figures["cells"] == 19
    assert figures["die_um"] == [0.0, 0.0, 29.9, 32.88]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("figure hold_slack_ns 0.8541\n", ""), "printed no hold_slack_ns"),
    (lambda text: text.replace("0.8541", "0.85.41"), "not a number"),
    (lambda text: text.replace("0.8541", "1e+30"), "no path was timed"),
    (lambda text: text.replace("0.8541", "nan"), "no path was timed"),
    (lambda text: text + "Warning: There are 6 unconstrained endpoints.\n", "6 unconstrained endpoints"),
    (lambda text: "", "printed no setup_slack_ns"),
])
def test_garbled_timing_run_raises(edit, message):
    with pytest.raises(MeasurementError, match=message):
        sta_figures(edit(case("sta_slow.log")))


def test_worst_slack_in_both_orders():
    slow, fast = sta_figures(case("sta_slow.log")), sta_figures(case("sta_fast.log"))
    for order in (("slow", "fast"), ("fast", "slow")):
        figures = {"slow": slow, "fast": fast}
        setup = {corner: figures[corner]["setup_slack_ns"] for corner in order}
        hold = {corner: figures[corner]["hold_slack_ns"] for corner in order}
        assert worst_slack(setup) == (pytest.approx(2997.7092143), "slow")
        assert worst_slack(hold) == (pytest.approx(0.2852), "fast")


def test_worst_slack_keeps_the_sign_and_needs_a_corner():
    assert worst_slack({"slow": -0.5, "fast": 0.1}) == (-0.5, "slow")
    assert worst_slack({"fast": 0.1, "slow": -0.5}) == (-0.5, "slow")
    with pytest.raises(MeasurementError, match="no corner"):
        worst_slack({})
