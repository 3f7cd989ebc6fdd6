"""Datasheet from a sign-off run"""

import csv
from collections import namedtuple
import datetime
import json
import math
import os
import re
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import crystal, measure
from . import datasheet_plots as plots

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "winxo.toml"
RTL = ROOT / "rtl" / "xo_search.sv"
TOP = ROOT / "spice" / "winxo.spice"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_CELLS = ["gm_lpm", "bias_dac", "peak_det", "strongarm_latch"]

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = {"layout": "extracted", "schematic": "schematic", "model": "model"}
LOGS = ("command.log", "run.log", "post.log")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STEP = re.compile(r"^\s*step code\s+(\d+):\s*XI\s+([-+0-9.eE]+)\s*mV,\s*DET\s+([01])\s*$")
LARGE_SIGNAL = re.compile(r"^rn_large_(\d+)mv_ohm$")
SMALL_SIGNAL = re.compile(r"^rn_code_(\d+)_ohm$")
MODEL_SMALL_SIGNAL = re.compile(r"^model_rn_code_(\d+)_ohm$")

# Rn of gm_lpm at tt and code 15 on the schematic, from make rn MODE=lpm CODE=15 CORNER=tt with and
# without TEMP=70; no sign-off corner runs tt hot, so the figure is carried here
WARM_RN = {"code": 15, "cold_temp": 27, "hot_temp": 70, "cold_ohm": 310.38, "hot_ohm": 190.70}

# Tables as data: each column is a header, the bench's figure and its digits (None for a code or count)
SEARCH_COLUMNS = [
    ("c200", "c200", None), ("Searched code", "searched_code", None), ("Rn at the searched code (ohm)", "rn_lpm_ohm", 1),
    ("Trip (mV of XI)", "trip_xi_mv", 1), ("Start level (uV)", "start_level_uv", 2), ("Rb (ohm)", "rb_ohm", 1),
    ("Window low (ohm)", "window_low_ohm", 1), ("Window high (ohm)", "window_high_ohm", 1), ("XI at HOLD (mV)", "hold_xi_mv", 2)]
SEARCH_MODEL_COLUMNS = [("Model's code", "model_searched_code", None), ("Model error (%)", "model_error_pct", 3)]
WAKE_COLUMNS = [
    ("Code", "searched_code", None), ("Code held", "code_held", None), ("Envelope ratio", "envelope_ratio", 5),
    ("Expected", "expected_ratio", 5), ("Margin (ohm)", "margin_ohm", 1), ("Expected (ohm)", "expected_margin_ohm", 1),
    ("Core current (uA)", "idd_lpm_ua", 3), ("Clock path, off (uA)", "idd_clock_ua", 3), ("XI (mV)", "xi_amplitude_mv", 2)]
CLOCK_COLUMNS = [
    ("CLK16 edges missed", "missed_edges", None), ("Duty in HPM (%)", "duty_hpm_pct", 1),
    ("Duty in LPM (%)", "duty_lpm_pct", 1), ("Slicer in HPM (uA)", "slicer_hpm_ua", 2),
    ("Slicer in LPM (uA)", "slicer_lpm_ua", 3), ("Prescaler (uA)", "prescaler_ua", 3),
    ("Ratio, MC low", "ratio_low", None), ("Ratio, MC high", "ratio_high", None)]
