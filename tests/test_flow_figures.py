"""Known answers for the flow's slack, route and power figures."""
from pathlib import Path

import pytest

from flow.figures import (annotated_pins, corner_slacks, design_size, main, route_violations,
                          total_power_mw, worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_one_corner_slacks():
    assert corner_slacks(case("flow_slow.log")) == {"setup": 0.412, "hold": 0.231}


def test_worst_slack_in_both_orders():
    slow, fast = case("flow_slow.log"), case("flow_fast.log")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_slacks(reports) == {"setup": 0.412, "hold": 0.087}


def test_negative_slack_is_kept():
    text = case("flow_slow.log").replace("worst slack max 0.412", "worst slack max -3.905")
    assert worst_slacks({"slow": text, "fast": case("flow_fast.log")})["setup"] == -3.905


def test_garbled_or_missing_slack_fails():
    with pytest.raises(ValueError):
        corner_slacks(case("flow_garbled.log"))
    with pytest.raises(ValueError):
        corner_slacks(case("flow_slow.log").replace("worst slack min 0.231\n", ""))
    with pytest.raises(ValueError):
        worst_slacks({})


def test_route_violations():
    assert route_violations("", case("flow_route.log")) == 0
    assert route_violations(case("flow_route_drc.rpt"), case("flow_route_two.log")) == 2


def test_route_report_and_summary_must_agree():
    with pytest.raises(ValueError):
        route_violations(case("flow_route_drc.rpt"), case("flow_route.log"))
    with pytest.raises(ValueError):
        route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_power_and_size():
    text = case("flow_power.log")
    assert total_power_mw(text) == pytest.approx(0.1441)
    assert annotated_pins(text) == 56
    assert design_size(text) == (2810, 61234.0)


def test_power_needs_a_total_and_the_vcd():
    text = case("flow_power.log")
    with pytest.raises(ValueError):
        total_power_mw(text.replace("Total  ", "Totl  "))
    with pytest.raises(ValueError):
        total_power_mw(text.replace("1.441e-04 100.0%", "n/a"))
    with pytest.raises(ValueError):
        annotated_pins(text.replace("vcd            56", "vcd             9"))
    with pytest.raises(ValueError):
        annotated_pins(text.replace("vcd            56\n", ""))


def test_main_prints_figures_and_fails_on_a_missing_report(tmp_path, capsys):
    (tmp_path / "drc.rpt").write_text("")
    arguments = ["--corner", "slow", str(CASES / "flow_slow.log"),
                 "--corner", "fast", str(CASES / "flow_fast.log"),
                 "--drc", str(tmp_path / "drc.rpt"), "--route-log", str(CASES / "flow_route.log"),
                 "--power", str(CASES / "flow_power.log"), "--activity", "test activity"]
    assert main(arguments) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.412" in printed
    assert "hold_slack_ns = 0.087" in printed
    assert "route_violations = 0" in printed
    assert "engine_power_mw = 0.1441" in printed
    assert "test activity" in printed

    missing = list(arguments)
    missing[missing.index("--drc") + 1] = str(tmp_path / "none.rpt")
    assert main(missing) == 1
