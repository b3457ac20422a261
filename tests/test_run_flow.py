"""Figure reading of the sequencer flow script."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "run_flow", Path(__file__).resolve().parents[1] / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)


def table(corner, delay, rows):
    lines = [f"== slack {corner} {delay}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<40}{slack:>8.4f}" for group, slack in rows]
    return "\n".join(lines + ["", "== end"]) + "\n"


def report(slow_max, fast_max, slow_min, fast_min):
    return (table("slow", "max", slow_max) + table("slow", "min", slow_min)
            + table("fast", "max", fast_max) + table("fast", "min", fast_min)
            + "antenna_violations = 0\nunrouted_nets = 0\n")


def test_worst_setup_and_hold_known_answer():
    text = report([("asynchronous", 17.3371), ("path delay", 9.3894), ("clk", 9.5463)],
                  [("clk", 11.3133)], [("clk", 0.8424)], [("asynchronous", 0.3172), ("clk", 0.1011)])
    tables = run_flow.parse_slack_tables(text)
    assert run_flow.worst_slack(tables, "max") == pytest.approx(9.3894)
    assert run_flow.worst_slack(tables, "min") == pytest.approx(0.1011)


@pytest.mark.parametrize("slow, fast, worst", [(-0.2, 0.4, -0.2), (0.4, -0.2, -0.2)])
def test_worst_corner_in_either_order(slow, fast, worst):
    text = report([("clk", slow)], [("clk", fast)], [("clk", fast)], [("clk", slow)])
    tables = run_flow.parse_slack_tables(text)
    assert run_flow.worst_slack(tables, "max") == pytest.approx(worst)
    assert run_flow.worst_slack(tables, "min") == pytest.approx(worst)


@pytest.mark.parametrize("first, second", [(1.5, 0.3), (0.3, 1.5)])
def test_worst_group_in_either_order(first, second):
    text = report([("clk", first), ("path delay", second)], [("clk", 5.0)],
                  [("clk", 5.0)], [("clk", 5.0)])
    assert run_flow.worst_slack(run_flow.parse_slack_tables(text), "max") == pytest.approx(0.3)


def test_negative_slack_keeps_its_sign():
    text = report([("clk", -1.25)], [("clk", 2.0)], [("clk", 0.5)], [("clk", 0.5)])
    assert run_flow.worst_slack(run_flow.parse_slack_tables(text), "max") == pytest.approx(-1.25)


def test_missing_corner_fails():
    text = table("slow", "max", [("clk", 1.0)]) + table("slow", "min", [("clk", 1.0)])
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slack_tables(text)


def test_empty_or_garbled_table_fails():
    empty = report([], [("clk", 1.0)], [("clk", 1.0)], [("clk", 1.0)])
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slack_tables(empty)
    garbled = report([("clk", 1.0)], [("clk", 1.0)], [("clk", 1.0)], [("clk", 1.0)])
    garbled = garbled.replace("1.0000", "INF", 1)
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slack_tables(garbled)


def test_route_drc_markers_are_counted():
    text = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
            "violation type: Metal Spacing\n  srcs: net3\n")
    assert run_flow.count_route_drc(text) == 2
    assert run_flow.count_route_drc("") == 0


def test_klayout_items_are_counted_and_truncation_fails():
    database = ("<report-database>\n <items>\n  <item>\n   <values><value>polygon</value></values>\n"
                "  </item>\n  <item>\n  </item>\n  <item>\n  </item>\n </items>\n</report-database>\n")
    assert run_flow.count_klayout_drc(database) == 3
    with pytest.raises(run_flow.FlowError):
        run_flow.count_klayout_drc(database[:40])


def test_counts_must_be_single_and_whole():
    assert run_flow.read_count("antenna_violations = 4\n", "antenna_violations") == 4
    for text in ("", "antenna_violations = x\n", "antenna_violations = 1\nantenna_violations = 1\n"):
        with pytest.raises(run_flow.FlowError):
            run_flow.read_count(text, "antenna_violations")
