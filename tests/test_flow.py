# Stock flow parsing and figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Routing and antenna counts

def test_route_known_answer():
    routed, antennas = flow.route_violations(case("flow_route.log"))
    print(f"route case: {routed} route, {antennas} antenna")
    assert routed == 2
    assert antennas == 1


def test_route_takes_the_last_iteration():
    text = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(text) == (0, 1)


def test_route_antenna_before_routing_is_not_counted():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-" not in line)
    text = "[INFO ANT-0002] Found 0 net violations.\n" + text
    with pytest.raises(FlowError, match="antenna"):
        flow.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = -1.\n[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found no net violations.\n",
])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.route_violations(text)


# KLayout DRC report

def test_drc_known_answer():
    assert flow.drc_violations(case("flow_drc.lyrdb")) == 2


def test_drc_empty_items():
    text = case("flow_drc.lyrdb")
    start, end = text.index("<items>"), text.index("</items>")
    assert flow.drc_violations(text[:start] + "<items>\n " + text[end:]) == 0


@pytest.mark.parametrize("text", [
    "",
    case("flow_drc.lyrdb")[:400],
    "<report-database><categories/></report-database>",
    "<other><items><item/></items></other>",
])
def test_drc_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.drc_violations(text)


# OpenSTA slack

def test_slack_known_answer():
    found = flow.slacks(case("flow_sta.log"))
    print(f"sta case: {found}")
    assert found == {"setup": pytest.approx(15.2565), "hold": pytest.approx(0.1646)}
    assert flow.worst_slack(found) == pytest.approx(0.1646)
    assert flow.cell_count(case("flow_sta.log")) == 158


def test_slack_keeps_its_sign():
    text = case("flow_sta.log").replace("worst slack min 0.1646", "worst slack min -0.0420")
    found = flow.slacks(text)
    assert found["hold"] == pytest.approx(-0.042)
    assert flow.worst_slack(found) == pytest.approx(-0.042)


@pytest.mark.parametrize("setup, hold, worst", [(2.5, 0.3, 0.3), (0.3, 2.5, 0.3), (-0.2, 0.1, -0.2), (0.1, -0.2, -0.2)])
def test_worst_slack_in_both_orders(setup, hold, worst):
    text = f"worst slack max {setup}\nworst slack min {hold}\n"
    found = flow.slacks(text)
    assert found == {"setup": setup, "hold": hold}
    assert flow.worst_slack(found) == worst


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 15.2565\n",
    "worst slack min 0.1646\n",
    "worst slack max 15.2565\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.1646\n",
    "worst slack max 15.2565\nworst slack min 0.1646\nworst slack min 0.2\n",
    "Error: cannot read file nokit.lib.\nworst slack max 15.2565\nworst slack min 0.1646\n",
    "Warning: There are 3 unconstrained endpoints.\nworst slack max 15.2565\nworst slack min 0.1646\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.slacks(text)


@pytest.mark.parametrize("text", ["", "cells\n", "cells many\n", "cells 158\ncells 160\n"])
def test_cell_count_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.cell_count(text)


# Final metrics and flow variables

def test_area_known_answer():
    assert flow.design_area(case("flow_metrics.json")) == pytest.approx(1645.33)


@pytest.mark.parametrize("text", [
    "",
    "{\"finish__design__instance__area__stdcell\": ",
    "{\"finish__design__instance__count__stdcell\": 225}",
    "{\"finish__design__instance__area__stdcell\": \"N/A\"}",
    "{\"finish__design__instance__area__stdcell\": 0}",
    "[1645.33]",
])
def test_area_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.design_area(text)


def test_libraries_known_answer():
    text = case("flow_libraries.log")
    assert [Path(path).name for path in flow.printed_variable(text, "SLOW_LIB_FILES")] == \
        ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [Path(path).name for path in flow.printed_variable(text, "FAST_LIB_FILES")] == \
        ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES:\n", "FAST_LIB_FILES: fast.lib\n"])
def test_libraries_missing_fails(text):
    with pytest.raises(FlowError):
        flow.printed_variable(text, "SLOW_LIB_FILES")
