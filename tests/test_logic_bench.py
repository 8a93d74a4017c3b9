import json

import pytest

from benches import logic
from benches.logic import BenchError

import search_rule  # noqa: E402  (tests/logic, put on the path by benches.logic)


def check(name, passed, detail="found 1, wanted 1"):
    return {"name": name, "passed": passed, "detail": detail}


def write_case(folder, name, checks, figures=None, finished=True):
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"case": name, "finished": finished, "checks": checks, "figures": figures or {}}))
    return path


# CASE FILES

def test_read_case_counts_failed_checks(tmp_path):
    path = write_case(tmp_path, "tie", [check("a", True), check("b", False), check("c", False), check("d", True)],
                      {"relock_cycles": 87})
    result = logic.read_case(path, "tie")
    assert result["failed"] == 2
    assert len(result["checks"]) == 4
    assert result["figures"] == {"relock_cycles": 87}
    assert result["finished"]


def test_read_case_keeps_a_timed_out_case(tmp_path):
    path = write_case(tmp_path, "slow", [check("search", True), check("finished", False, "not within 2500")],
                      finished=False)
    result = logic.read_case(path, "slow")
    assert (result["failed"], result["finished"]) == (1, False)


def test_read_case_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no results file"):
        logic.read_case(tmp_path / "reset.json", "reset")


@pytest.mark.parametrize("text", ["", "{\"case\": \"reset\", \"checks\": [", "[1, 2]", "null"])
def test_read_case_refuses_garbled_text(tmp_path, text):
    path = tmp_path / "reset.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        logic.read_case(path, "reset")


@pytest.mark.parametrize("edit", [
    {"case": "other"},
    {"checks": []},
    {"checks": [{"name": "a", "passed": 1, "detail": ""}]},
    {"checks": [{"name": "", "passed": True, "detail": ""}]},
    {"checks": [{"name": "a", "passed": True}]},
    {"figures": {"unknown_bits": "0"}},
    {"figures": {"unknown_bits": True}},
    {"finished": "yes"},
    {"finished": False},
])
def test_read_case_refuses_a_damaged_record(tmp_path, edit):
    data = {"case": "reset", "finished": True, "checks": [check("a", True)], "figures": {"unknown_bits": 0}}
    path = tmp_path / "reset.json"
    path.write_text(json.dumps(data | edit))
    with pytest.raises(BenchError):
        logic.read_case(path, "reset")


# SUMMARY

def parsed(failed, passed=1, figures=None):
    checks = [check(f"p{index}", True) for index in range(passed)] + [check(f"f{index}", False) for index in range(failed)]
    return {"checks": checks, "failed": failed, "finished": True, "figures": figures or {}}


def test_summary_known_answer():
    results = {"reset": parsed(2, figures={"unknown_bits": 3}), "cold_lock_edge": parsed(0),
               "ref_stop_lock_100ns": parsed(5)}
    assert logic.summarise(results) == {"failures": 7, "reset_unknowns": 3, "case_reset": 2,
                                        "case_cold_lock_edge": 0, "case_ref_stop_lock_100ns": 5}


def test_summary_lines_are_name_equals_number(capsys):
    results = {"reset": parsed(0, figures={"unknown_bits": 0}), "tie": parsed(1)}
    for name, value in logic.summarise(results).items():
        print(f"{name} = {value}")
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["failures = 1", "reset_unknowns = 0", "case_reset = 0", "case_tie = 1"]


@pytest.mark.parametrize("figures", [[], [{"unknown_bits": 0}, {"unknown_bits": 1}]])
def test_summary_needs_exactly_one_reset_figure(figures):
    results = {f"case{index}": parsed(0, figures=item) for index, item in enumerate(figures)}
    results["other"] = parsed(0)
    with pytest.raises(BenchError, match="unknown_bits"):
        logic.summarise(results)


def test_summary_refuses_a_name_that_is_no_identifier():
    with pytest.raises(BenchError, match="identifier"):
        logic.summarise({"reset": parsed(0, figures={"unknown_bits": 0}), "stop 1us": parsed(0)})


def test_every_case_name_prints_as_an_identifier():
    assert all(f"case_{case.name}".isidentifier() for case in logic.CASES)
    assert len({case.name for case in logic.CASES}) == len(logic.CASES)


# SIMULATOR RESULTS

SUITE = """<testsuites><testsuite name="all" tests="2">
<testcase name="reset" classname="logic_cases"/>
<testcase name="tie" classname="logic_cases"><failure message="ValueError: plant"/></testcase>
</testsuite></testsuites>"""


