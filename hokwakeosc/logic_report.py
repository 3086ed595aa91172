"""Figures of the wake-up logic from its Icarus log and from the reports of the stock OpenROAD flow."""

import json
import re


class ReportError(ValueError):
    """A log or report that lacks a figure, or holds one that cannot be read."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what} is not a number: {text!r}")
    return float(text)


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what} is not a count: {text!r}")
    return int(text)


def _single(lines, pattern, what):
    found = [match for match in map(re.compile(pattern).fullmatch, lines) if match]
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines with {what}, one expected")
    return found[0]


def bench_figures(text):
    """failures, unknown and checks from the testbench's closing lines."""
    lines = [line.strip() for line in text.splitlines()]
    figures = {}
    for name in ("failures", "unknown"):
        match = _single(lines, rf"{name}\s*=\s*(.*)", f"'{name} ='")
        figures[name] = _count(match[1], name)
    match = _single(lines, r"(\S+) passed, (\S+) failed", "the passed and failed counts")
    passed, failed = _count(match[1], "passed"), _count(match[2], "failed")
    if failed != figures["failures"]:
        raise ReportError(f"{failed} failed against {figures['failures']} failures")
    figures["checks"] = passed + failed
    return figures


def corner_slack(text):
    """{corner: {"max": slack, "min": slack}}, the worst path group of each report_checks -format slack_only."""
    slack = {}
    corner = side = None
    state = "header"
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        heading = re.fullmatch(r"corner (\S+) (max|min)", line)
        if heading:
            if state == "table":
                raise ReportError(f"line {number}: corner {corner} {side} has no path group")
            corner, side = heading[1], heading[2]
            if side in slack.get(corner, {}):
                raise ReportError(f"line {number}: corner {corner} {side} given twice")
            slack.setdefault(corner, {})[side] = None
            state = "columns"
        elif not line:
            if state == "table":
                raise ReportError(f"line {number}: corner {corner} {side} has no path group")
            if state == "rows":
                state = "header"
        elif state == "columns" and re.fullmatch(r"Group\s+Slack", line):
            state = "rule"
        elif state == "rule" and re.fullmatch(r"-+", line):
            state = "table"
        elif state in ("table", "rows"):
            row = re.fullmatch(r"(\S.*?)\s+(\S+)", line)
            if not row:
                raise ReportError(f"line {number}: unreadable row {line!r}")
            value = _number(row[2], f"line {number}, slack of {row[1]}")
            worst = slack[corner][side]
            slack[corner][side] = value if worst is None else min(worst, value)
            state = "rows"
        else:
            raise ReportError(f"line {number}: unexpected {line!r}")
    if state in ("columns", "rule", "table"):
        raise ReportError(f"corner {corner} {side} ends before its path groups")
    for corner, sides in slack.items():
        for side in ("max", "min"):
            if sides.get(side) is None:
                raise ReportError(f"corner {corner} has no {side} slack")
    return slack


def worst_slack(slack, corners):
    """Worst setup and hold slack over the named corners, each of which must be in the report."""
    missing = [corner for corner in corners if corner not in slack]
    if missing or not corners:
        raise ReportError(f"no slack for corners {missing or corners}")
    setup = min(slack[corner]["max"] for corner in corners)
    hold = min(slack[corner]["min"] for corner in corners)
    return setup, hold


def finish_setup(text):
    """The worst setup slack that the flow's own final report states."""
    lines = [line.strip() for line in text.splitlines()]
    match = _single(lines, r"worst slack max\s+(.*)", "'worst slack max'")
    return _number(match[1], "worst slack max")


def route_violations(log, drc_report):
    """Violations left after detailed route, from the router's log and its DRC report, which must agree."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    final = _count(counts[-1], "violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != final:
        raise ReportError(f"the log ends with {final} violations and the DRC report lists {listed}")
    return final


def _derate_line(line):
    words = line.split()
    side = None
    types = []
    value = None
    for word in words[1:]:
        if word in ("-early", "-late"):
            side = word[1:]
        elif word in ("-cell_delay", "-net_delay"):
            types.append(word[1:].split("_")[0])
        elif value is None and re.fullmatch(NUMBER, word):
            value = float(word)
        else:
            raise ReportError(f"unexpected {word!r} in {line!r}")
    if side is None or value is None:
        raise ReportError(f"unreadable derate {line!r}")
    for kind in types or ["cell", "net"]:
        yield (side, kind), value


def derates(sdc):
    """{(early or late, cell or net): factor} from a written SDC."""
    found = {}
    for line in sdc.splitlines():
        if line.strip().startswith("set_timing_derate"):
            found.update(_derate_line(line.strip()))
    missing = [key for key in (("early", "cell"), ("early", "net"), ("late", "cell"), ("late", "net"))
               if key not in found]
    if missing:
        raise ReportError(f"no derate for {missing}")
    return found


def clock(sdc, name):
    """(period, the whole create_clock line) of the named clock in a written SDC."""
    lines = [line.strip() for line in sdc.splitlines()]
    match = _single(lines, rf"create_clock -name {re.escape(name)} -period (\S+)( .*)?",
                    f"create_clock for {name}")
    return _number(match[1], f"period of {name}"), match[0]


def design_size(metrics_text):
    """Standard cells and die area in um2 from the flow's final metrics."""
    try:
        metrics = json.loads(metrics_text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__die__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final metrics unreadable: {error}") from None
    if not isinstance(cells, int) or isinstance(area, bool) or not isinstance(area, (int, float)):
        raise ReportError("final metrics hold no cell count or die area")
    return cells, float(area)
