import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"logic_flow_{name}").read_text()


# slack

def test_slack_known_values():
    text = case("slow.log")
    assert logic_flow.worst_slack(text, "max") == pytest.approx(0.7667, abs=1e-6)
    assert logic_flow.worst_slack(text, "min") == pytest.approx(0.2881, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = case("negative.log")
    assert logic_flow.worst_slack(text, "max") == pytest.approx(-0.3412, abs=1e-6)
    assert logic_flow.worst_slack(text, "min") == pytest.approx(-0.0157, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    texts = {corner: case(f"{corner}.log") for corner in order}
    setup = {corner: logic_flow.worst_slack(texts[corner], "max") for corner in order}
    hold = {corner: logic_flow.worst_slack(texts[corner], "min") for corner in order}
    assert logic_flow.worst_over(setup) == ("slow", pytest.approx(0.7667, abs=1e-6))
    assert logic_flow.worst_over(hold) == ("fast", pytest.approx(0.1219, abs=1e-6))


def test_negative_corner_wins():
    corners = {"slow": 0.7667, "fast": -0.0157}
    assert logic_flow.worst_over(corners) == ("fast", -0.0157)
    assert logic_flow.worst_over(dict(reversed(list(corners.items())))) == ("fast", -0.0157)


def test_no_corners_fails():
    with pytest.raises(ValueError):
        logic_flow.worst_over({})


def test_garbled_slack_fails():
    text = case("garbled.log")
    with pytest.raises(ValueError, match="not a number"):
        logic_flow.worst_slack(text, "max")


def test_infinite_slack_fails():
    # OpenSTA prints INF when nothing is constrained, which must never pass as a slack.
    with pytest.raises(ValueError, match="not a number"):
        logic_flow.worst_slack(case("garbled.log"), "min")


def test_missing_slack_line_fails():
    with pytest.raises(ValueError, match="found 0"):
        logic_flow.worst_slack(case("route.log"), "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_flow.read(tmp_path / "timing_slow.log")


# strobe clock gate

def test_gating_slack_known_values():
    text = case("slow.log")
    assert logic_flow.gating_slack(text, "max") == pytest.approx(7.2249, abs=1e-6)
    assert logic_flow.gating_slack(text, "min") == pytest.approx(0.5251, abs=1e-6)


def test_gating_slack_is_not_the_worst_slack():
    text = case("fast.log")
    assert logic_flow.gating_slack(text, "min") == pytest.approx(0.2219, abs=1e-6)
    assert logic_flow.worst_slack(text, "min") == pytest.approx(0.1219, abs=1e-6)


def test_negative_gating_slack_keeps_its_sign():
    text = case("negative.log")
    assert logic_flow.gating_slack(text, "max") == pytest.approx(-0.0412, abs=1e-6)
    assert logic_flow.gating_slack(text, "min") == pytest.approx(-0.1034, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_gating_corner_in_either_order(order):
    texts = {corner: case(f"{corner}.log") for corner in order}
    setup = {corner: logic_flow.gating_slack(texts[corner], "max") for corner in order}
    hold = {corner: logic_flow.gating_slack(texts[corner], "min") for corner in order}
    assert logic_flow.worst_over(setup) == ("slow", pytest.approx(7.2249, abs=1e-6))
    assert logic_flow.worst_over(hold) == ("fast", pytest.approx(0.2219, abs=1e-6))


def test_missing_gating_section_fails():
    with pytest.raises(ValueError, match="no gating section"):
        logic_flow.gating_slack(case("route.log"), "max")


def test_gating_line_outside_its_section_is_not_read():
    text = "gating slack max 7.2249\n== gating\n== power\ngating slack max 7.2249\n"
    with pytest.raises(ValueError, match="found 0"):
        logic_flow.gating_slack(text, "max")


def test_missing_or_repeated_gating_line_fails():
    text = case("fast.log")
    with pytest.raises(ValueError, match="found 0"):
        logic_flow.gating_slack(text.replace("gating slack min 0.2219\n", ""), "min")
    with pytest.raises(ValueError, match="found 2"):
        logic_flow.gating_slack(text + "gating slack max 7.5634\n", "max")


def test_garbled_gating_slack_fails():
    text = case("garbled.log")
    with pytest.raises(ValueError, match="not a number"):
        logic_flow.gating_slack(text, "max")
    with pytest.raises(ValueError, match="not a number"):
        logic_flow.gating_slack(text, "min")


# timing log health

def test_forwarded_strobe_is_the_only_tolerated_finding():
    assert logic_flow.sta_problems(case("slow.log")) == []


def test_unconstrained_endpoints_and_sdc_warnings_fail():
    problems = logic_flow.sta_problems(case("unconstrained.log"))
    assert any("STA-0101" in problem for problem in problems)
    assert any(problem.endswith(": sample") for problem in problems)
    assert any("clock pin without a clock" in problem for problem in problems)
    assert not any(problem.endswith(": strobe") for problem in problems)


# power

def test_total_power_known_value():
    watts = logic_flow.total_power(case("slow.log"))
    assert watts * 1e6 == pytest.approx(155.6206, rel=1e-6)


def test_missing_power_fails():
    with pytest.raises(ValueError, match="Total row"):
        logic_flow.total_power(case("fast.log"))


# routing

def test_route_violations_take_the_last_count():
    assert logic_flow.route_violations(case("route.log")) == 0
    assert logic_flow.route_violations(case("route_left.log")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="no violation count"):
        logic_flow.route_violations(case("slow.log"))


def test_garbled_route_count_fails():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 0x1.")
    with pytest.raises(ValueError, match="whole number"):
        logic_flow.route_violations(text)


def test_drc_report_entries():
    assert logic_flow.drc_report_count(case("drc.rpt")) == 2
    assert logic_flow.drc_report_count("") == 0


# area and cells

def test_metrics_known_values():
    text = case("metrics.json")
    assert logic_flow.metric(text, "finish__design__instance__area__stdcell") == pytest.approx(3353.01)
    assert logic_flow.metric(text, "finish__design__instance__count__stdcell") == 209


def test_missing_metric_fails():
    with pytest.raises(ValueError, match="missing"):
        logic_flow.metric(case("metrics.json"), "finish__design__instance__area__macros")


def test_garbled_metric_fails():
    with pytest.raises(ValueError, match="not a number"):
        logic_flow.metric(case("metrics.json"), "finish__design__core__area")
    with pytest.raises(ValueError, match="not JSON"):
        logic_flow.metric(case("metrics.json")[:-5], "finish__design__instance__area__stdcell")


# slew, capacitance and fanout

def test_electrical_violators_counted():
    assert logic_flow.electrical_violations(case("limits.log")) == 2
    assert logic_flow.electrical_violations(case("slow.log")) == 0


def test_missing_limits_section_fails():
    with pytest.raises(ValueError, match="limits section"):
        logic_flow.electrical_violations(case("fast.log"))