def test_suite_results_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(SUITE)
    assert logic.suite_results(path, ["reset", "tie"]) == {"reset": "passed", "tie": "ValueError: plant"}


def test_suite_results_refuse_a_case_that_never_ran(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(SUITE)
    with pytest.raises(BenchError, match="never ran: en_drop"):
        logic.suite_results(path, ["reset", "tie", "en_drop"])


def test_suite_results_refuse_missing_or_garbled_xml(tmp_path):
    with pytest.raises(BenchError, match="stopped early"):
        logic.suite_results(tmp_path / "results.xml", ["reset"])
    path = tmp_path / "results.xml"
    path.write_text(SUITE[:80])
    with pytest.raises(BenchError, match="unreadable"):
        logic.suite_results(path, ["reset"])


def test_report_lists_failed_checks_and_problems():
    text = logic.report_text({"reset": parsed(1, figures={"unknown_bits": 0})}, ["case tie raised: boom"], "1 s")
    assert "reset: f0: found 1, wanted 1" in text
    assert "case tie raised: boom" in text
    assert "(no result)" in text


# SEARCH RULE OF THE CASES

def windows(*pairs):
    return [{"band": band, "count": count, "void": 0} for band, count in pairs]


def test_rule_ends_on_the_nearer_of_c_and_c_plus_one():
    trials, code, cal_fail = search_rule.replay(windows((16, 254), (8, 268), (12, 261), (14, 258), (15, 256)))
    assert trials == [16, 8, 12, 14, 15]
    assert (code, cal_fail) == (15, False)


@pytest.mark.parametrize("count_c, count_next, code", [(257, 255, 10), (257, 254, 9), (258, 255, 10)])
def test_rule_takes_c_plus_one_on_a_tie_only(count_c, count_next, code):
    _, found, _ = search_rule.replay(windows((16, 230), (8, 270), (12, 248), (10, count_next), (9, count_c)))
    assert found == code


def test_rule_counts_code_0_in_a_sixth_window():
    base = [(16, 200), (8, 220), (4, 240), (2, 245), (1, 250)]
    assert search_rule.replay(windows(*base))[1:] == (None, None)
    assert search_rule.replay(windows(*base, (0, 255)))[1:] == (0, False)
    assert search_rule.replay(windows(*base, (0, 254)))[1:] == (0, True)
    assert search_rule.replay(windows(*base, (0, 258)))[1:] == (0, False)
    assert search_rule.replay(windows(*base[:-1], (1, 255), (0, 258)))[1:] == (1, False)


@pytest.mark.parametrize("count, cal_fail", [(257, False), (258, True)])
def test_rule_fails_code_31_only_above_257(count, cal_fail):
    trials, code, found = search_rule.replay(windows((16, 280), (24, 270), (28, 265), (30, 260), (31, count)))
    assert trials == [16, 24, 28, 30, 31]
    assert (code, found) == (31, cal_fail)


def test_rule_restarts_after_a_void_window():
    found = windows((16, 254), (8, 268)) + [{"band": 12, "count": 130, "void": 1}]
    found += windows((16, 254), (8, 268), (12, 261), (14, 258), (15, 256))
    trials, code, _ = search_rule.replay(found)
    assert trials == [16, 8, 12, 16, 8, 12, 14, 15]
    assert code == 15


# PARAMETER SETS

def test_every_parameter_set_loads():
    import harness

    sets = json.loads((harness.CASES_DIR / "logic_sets.json").read_text())
    loaded = {name: harness.load_set(name) for name in sets}
    assert loaded["track"].track.shift(63, 27.0) == pytest.approx(2e6)
    assert loaded["track"].window_v == (0.6, 1.2) and loaded["track"].oscillator.drift_ppm_c == 0.0
    assert loaded["ramp"].oscillator.drift_ppm_c == -180.0 and loaded["ramp"].track.shift(0, -40.0) == pytest.approx(128e6)
    assert loaded["ramp_untracked"].track is None and loaded["ramp_untracked"].window_v == (0.6, 1.2)
    assert loaded["plan"].track is None and loaded["plan"].window_v is None


def test_parameter_set_with_a_missing_base_fails(tmp_path, monkeypatch):
    import harness

    (tmp_path / "logic_sets.json").write_text(json.dumps({"broken": {"base": ["plan.json", "none.json"]}}))
    (tmp_path / "plan.json").write_text((harness.CASES_DIR / "plan.json").read_text())
    monkeypatch.setattr(harness, "CASES_DIR", tmp_path)
    with pytest.raises(FileNotFoundError):
        harness.load_set("broken")