SLEEP_CLOCK_ROWS = ("wake.idd_lpm_ua", "slicer.slicer_lpm_ua", "slicer.prescaler_ua", "flow.divider_current_ua")
STATE_WORDS = {
    "Init": ("RST_N low", "while RST_N is low, then 1", "both gm off, quench switch closed"),
    "HighPower": ("HP = 1 from any state, or LOAD with HP = 1", "while HP = 1",
                  "HPM: gm_hpm on, clocks on after {HPM_START_CYCLES} cycles"),
    "ModeQuench": ("HP falls, the first cycle after reset with HP = 0, or LOAD with HP = 0 in Init, HighPower or "
                   "ModeQuench", "{MODE_QUENCH_CYCLES}", "gm_hpm off, quench switch closed, clocks kept"),
    "StepQuench": ("START with HP = 0 in an LPM state, a mode quench without a valid code, or DET = 1 at a step",
                   "{QUENCH_CYCLES}", "both gm off, quench switch closed, detector on"),
    "Dwell": ("end of a step quench", "{DWELL_CYCLES}", "gm_lpm on at the step's code, detector on"),
    "Strobe": ("end of the dwell", "1", "DET_CLK high, the latch decides"),
    "Decide": ("after the strobe", "1", "DET read"),
    "Hold": ("DET = 0 at a step (code + 2), a mode quench with a valid code, LOAD with HP = 0 in an LPM state, or a "
             "FAULT (code 31)", "until HP, START or LOAD",
             "LPM: gm_lpm on at the held code, detector strobed every {STROBE_CYCLES} cycles until the first DET = 1"),
    "ClockStop": ("START, or a mode quench without a valid code, while CLK_EN is high",
                  "until the divider stops, at most {STOP_CYCLES}", "LPM at code 31, CLK_OK low, the divider ends its period"),
}
PIN_WORDS = {
    "VDD": ("supply", "{vdd_range} V", "core supply"),
    "VDDC": ("supply", "{vdd_range} V", "supply of the slicer and the prescaler"),
    "VSS": ("supply", "0 V", "ground"),
    "XI": ("analog", "crystal node", "crystal input, 4 pF of pad and trace in the benches"),
    "XO": ("analog", "crystal node", "crystal output, 4 pF of pad and trace in the benches"),
    "IBHP": ("analog in", "5 uA sunk", "HPM bias, opened and clamped to VSS while gm_hpm is off"),
    "IREF": ("analog in", "200 nA sunk", "DAC reference, opened and clamped to VSS while LPE is low"),
    "VTHP": ("analog in", "VDD", "detector threshold, upper"),
    "VTHN": ("analog in", "VDD - 11 mV", "detector threshold, lower"),
    "HPE": ("input", "0 or VDD", "HPM enable (gm_hpm and load_bank), and the slicer's higher bias"),
    "LPE": ("input", "0 or VDD", "LPM enable (gm_lpm and bias_dac)"),
    "QUENCH": ("input", "0 or VDD", "quench switch from XI to XO, which also turns gm_hpm off"),
    "CODE": ("input", "0 or VDD", "LPM bias code, CODE4 the most significant bit"),
    "DET_EN": ("input", "0 or VDD", "detector enable"),
    "DET_CLK": ("input", "0 or VDD", "latch strobe"),
    "DET": ("output", "0 or VDD", "1 when XI exceeded the threshold at the last strobe"),
    "CLK_EN": ("input", "0 or VDD", "slicer enable, CLK16 held low while it is low"),
    "MC": ("input", "0 or VDD", "prescaler modulus, 1 for a divide by 9"),
    "CLK16": ("output", "0 or VDDC", "crystal clock squared to the rails"),
    "PRE": ("output", "0 or VDDC", "CLK16 divided by 8 or 9, the divider's clock"),
}


class DatasheetError(RuntimeError):
    """A run folder or project file that the datasheet can't be written from."""


Value = namedtuple("Value", VALUE_COLUMNS)


@dataclass
class Run:
    bench: str
    name: str
    corner: str
    sample: int | None
    variant: str
    folder: Path
    figures: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)


# Readers

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror or error}") from error


def read_values(path):
    """Rows of values.csv, every value a finite number."""
    records = list(csv.reader(read_text(path).splitlines()))
    if not records or [name.strip() for name in records[0]] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for line, fields in enumerate(records[1:], start=2):
        if fields and len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        if not fields:
            continue
        row, where, text, unit, netlist = (item.strip() for item in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {line}: value {text!r} of {row} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}, line {line}: no finite value, row name or corner")
        values.append(Value(row, where, value, unit, netlist))
    return values


def read_status(path):
    """Status of each row in table.md, keyed by the row's words."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in read_text(path).splitlines()
            if line.startswith("|")]
    rows = [cells for cells in rows if not set("".join(cells)) <= set("-: ")]
    if not rows or "Row" not in rows[0] or "Status" not in rows[0]:
        raise DatasheetError(f"{path}: no table with Row and Status columns")
    if any(len(cells) != len(rows[0]) for cells in rows):
        raise DatasheetError(f"{path}: a line's cells don't match its {len(rows[0])} columns")
    return {entry["Row"]: entry["Status"] for entry in (dict(zip(rows[0], cells)) for cells in rows[1:])}


def read_report(path):
    """Verdict, date and hashed inputs of the run."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    when = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    stamp = next((report[key] for key in ("finished", "date", "started") if isinstance(report.get(key), str)),
                 when.strftime("%Y-%m-%d %H:%M UTC"))
    return {"verdict": report["verdict"], "date": stamp}


