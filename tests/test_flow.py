import json
import re
import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()


def paths_swapped(text, title):
    """The text with the two paths of one report_checks section in the other order."""
    bodies = flow.split_sections(text)
    body = bodies[title]
    first, second = re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE)[1:]
    return text.replace(body, second + first)


def corners_swapped(text):
    text = text.replace("Corner: slow", "Corner: @").replace("Corner: fast", "Corner: slow")
    return text.replace("Corner: @", "Corner: fast")


def flow_folder(tmp_path, finish=FINISH):
    reports = tmp_path / "reports" / "sky130hd" / "laitra_logic" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "laitra_logic" / "base"
    results = tmp_path / "results" / "sky130hd" / "laitra_logic" / "base"
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_netlist.v", results / "1_2_yosys.v")
    return tmp_path


# SLACK

def test_known_report_gives_setup_and_hold_apart():
    setup, hold = flow.worst_slacks(flow.split_sections(FINISH))
    assert setup == pytest.approx(0.37)
    assert hold == pytest.approx(0.12)


@pytest.mark.parametrize("title", ["report_checks -path_delay min", "report_checks -path_delay max"])
def test_worst_path_wins_in_either_order(title):
    swapped = paths_swapped(FINISH, title)
    assert swapped != FINISH
    assert flow.worst_slacks(flow.split_sections(swapped)) == pytest.approx((0.37, 0.12))


def test_worst_corner_wins_when_corners_trade_places():
    assert flow.worst_slacks(flow.split_sections(corners_swapped(FINISH))) == pytest.approx((0.37, 0.12))


def test_negative_slack_is_kept():
    text = FINISH.replace("0.12   slack (MET)", "-0.25   slack (VIOLATED)")
    assert flow.worst_slacks(flow.split_sections(text))[1] == pytest.approx(-0.25)


def test_path_at_an_unknown_corner_fails():
    with pytest.raises(FlowError, match="unknown corner tt"):
        flow.worst_slacks(flow.split_sections(FINISH.replace("Corner: fast", "Corner: tt", 1)))


@pytest.mark.parametrize("old, new", [
    ("0.12   slack (MET)", "slack (MET)"),
    ("0.12   slack (MET)", "-0.12   slack (MET)"),
    ("0.37   slack (MET)", "0.37   slack"),
    ("Corner: slow\n", ""),
    ("worst slack max 0.37", "worst slack max 0.57"),
    ("worst slack max 0.37", "worst slack max"),
])
def test_garbled_slack_fails(old, new):
    assert old in FINISH
    with pytest.raises(FlowError):
        flow.worst_slacks(flow.split_sections(FINISH.replace(old, new, 1)))


@pytest.mark.parametrize("title", ["report_checks -path_delay min", "report_checks -path_delay max",
                                   "report_worst_slack"])
def test_missing_section_fails(title):
    text = FINISH.replace(f"finish {title}\n", "finish something else\n")
    with pytest.raises(FlowError, match="no section"):
        flow.worst_slacks(flow.split_sections(text))


def test_section_without_paths_fails():
    bodies = flow.split_sections(FINISH)
    bodies["report_checks -path_delay min"] = "No paths found.\n"
    with pytest.raises(FlowError, match="no path"):
        flow.worst_slacks(bodies)


def test_text_without_sections_fails():
    with pytest.raises(FlowError, match="no sections"):
        flow.split_sections("worst slack max 0.37\n")


# POWER

def test_known_power_per_corner():
    assert flow.corner_power_mw(flow.split_sections(FINISH)) == pytest.approx({"slow": 1.81, "fast": 2.63})


def test_power_follows_its_corner_in_either_order():
    assert flow.corner_power_mw(flow.split_sections(corners_swapped(FINISH))) == pytest.approx(
        {"slow": 2.63, "fast": 1.81})


