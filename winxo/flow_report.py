"""Figures of the routed search logic from OpenROAD's reports"""

import json
import re

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")


class FlowReportError(ValueError):
    """A flow report that is missing or can't be read."""


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error}") from error


def corner_slacks(text, corners=CORNERS):
    """Worst slack of each corner and path delay from the corner slack report.

    The report holds, for each corner and delay, a header line written by the flow's final step
    and the slack_only table of report_checks under it, one row per path group.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        header = re.fullmatch(r"corner (\S+) path_delay (max|min)", line.strip())
        if header:
            current = (header[1], header[2])
            if current in sections:
                raise FlowReportError(f"corner {current[0]} {current[1]} is reported twice")
            sections[current] = []
            continue
        words = line.split()
        if current is None or not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(words) != 2:
            raise FlowReportError(f"unexpected line under corner {current[0]} {current[1]}: {line.strip()}")
        try:
            sections[current].append(float(words[1]))
        except ValueError as error:
            raise FlowReportError(f"slack not a number under corner {current[0]} {current[1]}: {line.strip()}") from error

    slacks = {}
    for corner in corners:
        for delay in DELAYS:
            values = sections.get((corner, delay))
            if not values:
                raise FlowReportError(f"no {delay} slack reported at corner {corner}")
            slacks[corner, delay] = min(values)
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    setup = min(value for (corner, delay), value in slacks.items() if delay == "max")
    hold = min(value for (corner, delay), value in slacks.items() if delay == "min")
    return setup, hold


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowReportError("the detailed router's log gives no count of violations")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and listed == 0:
        raise FlowReportError("the detailed router's DRC report lists nothing that can be read")
    if listed != violations:
        raise FlowReportError(f"the detailed router counts {violations} violations and lists {listed}")
    return violations


def design_size(metrics_text):
    """Standard cells and their area in um2 from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
        return int(metrics["finish__design__instance__count__stdcell"]), float(
            metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowReportError(f"final metrics without cell count or area: {error}") from error