def parse_log(text):
    """Figures printed as name = number, and the search's step lines."""
    figures, steps = {}, []
    for line in text.splitlines():
        if match := STEP.match(line):
            steps.append((int(match.group(1)), float(match.group(2)), int(match.group(3))))
        elif match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
    return figures, steps


def read_runs(spec_folder, corners):
    """Every bench run folder under spec/ that holds a log, named corner[_variant][_sample_N]."""
    runs = []
    for folder in sorted(path for path in spec_folder.glob("*/*") if path.is_dir()):
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not logs:
            continue
        corner = next((name for name in sorted(corners, key=len, reverse=True)
                       if folder.name == name or folder.name.startswith(name + "_")), folder.name)
        match = re.fullmatch(r"(?:(.*?)_)?sample_(\d+)", folder.name[len(corner):].lstrip("_"))
        sample, variant = (int(match.group(2)), match.group(1) or "") if match else (None, folder.name[len(corner):])
        run = Run(folder.parent.name, folder.name, corner, sample, variant.lstrip("_"), folder)
        for log in logs:
            figures, steps = parse_log(read_text(log))
            run.figures.update(figures)
            run.steps += steps
        runs.append(run)
    return runs


def read_config(path=CONFIG):
    """Rows and corners of the configuration and the limits that it includes."""
    try:
        config = tomllib.loads(read_text(path))
        limits = tomllib.loads(read_text(ROOT / config["include"])) if "include" in config else {}
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not limits.get("corner"):
        raise DatasheetError(f"{path}: no corners")
    rows = [dict(spec, own=False) for spec in limits.get("spec", [])]
    return limits["corner"], rows + [dict(spec, own=True) for spec in config.get("spec", [])]


def extracted_blocks(run_folder):
    """Blocks whose extracted netlist every bench run with a netlist simulated (the logic's and flow's have none)."""
    folder = Path(run_folder) / "netlists"
    cells = [read_text(path) for path in sorted(Path(run_folder).glob("spec/*/*/cells.spice"))]
    cells = [text for text in cells if re.search(r"^\s*\.subckt\b", text, re.IGNORECASE | re.MULTILINE)]
    return [path.name.removesuffix(".spice") for path in sorted(folder.glob("*.spice"))
            if ".schematic." not in path.name and cells and all(read_text(path).strip() in run for run in cells)]


