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


def toggle_rates(vcd_text, scope):
    """Transitions per ns and duty of every bit of the variables declared in one VCD scope.

    The scope is the dotted path of module instances (for example "xo_divider_tb.divider"). Each
    bit is counted from the dump's first time stamp to its last, and its first value starts no
    transition, as OpenSTA's read_vcd counts them. Returns the window in ns and a dictionary from
    name, or name[bit] for a vector, to (density, duty).
    """
    path, variables, timescale = [], {}, None
    words = iter(vcd_text.split())
    for word in words:
        if word == "$timescale":
            parts = []
            for part in words:
                if part == "$end":
                    break
                parts.append(part)
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(parts))
            if not match:
                raise FlowReportError(f"VCD time scale {' '.join(parts)} can't be read")
            timescale = int(match[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match[2]]
        elif word == "$scope":
            next(words)
            path.append(next(words))
        elif word == "$upscope":
            path.pop()
        elif word == "$var":
            kind, width, code, name = next(words), int(next(words)), next(words), next(words)
            rest = next(words)
            if rest != "$end":
                next(words)
            if ".".join(path) == scope and kind in ("wire", "reg"):
                names = [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]
                variables.setdefault(code, []).append(names)
        elif word == "$enddefinitions":
            next(words)
            break
    if timescale is None:
        raise FlowReportError("the VCD gives no time scale")
    if not variables:
        raise FlowReportError(f"the VCD declares no variable in scope {scope}")

    # Value changes, bit by bit
    state = {}
    time = start = None
    for word in words:
        if word == "$comment":
            for part in words:
                if part == "$end":
                    break
            continue
        if word.startswith("#"):
            time = int(word[1:])
            start = time if start is None else start
            continue
        if word.startswith("$"):
            continue
        if word[0] in "bB":
            value, code = word[1:].lower(), next(words)
        elif word[0] in "01xzXZ":
            value, code = word[0].lower(), word[1:]
        else:
            raise FlowReportError(f"VCD value change {word} can't be read")
        if code not in variables or time is None:
            continue
        for names in variables[code]:
            padding = value[0] if value[0] in "xz" else "0"
            bits = value.rjust(len(names), padding)[-len(names):]
            for name, bit in zip(names, bits):
                previous = state.get(name)
                if previous is None:
                    state[name] = [bit, time, 0, 0.0]
                    continue
                last, since, high, transitions = previous
                if last == "1":
                    high += time - since
                if bit != last:
                    transitions += 0.5 if "x" in (bit, last) or "z" in (bit, last) else 1.0
                state[name] = [bit, time, high, transitions]
    if start is None or time == start:
        raise FlowReportError("the VCD spans no time")

    window = (time - start) * timescale
    rates = {}
    for name, (last, since, high, transitions) in state.items():
        if last == "1":
            high += time - since
        rates[name] = (transitions / window, high * timescale / window)
    return window, rates


def instance_power(text):
    """Number of instances and their summed power in W from report_power -instances.

    The report begins with the line "instances N" that the flow writes, and each row gives the
    internal, switching, leakage and total power of one instance, then its name.
    """
    header = re.search(r"^instances (\d+)$", text, re.MULTILINE)
    if not header:
        raise FlowReportError("the power report gives no count of instances")
    rows = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    totals = []
    for row in rows:
        try:
            values = [float(value) for value in row[:4]]
        except ValueError:
            continue
        if any(value < 0 for value in values):
            raise FlowReportError(f"negative power for {row[4]}")
        totals.append(values[3])
    if len(totals) != int(header[1]):
        raise FlowReportError(f"the power report lists {len(totals)} instances of {header[1]}")
    return len(totals), sum(totals)
