import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

from figures import FlowReportError, corner_slacks, route_violations  # noqa: E402

CORNERS = ["slow", "fast"]
SECTIONS = [("slow", "setup"), ("slow", "hold"), ("fast", "setup"), ("fast", "hold")]
SLACK_LINE = re.compile(r"^(\s*)(-?\d+\.\d+)(\s+slack \()(MET|VIOLATED)(\))$", re.M)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run(tmp_path, route_log=None, drc_report=None, slack_report=None):
    texts = {
        "route.log": case("route_clean.log") if route_log is None else route_log,
        "drc.rpt": case("route_clean_drc.rpt") if drc_report is None else drc_report,
        "slack.rpt": case("corner_slack.rpt") if slack_report is None else slack_report,
    }
    for name, text in texts.items():
        if text is not False:
            (tmp_path / name).write_text(text)
    result = subprocess.run(
        [sys.executable, SCRIPT, "--route-log", str(tmp_path / "route.log"),
         "--drc-report", str(tmp_path / "drc.rpt"), "--slack-report", str(tmp_path / "slack.rpt")],
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def sections_of(text):
    parts = re.split(r"^(corner \S+ \S+)\n", text, flags=re.M)
    return parts[0], [(parts[i], parts[i + 1]) for i in range(1, len(parts), 2)]


def with_slacks(text, values):
    # give every path of a section the slacks listed for it, in report order
    head, sections = sections_of(text)
    out = [head]
    for title, body in sections:
        corner, check = title.split()[1:]
        slacks = iter(values[corner, check])

        def replace(match):
            value = next(slacks)
            state = "VIOLATED" if value < 0 else "MET"
            return f"{match.group(1)}{value:.4f}{match.group(3)}{state}{match.group(5)}"

        out.append(title + "\n" + SLACK_LINE.sub(replace, body))
    return "".join(out)


def test_known_figures(tmp_path):
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": 4.8239,
        "hold_slack_slow_ns": 2.655,
        "setup_slack_fast_ns": 9.4616,
        "hold_slack_fast_ns": 0.377,
        "worst_slack_ns": 0.377,
    }


def test_last_iteration_counts():
    # the stopped run counts 8 and then 7, and its report lists the 7
    assert route_violations(case("route_stopped.log"), case("route_stopped_drc.rpt")) == 7


def test_violations_reach_the_figure(tmp_path):
    code, figures, _ = run(tmp_path, route_log=case("route_stopped.log"),
                           drc_report=case("route_stopped_drc.rpt"))
    assert code == 0
    assert figures["route_violations"] == 7


@pytest.mark.parametrize("worst", SECTIONS)
@pytest.mark.parametrize("value", [0.125, -0.25])
def test_worst_section_picked(tmp_path, worst, value):
    values = {}
    for number, section in enumerate(SECTIONS):
        values[section] = [value if section == worst else 3.0 + number] * 2
    code, figures, _ = run(tmp_path, slack_report=with_slacks(case("corner_slack.rpt"), values))
    assert code == 0
    assert figures["worst_slack_ns"] == value
    corner, check = worst
    assert figures[f"{check}_slack_{corner}_ns"] == value


@pytest.mark.parametrize("order", [(0.5, 7.0), (7.0, 0.5)])
def test_worst_path_group_picked(order):
    values = {section: [5.0, 6.0] for section in SECTIONS}
    values["slow", "setup"] = list(order)
    slacks = corner_slacks(with_slacks(case("corner_slack.rpt"), values), CORNERS)
    assert slacks["slow", "setup"] == 0.5
    assert slacks["fast", "setup"] == 5.0


def test_unequal_corners_in_both_orders():
    for slow, fast in [(1.5, 0.75), (0.75, 1.5)]:
        values = {section: [9.0, 9.0] for section in SECTIONS}
        values["slow", "hold"] = [slow]
        values["fast", "hold"] = [fast]
        slacks = corner_slacks(with_slacks(case("corner_slack.rpt"), values), CORNERS)
        assert slacks["slow", "hold"] == slow
        assert slacks["fast", "hold"] == fast
        assert min(slacks.values()) == 0.75


@pytest.mark.parametrize("missing", ["route.log", "drc.rpt", "slack.rpt"])
def test_missing_report_fails(tmp_path, missing):
    texts = {"route.log": None, "drc.rpt": None, "slack.rpt": None}
    texts[missing] = False
    code, figures, message = run(tmp_path, texts["route.log"], texts["drc.rpt"], texts["slack.rpt"])
    assert code != 0
    assert figures == {}
    assert "cannot read" in message


ROUTE_FAULTS = {
    "no count": lambda log, drc: ("[INFO DRT-0198] Complete detail routing.\n", drc),
    "not finished": lambda log, drc: (log.replace("[INFO DRT-0198] Complete detail routing.\n", ""), drc),
    "count garbled": lambda log, drc: (log.replace("violations = 0.", "violations = none."), drc),
    "report disagrees": lambda log, drc: (log, case("route_stopped_drc.rpt")),
    "report garbled": lambda log, drc: (log, "violation list truncated\n"),
    "log cut short": lambda log, drc: (log[:log.index("[INFO DRT-0195] Start 1st")], drc),
}


@pytest.mark.parametrize("fault", ROUTE_FAULTS)
def test_broken_route_report_fails(fault):
    log, drc = ROUTE_FAULTS[fault](case("route_clean.log"), case("route_clean_drc.rpt"))
    with pytest.raises(FlowReportError):
        route_violations(log, drc)


def test_stopped_count_against_clean_report_fails():
    with pytest.raises(FlowReportError):
        route_violations(case("route_stopped.log"), case("route_clean_drc.rpt"))


SLACK_FAULTS = {
    "empty": lambda text: "",
    "section missing": lambda text: text[:text.index("corner fast hold")],
    "section twice": lambda text: text + text[text.index("corner fast hold"):],
    "no paths": lambda text: "corner slow setup\nNo paths found.\n\n" + text[text.index("corner slow hold"):],
    "slack garbled": lambda text: text.replace("0.3770   slack (MET)", "0.37?0   slack (MET)"),
    "sign and state disagree": lambda text: text.replace("0.3770   slack (MET)", "-0.3770   slack (MET)"),
    "corner swapped": lambda text: text.replace("Corner: fast", "Corner: slow", 1),
    "check swapped": lambda text: text.replace("Path Type: min", "Path Type: max", 1),
    "unknown corner": lambda text: text.replace("corner fast hold", "corner typical hold"),
    "text ahead": lambda text: "Warning: report cut\n" + text,
}


@pytest.mark.parametrize("fault", SLACK_FAULTS)
def test_broken_slack_report_fails(tmp_path, fault):
    code, figures, message = run(tmp_path, slack_report=SLACK_FAULTS[fault](case("corner_slack.rpt")))
    assert code != 0
    assert figures == {}
    assert message.startswith("flow figures:")