def logic_parameters(path=RTL):
    """States of the search logic, the enables that each drives high, and the logic's parameters."""
    text = read_text(path)
    enum = re.search(r"typedef\s+enum[^{]*\{([^}]*)\}\s*state_t", text)
    reset = re.search(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\b", text, re.DOTALL)
    if not enum or not reset:
        raise DatasheetError(f"{path}: no state enum or reset branch")
    states = [name.strip() for name in enum.group(1).split(",") if name.strip()]
    outputs = {name: set(re.findall(r"state_next\s*==\s*(\w+)", expression)) for name, expression in
               re.findall(r"^\s*(hpe|lpe|quench)\s*<=\s*([^;]*\bstate_next\b[^;]*);", text, re.MULTILINE)}
    if len(outputs) != 3:
        raise DatasheetError(f"{path}: no decode of HPE, LPE and QUENCH")
    for name in re.findall(r"^\s*(\w+)\s*<=\s*1'b1\s*;", reset.group(1), re.MULTILINE):
        outputs.get(name, set()).add(states[0])
    parameters = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    return states, outputs, parameters


def top_pins(path=TOP):
    match = re.search(r"^\.subckt\s+winxo\s+(.*?)(?=^[^+])", read_text(path), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no subcircuit winxo")
    return match.group(1).replace("+", " ").split()


def design_commit(run_folder):
    """Commit that `make datasheet` records beside a run it makes from a clean working copy, or None."""
    recorded = Path(run_folder) / "commit"
    commit = read_text(recorded).strip() if recorded.is_file() else None
    if commit is not None and not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"{recorded}: {commit!r} is not a commit")
    return commit and commit[:7]


# Figures

def number(value):
    """A figure with five significant digits, codes and flags as integers."""
    if value is None:
        return ""
    return str(int(value)) if value == int(value) and abs(value) < 1e5 else f"{value:.5g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1] if names else ""


def spread(values):
    """Least, typical and greatest of a row's values; typical is tt, or the median of its samples."""
    if not values:
        return None
    nominal = [value.value for value in values if value.where == "tt"]
    sampled = [value.value for value in values if value.where.startswith("tt sample")]
    typical = nominal[-1] if nominal else statistics.median(sampled) if sampled else None
    least = min(values, key=lambda value: value.value)
    return {"min": least.value, "max": max(value.value for value in values), "typical": typical,
            "min_where": least.where}


def figure_range(runs, name, digits=None, unit=""):
    found = [run.figures[name] for run in runs if name in run.figures]
    if not found:
        return "not measured"
    form = (lambda value: f"{value:.{digits}f}") if digits is not None else number
    low, high = form(min(found)), form(max(found))
    return (low if low == high else f"{low} to {high}") + (f" {unit}" if unit else "")


def curve(figures, pattern):
    points = sorted((int(match.group(1)), value) for name, value in figures.items() if (match := pattern.match(name)))
    return [point[0] for point in points], [point[1] for point in points]


def drive_power_uw(current):
    """Power that a peak motional current in amperes dissipates in Rm, in uW."""
    return current ** 2 * crystal.RM / 2 * 1e6


def settled_drive(runs):
    """HPM drive level at each corner from the model bench's settled swing, where Rn falls to Rm."""
    return {run.corner: {"amplitude_mv": run.figures["hpm_xi_mv"], "current_ua": run.figures["hpm_motional_ua"],
                         "power_uw": drive_power_uw(run.figures["hpm_motional_ua"] * 1e-6)}
            for run in runs if run.bench == "model" and run.sample is None
            and {"hpm_motional_ua", "hpm_xi_mv"} <= run.figures.keys()}


def relative(path, sheet):
    return Path(os.path.relpath(path, sheet.output)).as_posix()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def corner_table(sheet, bench, columns):
    """One line a corner, each column the range of a figure over the corner's runs and samples."""
    rows = []
    for corner in sheet.corners:
        runs = sheet.runs_of(bench, corner)
        rows.append([corner] + [figure_range(runs, name, digits) for _, name, digits in columns])
    return table(["Corner"] + [header for header, _, _ in columns], rows)


# The run

class Sheet:
    """What the sections read: the run's values, status and bench logs, and the project's rows."""

    def __init__(self, run_folder, output):
        self.folder, self.output = Path(run_folder), Path(output)
        self.plots = self.output / "plots"
        self.report = read_report(self.folder / "report.json")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.status = read_status(self.folder / "spec" / "table.md")
        corners, self.rows = read_config()
        self.corner_specs = corners
        self.corners = [corner["name"] for corner in corners]
        self.runs = read_runs(self.folder / "spec", self.corners)
        self.extracted = extracted_blocks(self.folder)
        self.commit = design_commit(self.folder)
        print(f"run {self.folder}: {len(self.values)} values, {len(self.runs)} bench runs, "
              f"verdict {self.report['verdict']}", flush=True)

    def runs_of(self, bench, corner=None):
        return [run for run in self.runs if run.bench == bench and corner in (None, run.corner)]

    def row(self, figure):
        return next((row for row in self.rows if row["figure"] == figure), None)

    def spread_of(self, figure):
        row = self.row(figure)
        return spread([value for value in self.values if value.row == row["name"]]) if row else None

    def typical(self, figure, unit):
        found = self.spread_of(figure)
        return with_unit(found["typical"], unit) if found and found["typical"] is not None else "not measured"

    def picture(self, name, draw, *arguments):
        self.plots.mkdir(parents=True, exist_ok=True)
        draw(*arguments, self.plots / name)
        return relative(self.plots / name, self)


# Sections

def introduction(sheet):
    commit = f"at commit {sheet.commit}" if sheet.commit else "whose commit is not recorded"
    return (
        f"*Generated by scripts/datasheet.py (`make datasheet`) from `signoff run signoff/winxo.toml` {commit}, "
        f"run on {sheet.report['date']}. Edit the generator, not this file.*\n\n# Winxo datasheet\n\n"
        "Winxo is a dual-mode 16 MHz crystal-oscillator core for IHP SG13G2, the reference clock and the sleep clock "
        "of a Bluetooth Low Energy radio. In high-performance mode (HPM) a one-stage Pierce gm (gm_hpm) drives the "
        "crystal with 6 pF of cap_cmim load on each node. In low-power mode (LPM) the load bank is disconnected and a "
        "three-stage common-source gm (gm_lpm) with rhigh loads keeps the crystal running on a few microamps. When "
        "you first enter LPM, a search logic trims the LPM bias through a five-bit DAC to the lowest code that still "
        "starts the crystal, plus two codes of guard. A slicer squares XI into CLK16 in both modes, and a prescaler "
        "and a divider make CLK32K, the 32.768 kHz sleep clock. The block diagram is at the top of the README.\n"
    )


def characteristics(sheet):
    header = ["Row", "Figure", "Limit", "Min", "Typ (tt)", "Max", "Corners", "From", "Status"]
    parts = [
        "## Characteristics\n",
        f"Every figure in this section comes from the sign-off run of {sheet.report['date']} "
        f"(`signoff run signoff/winxo.toml`, verdict {sheet.report['verdict']}). "
        + (f"In that run {listing(sheet.extracted)} {'is' if len(sheet.extracted) == 1 else 'are'} extracted from "
           "layout and the other blocks are schematics. " if sheet.extracted else "Every block is a schematic. ")
        + "Min and max are taken over every corner and mismatch sample that the row asks for, and Typ is the tt "
        "run or the median of its samples. A row without values was not measured in that run.\n",
    ]
    for own, title in ((False, "Rows of the specification"), (True, "Rows of the project")):
        lines = [row_line(sheet, row) for row in sheet.rows if row["own"] == own]
        parts.append(f"### {title}\n\n" + table(header, lines) + "\n")
    corners = [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                corner.get("res", "typical")] for corner in sheet.corner_specs]
    parts.append("### Corners\n\n" + table(["Corner", "Process", "VDD", "Temperature", "rhigh, cap_cmim"], corners) + "\n")
    return "\n".join(parts)


