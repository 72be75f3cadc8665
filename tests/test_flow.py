# Tests of the flow bench's report reading

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FINAL = (CASES / "flow_finish.rpt").read_text()
VIOLATED = (CASES / "flow_finish_violated.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
ROUTE_VIOLATIONS = (CASES / "flow_route_violations.log").read_text()


def swap_paths(report_text, title):
    """The report with the two paths of one section in the opposite order."""
    head, rest = report_text.split(title, 1)
    body, tail = rest.split("\n=====", 1)
    first = body.index("Startpoint:")
    second = body.index("Startpoint:", first + 1)
    swapped = body[:first] + body[second:].rstrip("\n") + "\n\n\n" + body[first:second]
    return head + title + swapped + "\n=====" + tail


# Slack
def test_setup_and_hold_are_read_from_their_own_sections():
    assert run.worst_slack(FINAL, "max") == pytest.approx(8.86)
    assert run.worst_slack(FINAL, "min") == pytest.approx(0.16)


def test_a_violated_slack_keeps_its_sign():
    assert run.worst_slack(VIOLATED, "min") == pytest.approx(-0.12)
    assert run.worst_slack(VIOLATED, "max") == pytest.approx(2.50)


@pytest.mark.parametrize("delay, worst, other", [("max", 8.86, 23.35), ("min", 0.16, 0.63)])
def test_the_worst_path_is_picked_in_either_order(delay, worst, other):
    title = f"finish report_checks -path_delay {delay}\n"
    swapped = swap_paths(FINAL, title)
    assert swapped != FINAL
    for text in (FINAL, swapped):
        lines = run.section(text, title.strip())
        assert sum(f"{other:.2f}   slack (MET)" in line for line in lines) == 1
        assert run.worst_slack(text, delay) == pytest.approx(worst)


def test_a_missing_section_fails():
    clipped = FINAL.split("finish report_checks -path_delay max\n")[0]
    assert run.worst_slack(clipped, "min") == pytest.approx(0.16)
    with pytest.raises(run.FlowReportError, match="no section"):
        run.worst_slack(clipped, "max")


def test_a_garbled_slack_line_fails():
    garbled = FINAL.replace("0.16   slack (MET)", "0.1x6   slack (MET)")
    with pytest.raises(run.FlowReportError, match="unreadable slack line"):
        run.worst_slack(garbled, "min")
    assert run.worst_slack(garbled, "max") == pytest.approx(8.86)


def test_a_section_with_no_paths_fails():
    title = "finish report_checks -path_delay max\n"
    head, rest = FINAL.split(title, 1)
    tail = rest.split("\n=====", 1)[1]
    empty = head + title + "-" * 74 + "\nNo paths found.\n\n=====" + tail
    assert run.worst_slack(empty, "min") == pytest.approx(0.16)
    with pytest.raises(run.FlowReportError, match="gives no slack"):
        run.worst_slack(empty, "max")


# Violations
def test_a_clean_route_counts_its_last_iteration():
    assert run.route_violations(ROUTE) == {"route DRC": 0, "antenna": 0, "unrouted": 0}


def test_each_kind_of_violation_is_counted():
    assert run.route_violations(ROUTE_VIOLATIONS) == {"route DRC": 3, "antenna": 1, "unrouted": 2}


@pytest.mark.parametrize("line", ["[INFO DRT-0198] Complete detail routing.",
                                  "[INFO DRT-0199]   Number of violations",
                                  "[INFO ANT-0002] Found",
                                  "dac10 post-route check:"])
def test_a_route_log_without_a_count_fails(line):
    clipped = "\n".join(text for text in ROUTE.splitlines() if not text.startswith(line))
    assert clipped != ROUTE
    with pytest.raises(run.FlowReportError):
        run.route_violations(clipped)


# Whole bench
def lay_out(folder, final=None, route=None):
    """A work folder holding the given final report and route log."""
    work = run.Work(folder)
    for source, target in ((final, work.final_report), (route, work.route_log)):
        if source is not None:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
    return folder


def test_the_bench_prints_three_figures(capsys, tmp_path):
    folder = lay_out(tmp_path, CASES / "flow_finish.rpt", CASES / "flow_route_violations.log")
    assert run.main(["report", "--work", str(folder)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["setup_slack_ns = 8.860", "hold_slack_ns = 0.160", "violations = 6"]


def test_the_work_folder_comes_from_the_environment(capsys, tmp_path, monkeypatch):
    folder = lay_out(tmp_path, CASES / "flow_finish_violated.rpt", CASES / "flow_route.log")
    monkeypatch.setenv("DAC10_FLOW_WORK", str(folder))
    assert run.main(["report"]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["setup_slack_ns = 2.500", "hold_slack_ns = -0.120", "violations = 0"]


@pytest.mark.parametrize("missing", ["final", "route"])
def test_a_missing_report_prints_no_figure(capsys, tmp_path, missing):
    if missing == "final":
        folder = lay_out(tmp_path, route=CASES / "flow_route.log")
    else:
        folder = lay_out(tmp_path, final=CASES / "flow_finish.rpt")
    assert run.main(["report", "--work", str(folder)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "missing" in captured.err


def test_a_garbled_report_prints_no_figure(capsys, tmp_path):
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text(FINAL.replace("slack (MET)", "slack (?)"))
    folder = lay_out(tmp_path / "work", garbled, CASES / "flow_route.log")
    assert run.main(["report", "--work", str(folder)]) == 1
    assert " = " not in capsys.readouterr().out


def test_the_flow_cannot_run_without_its_home(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run.main(["run", "--work", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