@pytest.mark.parametrize("old, new", [
    ("Corner: fast\nGroup", "Group"),
    ("Total                    1.79e-03", "Total"),
    ("Corner: fast\nGroup", "Corner: slow\nGroup"),
])
def test_garbled_power_fails(old, new):
    assert old in FINISH
    with pytest.raises(FlowError):
        flow.corner_power_mw(flow.split_sections(FINISH.replace(old, new, 1)))


# ROUTING

def test_route_violations_add_markers_and_antenna_nets(tmp_path):
    assert flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.json") == 4


def test_clean_route_reads_zero(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics.update({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})
    (tmp_path / "route.json").write_text(json.dumps(metrics))
    assert flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.json") == 0


@pytest.mark.parametrize("edit", [
    {"detailedroute__route__drc_errors": 2},
    {"detailedroute__antenna__violating__nets": -1},
    {"detailedroute__antenna__violating__nets": "0"},
    {"detailedroute__route__drc_errors": None},
])
def test_route_metrics_that_disagree_or_are_garbled_fail(tmp_path, edit):
    metrics = json.loads((CASES / "flow_route.json").read_text()) | edit
    (tmp_path / "route.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "flow_route_drc.rpt", tmp_path / "route.json")


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 3", "[3, 1]"])
def test_unreadable_route_metrics_fail(tmp_path, text):
    (tmp_path / "route.json").write_text(text)
    with pytest.raises(FlowError, match="routing metrics"):
        flow.route_violations(CASES / "flow_route_drc.rpt", tmp_path / "route.json")


def test_missing_route_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="no routing DRC report"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route.json")
    with pytest.raises(FlowError, match="no routing metrics"):
        flow.route_violations(CASES / "flow_route_drc.rpt", tmp_path / "5_2_route.json")


# NETLIST

def test_delay_cells_are_not_latches():
    assert flow.latch_cells(CASES / "flow_netlist.v") == []


def test_latch_is_found(tmp_path):
    text = (CASES / "flow_netlist.v").read_text().replace("dlygate4sd3_1", "dlxtp_1")
    (tmp_path / "netlist.v").write_text(text)
    assert flow.latch_cells(tmp_path / "netlist.v") == ["sky130_fd_sc_hd__dlxtp_1"]


# WHOLE RUN

@pytest.mark.parametrize("finish", [FINISH, corners_swapped(FINISH)], ids=["as_run", "corners_swapped"])
def test_figures_of_a_finished_flow(tmp_path, finish):
    figures = flow.read_figures(flow_folder(tmp_path, finish))
    assert figures == pytest.approx({"route_violations": 4, "setup_slack_ns": 0.37, "hold_slack_ns": 0.12,
                                     "logic_power_mw": 2.63})


def test_missing_final_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "reports" / "sky130hd" / "laitra_logic" / "base" / "6_finish.rpt").unlink()
    with pytest.raises(FlowError, match="no final report"):
        flow.read_figures(folder)


def test_truncated_final_report_fails(tmp_path):
    folder = flow_folder(tmp_path, FINISH[:FINISH.index("finish report_checks -path_delay max")])
    with pytest.raises(FlowError):
        flow.read_figures(folder)


def test_failed_flow_step_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "flow_fail"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    printed = capsys.readouterr()
    assert "make exit 2" in printed.err
    assert "GPL-0302" in printed.err
    assert printed.out == ""


def test_flow_environment_drops_the_outer_make_flags():
    outer = {"MAKEFLAGS": "-j2 --jobserver-auth=3,4", "MFLAGS": "-j2", "MAKELEVEL": "1", "MAKEOVERRIDES": "",
             "PATH": "/usr/bin", "TMPDIR": "/a/very/long/path"}
    environment = flow.flow_environment(outer)
    assert not set(flow.MAKE_VARIABLES) & set(environment)
    assert environment["PATH"] == "/usr/bin"
    assert environment["TMPDIR"] == "/tmp"
    assert environment["NUM_CORES"] == str(flow.CORES)
    assert outer["MAKEFLAGS"] == "-j2 --jobserver-auth=3,4"