def row_line(sheet, row):
    """Limit, least, typical and greatest value, corners, netlist and status of one row."""
    values = [value for value in sheet.values if value.row == row["name"]]
    found, unit = spread(values), row.get("unit", "")
    cells = [with_unit(found["min"], unit), "not run at tt" if found["typical"] is None else
             with_unit(found["typical"], unit), with_unit(found["max"], unit)] if found else ["", "not measured in this run", ""]
    limit = " and ".join(f"{word} {with_unit(row[key], unit)}" for key, word in (("min", "at least"), ("max", "at most"))
                         if key in row)
    corners = row.get("corners", sheet.corners)
    where = ("all four" if list(corners) == sheet.corners else ", ".join(corners)) + \
        (f", {row['samples']} samples each" if row.get("samples") else "") + \
        "".join(f", {key} {value}" for key, value in row.get("at", {}).items())
    status = sheet.status.get(row.get("about", row["name"]), sheet.status.get(row["name"], "not in the run's table"))
    name = f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "")
    return [name, row.get("about", ""), limit, *cells, where, source(row, values), status]


def source(row, values):
    """Model, schematic or extracted, from the row's bench and the netlist column."""
    if row["figure"].startswith("model.") or re.search(r"(^|,\s*)model$", row.get("about", "").strip()):
        return "model"
    words = " and ".join(dict.fromkeys(NETLIST_WORDS.get(value.netlist, value.netlist) for value in values
                                       if value.netlist))
    if row["figure"].split(".")[-1].startswith("model_"):
        return f"model against {words}" if words else "model"
    return words


def clocks(sheet):
    parts = [
        "## Clock outputs\n",
        "CLK16 is XI squared to the rails by clock_slicer, AC-coupled from XI and biased at a replica's trip point "
        "through rhigh, with a higher bias in HPM than in LPM. The prescaler divides CLK16 by 8 or 9 on transistors, "
        "and xo_divider (synthesised) counts 61 of its periods for each CLK32K period, one of them by 9 in 9 of "
        "every 32 periods, so each CLK32K period is 488 or 489 CLK16 cycles and 32 periods span exactly 15625. "
        "CLK_OK is high while both clocks are valid. START stops both clocks for the whole search, up to 213 ms, "
        "with CLK_OK low, because the search stops the crystal.\n",
    ]
    parts.append("The slicer bench runs the slicer and the prescaler on transistors with XI following a mode change's "
                 "envelope down to 15 mV, with the DC steps of both changes. Ranges are over the mismatch samples of "
                 "each corner.\n\n" + corner_table(sheet, "slicer", CLOCK_COLUMNS) + "\n"
                 if sheet.runs_of("slicer") else "The slicer bench was not run in this run.\n")
    flow = sheet.runs_of("flow")
    currents = [(sheet.spread_of(name) or {}).get("typical") for name in SLEEP_CLOCK_ROWS]
    parts.append(f"The divider draws {figure_range(flow, 'divider_current_ua', 3, 'uA')} at tt (flow power report "
                 f"with the divider bench's switching activity), and LPM with the sleep clock running draws "
                 f"{with_unit(sum(currents), 'uA') if None not in currents else 'not measured'} at tt (the core, slicer, prescaler and "
                 "divider rows at tt added, the goal idd_sleep_clock_ua). The slicer's HPM phase-noise floor is "
                 f"{figure_range(sheet.runs_of('slicer_noise'), 'pn_floor_dbc', 1, 'dBc/Hz')} (an estimate from .noise).\n")
    return "\n".join(parts)


def operation(sheet):
    states, outputs, parameters = logic_parameters()
    rows = []
    for state in states:
        if state not in STATE_WORDS:
            raise DatasheetError(f"state {state} of the search logic has no description")
        entered, cycles, running = STATE_WORDS[state]
        rows.append([state, entered, cycles.format(**parameters),
                     *(str(int(state in outputs[name])) for name in ("hpe", "lpe", "quench")), running.format(**parameters)])
    search_ms = 32 * (parameters["QUENCH_CYCLES"] + parameters["DWELL_CYCLES"] + 2) * 1e-3
    return (
        "## Operation\n\n"
        "You select the mode with HP, which the search logic (xo_search, clocked at 1 MHz) turns into the core's "
        "enables. HP = 1 gives HPM at once. When HP falls, the logic damps the crystal through the quench switch "
        f"for {parameters['MODE_QUENCH_CYCLES']} cycles with the bank still connected, then opens the bank and enables "
        "gm_lpm at the held code, so the crystal and CLK16 keep running through the change. If no code is held yet, "
        "it stops the clocks and searches first. START clears the held code and searches again. LOAD takes "
        "LOAD_CODE to HOLD, through the whole mode quench where the bank may carry the HPM swing. Reset is the quench "
        "state. FAULT is raised when the crystal does not start at code 31 or the detector holds DET = 1 down to "
        "code 0, and the clocks stay off while it is set.\n\n"
        f"CLK_EN rises in HOLD at the first DET = 1, and in HPM after {parameters['HPM_START_CYCLES']} cycles, longer "
        f"than the slowest HPM start. The divider starts {parameters['SETTLE_CYCLES']} cycles later from its reset "
        "count. To stop, the logic lowers the divider's run, the divider ends a low half period of CLK32K and "
        "acknowledges, and only then CLK_EN falls.\n\n"
        + table(["State", "Entered on", "Cycles", "HPE", "LPE", "QUENCH", "Core"], rows) + "\n\n"
        f"A search steps from code 31 downwards. Each step quenches the crystal for {parameters['QUENCH_CYCLES']} "
        f"cycles, releases it at the step's code, waits {parameters['DWELL_CYCLES']} cycles and strobes the detector. "
        f"The logic holds the first failing code plus two. A full search takes at most {search_ms:.0f} ms.\n\n"
        "A held code keeps the bias that the search found at the temperature of the search, and Rn of gm_lpm falls as "
        f"the die warms: at tt and code {WARM_RN['code']} from {WARM_RN['cold_ohm']:.0f} ohm at {WARM_RN['cold_temp']} C "
        f"to {WARM_RN['hot_ohm']:.0f} ohm at {WARM_RN['hot_temp']} C (`make rn MODE=lpm CODE={WARM_RN['code']} "
        f"CORNER=tt` with and without `TEMP={WARM_RN['hot_temp']}`, schematic), below the 200 ohm of the "
        "specification. Search again (pulse START in LPM) after a large rise in temperature.\n"
    )


def search(sheet):
    runs = sheet.runs_of("search")
    if not runs:
        return "### Search at each corner\n\nThe search bench was not run in this run.\n"
    columns = SEARCH_COLUMNS + (SEARCH_MODEL_COLUMNS if any("model_error_pct" in run.figures for run in runs) else [])
    parts = [
        "### Search at each corner\n",
        "The search bench sweeps Rn against code on transistors, measures the detector's trip amplitude, the start "
        "level at a release and the pass boundary Rb, then runs the search as an envelope simulation at the "
        "crystal's true Q. c200 is the lowest code meeting 200 ohm, and Rb must lie in (Rn(c200 - 2), Rn(c200 + 2)]. "
        "Ranges are over the mismatch samples of each corner.\n",
        corner_table(sheet, "search", columns) + "\n",
    ]
    if any(curve(run.figures, SMALL_SIGNAL)[0] for run in runs):
        row = sheet.row("search.rn_lpm_ohm")
        path = sheet.picture("rn_code.png", plots.rn_code, runs, sheet.corners, row and row.get("min"), curve,
                             SMALL_SIGNAL, MODEL_SMALL_SIGNAL)
        parts.append(f"![Rn against code]({path})\n\nSmall-signal Rn near 16 MHz against CODE, one line a corner "
                     "and sample, the model dashed and the 200 ohm row dotted.\n")
    if any(curve(run.figures, LARGE_SIGNAL)[0] for run in runs):
        path = sheet.picture("rn_amplitude.png", plots.rn_amplitude, runs, sheet.corners, curve, LARGE_SIGNAL)
        parts.append(f"![Rn against amplitude]({path})\n\nRn against the XI amplitude at c200, with the crystal's "
                     "42.5 ohm dotted. The crystal settles where Rn falls to Rm.\n")
    if any(run.steps for run in runs):
        path = sheet.picture("search_steps.png", plots.search_steps, runs, sheet.corners)
        parts.append(f"![Search steps]({path})\n\nXI at each strobe of the search, a cross where DET is 0, the trip "
                     "amplitudes dotted.\n")
    return "\n".join(parts)


def crystal_section(sheet):
    parts = ["## Crystal\n", "The benches use the specification's bench crystal, and every figure above holds for it.\n",
             table(["Parameter", "Value"], [
                 ["Series resonance", f"{crystal.FS / 1e6:g} MHz"], ["Motional capacitance Cm", f"{crystal.CM * 1e15:g} fF"],
                 ["Motional inductance Lm", f"{crystal.LM * 1e3:.2f} mH"], ["Motional resistance Rm", f"{crystal.RM:g} ohm"],
                 ["Shunt capacitance C0", f"{crystal.C0 * 1e12:g} pF"], ["Pad and trace, each node", f"{crystal.CPAD * 1e12:g} pF"],
             ]) + "\n"]
    loads = " and ".join(f"{figure_range(sheet.runs_of('model'), f'cl_{mode}_pf', 2, 'pF')} in {mode.upper()}"
                         for mode in ("hpm", "lpm"))
    parts.append(f"The crystal sees a load capacitance of {loads} over the corners (model bench).\n"
                 if sheet.runs_of("model") else "The load capacitance of each mode was not measured in this run.\n")
    lines = []
    for figure, mode in (("search.rn_lpm_ohm", "LPM at the held code"), ("rn_hpm.rn_ohm", "HPM")):
        row, found = sheet.row(figure), sheet.spread_of(figure)
        if row and "min" in row:
            ratio = row["min"] / crystal.RM
            worst = [f"{found['min']:.1f} ohm ({found['min_where']})", f"{found['min'] / ratio:.1f} ohm"] if found \
                else ["not measured in this run", "not measured"]
            lines.append([mode, f"{number(row['min'])} ohm", f"{ratio:.2f}", *worst])
    parts.append("To keep the specification's ratio of Rn to Rm with another crystal, its motional resistance must be "
                 "at most the worst Rn of the run divided by that ratio:\n\n"
                 + table(["Mode", "Row", "Rn / Rm", "Worst Rn in the run", "Largest Rm"], lines) + "\n")
    settled = settled_drive(sheet.runs)
    worst = max(settled, key=lambda corner: settled[corner]["power_uw"], default=None)
    typical = settled.get("tt", settled.get(worst))
    parts.append(f"In HPM at tt XI swings by {typical['amplitude_mv']:.0f} mV with {typical['current_ua']:.0f} uA (peak) "
                 f"of motional current, a drive of {typical['power_uw']:.2f} uW, and the highest drive is "
                 f"{settled[worst]['power_uw']:.2f} uW at {worst} (model bench). Your crystal must be rated for it.\n"
                 if settled else "The HPM drive level was not measured in this run.\n")
    pulling = sheet.spread_of("model.pulling_ppm")
    parts.append(f"Going between the modes pulls the frequency by {number(pulling['min'])} to {number(pulling['max'])} "
                 "ppm (model).\n" if pulling else "The pulling between the modes was not measured in this run.\n")
    return "\n".join(parts)


def ports(sheet):
    vdd = [corner["vdd"] for corner in sheet.corner_specs]
    names = dict.fromkeys(re.sub(r"\d+$", "", pin) if pin.startswith("CODE") else pin for pin in top_pins())
    if names.keys() - PIN_WORDS.keys():
        raise DatasheetError(f"pins {', '.join(sorted(names.keys() - PIN_WORDS.keys()))} of the top winxo have no description")
    rows = [["CODE[4:0]" if name == "CODE" else name, PIN_WORDS[name][0],
             PIN_WORDS[name][1].format(vdd_range=f"{min(vdd):g} to {max(vdd):g}"), PIN_WORDS[name][2]] for name in names]
    return (
        "## Ports\n\nThe core's pins are those of the subcircuit winxo, in its order. The references are the levels "
        "that the benches apply.\n\n" + table(["Pin", "Direction", "Level", "Function"], rows) + "\n\n"
        "The logic (xo_logic: xo_search and xo_divider) takes CLK (1 MHz), RST_N, HP, START, LOAD, LOAD_CODE[4:0], "
        "DET and PRE, and drives CODE, HPE, LPE, QUENCH, DET_EN, DET_CLK, HOLD, FAULT, CLK_EN, MC, CLK32K and CLK_OK.\n"
    )


def waveforms(sheet):
    parts = ["## Waveforms\n", "### Wake at the held code\n"]
    runs = sheet.runs_of("wake")
    if not runs:
        parts.append("The wake bench was not run in this run.\n")
    else:
        parts.append("The wake bench runs 300 crystal cycles of the whole circuit at the searched code with the logic "
                     "in HOLD through d_cosim and the clock path held off. The envelope ratio compares the motional current "
                     "over the last tenth of the run with the first tenth.\n\n" + corner_table(sheet, "wake", WAKE_COLUMNS) + "\n")
        tt = [run for run in sheet.runs_of("wake", "tt") if run.sample is None and (run.folder / "wake.txt").is_file()]
        if tt:
            data = measure.read_table(tt[0].folder / "wake.txt", ["time", crystal.MOTIONAL, "v(xi)"])
            title = f"code {number(tt[0].figures.get('searched_code'))}, envelope ratio {tt[0].figures.get('envelope_ratio', 0):.5f}"
            path = sheet.picture("wake_tt.png", plots.wake, data, title)
            parts.append(f"![Wake at tt]({path})\n\nThe motional current and the crystal nodes over the 300 cycles at tt.\n")
    parts.append("### Mode change\n")
    recorded = plots.read_source()
    if plots.MODE_CHANGE_PICTURE.is_file() and recorded:
        parts.append(f"![Mode change at tt]({relative(plots.MODE_CHANGE_PICTURE, sheet)})\n\n"
                     "The whole core at tt goes from HPM to LPM at the held code and back, with the search logic through "
                     "d_cosim, the mode quench and LPM shaded. This run is not part of the sign-off run. It comes from "
                     f"`{recorded.get('command')}`, finished {recorded.get('finished')}, and {recorded.get('blocks')}. "
                     "The README (Mode changes) gives its figures at tt, slow_cold and fast_hot.\n")
    else:
        parts.append("No mode-change plot is recorded (`make mode-change CORNER=tt`, then `make mode-change-plot`).\n")
    return "\n".join(parts)


def layout(sheet):
    pictures = "".join(f"![{cell} layout]({relative(ROOT / 'layout' / f'{cell}.png', sheet)})\n\n" for cell in LAYOUT_CELLS)
    return (f"## Layout\n\n{pictures}The LPM blocks ({listing(LAYOUT_CELLS)}) are drawn by their own scripts in layout/ "
            "(`make gds`) and pass the kit's DRC and LVS in their own sign-off configurations. The README (Layout) "
            "gives their sizes.\n")


def open_items(sheet):
    lines = [line.rstrip() for line in read_text(PENDING).splitlines() if line.strip()]
    return "## Not yet met\n\n" + ("These rows and parts stand in the pending list of the sign-off configuration:\n\n"
                                   "```\n" + "\n".join(lines) + "\n```\n" if lines else "The pending list is empty.\n")


SECTIONS = [introduction, characteristics, clocks, operation, search, crystal_section, ports, waveforms,
            layout, open_items]


def write(run_folder, output):
    """Write datasheet.md and its plots into output, after every section has been made."""
    sheet = Sheet(run_folder, output)
    text = "\n".join(section(sheet) for section in SECTIONS)
    sheet.output.mkdir(parents=True, exist_ok=True)
    (sheet.output / "datasheet.md").write_text(text)
