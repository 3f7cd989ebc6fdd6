"""Datasheet from a sign-off run"""

import csv
import datetime
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import crystal

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "winxo.toml"
RTL = ROOT / "rtl" / "xo_search.sv"
TOP = ROOT / "spice" / "winxo.spice"
REFERENCES = ROOT / "benches" / "references.inc"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_CELLS = ["gm_lpm", "bias_dac", "peak_det", "strongarm_latch"]
MODE_CHANGE_PICTURE = ROOT / "doc" / "plots" / "mode_change_tt.png"
MODE_CHANGE_SOURCE = ROOT / "doc" / "plots" / "mode_change_tt.txt"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = {"layout": "extracted", "schematic": "schematic", "model": "model"}
LOGS = ("command.log", "run.log", "post.log")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STEP = re.compile(r"^\s*step code\s+(\d+):\s*XI\s+([-+0-9.eE]+)\s*mV,\s*DET\s+([01])\s*$")
LARGE_SIGNAL = re.compile(r"^rn_large_(\d+)mv_ohm$")
SMALL_SIGNAL = re.compile(r"^rn_code_(\d+)_ohm$")
MODEL_SMALL_SIGNAL = re.compile(r"^model_rn_code_(\d+)_ohm$")
# The model bench names its load capacitances in one of these ways, per mode
LOAD_CAPACITANCE = re.compile(r"^(?:(?:cl|c_load|cload|load_cap|load)_(hpm|lpm)|(hpm|lpm)_(?:cl|c_load|cload|load_cap|load))_(pf|ff)$")
MODEL_SEARCHED = ("model_searched_code", "searched_code_model")
WIDTH_PX, HEIGHT_PX, DPI = 800, 500, 100
PICTURE_LIMIT = 100_000

# Rn of gm_lpm at tt and code 15 on the schematic, from make rn MODE=lpm CODE=15 CORNER=tt with and
# without TEMP=70; no sign-off corner runs tt hot, so the figure is carried here
WARM_RN = {"code": 15, "cold_temp": 27, "hot_temp": 70, "cold_ohm": 310.38, "hot_ohm": 190.70}


class DatasheetError(RuntimeError):
    """A run folder or project file that the datasheet can't be written from."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0] if self.where else ""

    @property
    def sampled(self):
        return "sample" in self.where.split()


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
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or [name.strip() for name in records[0]] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(records[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = (item.strip() for item in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {text!r} of {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value of {row} is not finite")
        if not row or not where:
            raise DatasheetError(f"{path}, line {number}: no row name or corner")
        values.append(Value(row, where, value, unit, netlist))
    return values


def read_status_table(path):
    """Status of each row in table.md, keyed by the row's words."""
    header = None
    table = {}
    for line in read_text(path).splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            if "Row" not in header or "Status" not in header:
                raise DatasheetError(f"{path}: no Row and Status columns in {line!r}")
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: {len(cells)} cells under {len(header)} columns")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    if header is None:
        raise DatasheetError(f"{path}: no table")
    return table


def read_report(path):
    """Verdict and date of the run."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    stamp = None
    for key in ("finished", "date", "time", "started"):
        if isinstance(report.get(key), str):
            stamp = report[key]
            break
    if stamp is None:
        when = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
        stamp = when.strftime("%Y-%m-%d %H:%M UTC")
    return {"verdict": report["verdict"], "date": stamp, "inputs": report.get("inputs", {}),
            "figures": report.get("figures", {})}


def split_run_name(name, corners):
    """Corner, sample and any other suffix of a run folder (tt_sample_3)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):].lstrip("_")
            match = re.fullmatch(r"(?:(.*?)_)?sample_(\d+)", rest)
            if match:
                return corner, int(match.group(2)), match.group(1) or ""
            return corner, None, rest
    return name, None, ""


def parse_log(text):
    """Figures printed as name = number, and the search's step lines."""
    figures, steps = {}, []
    for line in text.splitlines():
        match = STEP.match(line)
        if match:
            steps.append((int(match.group(1)), float(match.group(2)), int(match.group(3))))
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, steps


def read_runs(spec_folder, corners):
    """Every bench run folder under spec/ that holds a log."""
    runs = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            logs = [folder / name for name in LOGS if (folder / name).is_file()]
            if not logs:
                continue
            corner, sample, variant = split_run_name(folder.name, corners)
            run = Run(bench.name, folder.name, corner, sample, variant, folder)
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
        included = Path(path).parent.parent / config["include"] if "include" in config else None
        limits = tomllib.loads(read_text(included)) if included else {}
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = limits.get("corner", []) + config.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    rows = [dict(spec, own=False) for spec in limits.get("spec", [])]
    rows += [dict(spec, own=True) for spec in config.get("spec", [])]
    return {"corners": corners, "rows": rows}


# Figures

def number(value):
    """A figure with five significant digits, codes and flags as integers."""
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e5:
        return str(int(value))
    return f"{value:.5g}"


def spread(values):
    """Least, typical (tt) and greatest of a row's values.

    The typical value is the nominal tt run, or the median of the tt samples when the row runs
    mismatch samples only.
    """
    if not values:
        return None
    numbers = [value.value for value in values]
    nominal = [value.value for value in values if value.corner == "tt" and not value.sampled]
    sampled = [value.value for value in values if value.corner == "tt" and value.sampled]
    typical, note = None, ""
    if nominal:
        typical = nominal[-1]
    elif sampled:
        typical = statistics.median(sampled)
        note = f"median of {len(sampled)} samples"
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    return {"min": min(numbers), "max": max(numbers), "typical": typical, "note": note,
            "min_where": least.where, "max_where": greatest.where, "count": len(numbers)}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    return " and ".join(parts)


def extracted_blocks(run_folder):
    """Blocks that every bench of the run simulated from an extracted layout.

    A block counts when its netlist in the run's netlists folder is not a schematic and appears in the
    cells of every bench run that kept them. The logic and flow benches simulate no netlist, and their
    cells files hold no subcircuit, so they are left out.
    """
    folder = Path(run_folder) / "netlists"
    if not folder.is_dir():
        return []
    cells = [read_text(path) for path in sorted(Path(run_folder).glob("spec/*/*/cells.spice"))]
    cells = [text for text in cells if re.search(r"^\s*\.subckt\b", text, re.IGNORECASE | re.MULTILINE)]
    blocks = []
    for path in sorted(folder.glob("*.spice")):
        if ".schematic." in path.name:
            continue
        text = read_text(path).strip()
        if cells and all(text in run for run in cells):
            blocks.append(path.name.removesuffix(".spice"))
    return blocks


def source_text(row, values, extracted=()):
    """Model, schematic or extracted, from the row's words and the netlist column.

    The netlist column says schematic for a run in which any block is a schematic, so the blocks that
    the run took from their layout are named beside it.
    """
    netlists = []
    for value in values:
        word = NETLIST_WORDS.get(value.netlist, value.netlist)
        if word == "schematic" and extracted:
            word = f"schematic, {listing(extracted)} extracted"
        if word and word not in netlists:
            netlists.append(word)
    bench, _, figure = row["figure"].partition(".")
    about = row.get("about", "")
    if bench == "model" or re.search(r"(^|,\s*)model$", about.strip()):
        return "model"
    if figure.startswith("model_"):
        return "model against " + " and ".join(netlists) if netlists else "model"
    return ", ".join(netlists)


def corners_text(row, corner_names):
    names = row.get("corners", corner_names)
    text = "all four" if list(names) == list(corner_names) else ", ".join(names)
    if row.get("samples"):
        text += f", {row['samples']} samples each"
    if row.get("at"):
        text += ", " + ", ".join(f"{key} {value}" for key, value in row["at"].items())
    return text


def row_values(values, name):
    return [value for value in values if value.row == name]


def runs_of(runs, bench, corner=None):
    return [run for run in runs if run.bench == bench and (corner is None or run.corner == corner)]


def figure_range(runs, name):
    found = [run.figures[name] for run in runs if name in run.figures]
    if not found:
        return None
    return min(found), max(found)


def range_text(pair, digits=None, unit=""):
    if pair is None:
        return "not measured"
    low, high = pair
    form = (lambda value: f"{value:.{digits}f}") if digits is not None else number
    text = form(low) if form(low) == form(high) else f"{form(low)} to {form(high)}"
    return text + (f" {unit}" if unit else "")


def curve(figures, pattern):
    points = sorted((int(match.group(1)), value) for name, value in figures.items()
                    if (match := pattern.match(name)))
    return [point[0] for point in points], [point[1] for point in points]


def load_capacitances(runs):
    """Load capacitance of each mode from the model bench, in pF, over its corners."""
    found = {"hpm": [], "lpm": []}
    for run in runs_of(runs, "model"):
        for name, value in run.figures.items():
            match = LOAD_CAPACITANCE.match(name)
            if match:
                mode = match.group(1) or match.group(2)
                found[mode].append(value * (1e-3 if match.group(3) == "ff" else 1.0))
    return {mode: (min(values), max(values)) if values else None for mode, values in found.items()}


def drive_power_uw(current):
    """Power that a peak motional current in amperes dissipates in Rm, in uW."""
    return current ** 2 * crystal.RM / 2 * 1e6


def drive_level(runs, readme_amplitude=None):
    """HPM crystal drive level at tt from the idd_hpm deck.

    The deck preloads the arm with a known current, so XI volts a motional amp come from the
    amplitude just after release, and the settled amplitude gives the motional current.
    """
    runs = [run for run in runs_of(runs, "idd_hpm", "tt") if run.sample is None] or runs_of(runs, "idd_hpm", "tt")
    for run in runs:
        start = run.figures.get("xi_start_amplitude_mv")
        settled = run.figures.get("xi_amplitude_mv")
        deck = run.folder / "run.sp"
        if start is None or not deck.is_file():
            continue
        match = re.search(r"^\s*\.param\s+ipreload\s*=\s*(\S+)\s*$", read_text(deck), re.IGNORECASE | re.MULTILINE)
        if not match:
            continue
        transimpedance = start * 1e-3 / crystal.spice_number(match.group(1))
        amplitude, origin = (settled, "run") if settled is not None else (readme_amplitude, "readme")
        if amplitude is None:
            return None
        current = amplitude * 1e-3 / transimpedance
        return {"amplitude_mv": amplitude, "current_ua": current * 1e6,
                "power_uw": drive_power_uw(current), "origin": origin}
    return None


def settled_drive(runs):
    """HPM drive level at each corner from the model bench's settled swing, where Rn falls to Rm."""
    found = {}
    for run in runs_of(runs, "model"):
        current = run.figures.get("hpm_motional_ua")
        swing = run.figures.get("hpm_xi_mv")
        if run.sample is None and current is not None and swing is not None:
            found[run.corner] = {"amplitude_mv": swing, "current_ua": current,
                                 "power_uw": drive_power_uw(current * 1e-6)}
    return found


def readme_hpm_amplitude(path=ROOT / "README.md"):
    """XI in HPM before the change at tt, from the README's mode-change table."""
    header = None
    for line in read_text(path).splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if cells[0] == "XI in HPM before the change" and "tt" in header and len(cells) == len(header):
            match = re.fullmatch(r"([0-9.]+)\s*mV", cells[header.index("tt")])
            if match:
                return float(match.group(1))
    return None


# Project files

def logic_states(path=RTL):
    """Each state of the search logic with the outputs that it drives high."""
    text = read_text(path)
    enum = re.search(r"typedef\s+enum[^{]*\{([^}]*)\}\s*state_t", text)
    if not enum:
        raise DatasheetError(f"{path}: no state enum")
    states = [name.strip() for name in enum.group(1).split(",") if name.strip()]
    outputs = {}
    for name, expression in re.findall(r"^\s*(hpe|lpe|quench|det_en|det_clk|hold)\s*<=\s*([^;]*\bstate_next\b[^;]*);",
                                       text, re.MULTILINE):
        outputs[name] = set(re.findall(r"state_next\s*==\s*(\w+)", expression))
    missing = {"hpe", "lpe", "quench", "det_en", "det_clk", "hold"} - outputs.keys()
    if missing:
        raise DatasheetError(f"{path}: no decode of {', '.join(sorted(missing))}")

    # Take the reset state's levels from the reset branch
    reset = re.search(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\b", text, re.DOTALL)
    if not reset:
        raise DatasheetError(f"{path}: no reset branch")
    for name in re.findall(r"^\s*(\w+)\s*<=\s*1'b1\s*;", reset.group(1), re.MULTILINE):
        if name in outputs:
            outputs[name].add(states[0])
    parameters = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    return states, outputs, parameters


def top_pins(path=TOP):
    match = re.search(r"^\.subckt\s+winxo\s+(.*?)(?=^[^+])", read_text(path), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no subcircuit winxo")
    return match.group(1).replace("+", " ").split()


def bench_references(path=REFERENCES):
    """Bench reference currents and the threshold offset."""
    text = read_text(path)
    found = {}
    for pin in ("ibhp", "iref"):
        match = re.search(rf"^b{pin}\s+\S+\s+0\s+i\s*=\s*(\S+)\s*\*", text, re.MULTILINE)
        if match:
            found[pin] = crystal.spice_number(match.group(1))
    match = re.search(r"^vvthn\s+\S+\s+0\s+dc\s+\{vdd\s*-\s*([0-9.eE]+)\}", text, re.MULTILINE)
    if match:
        found["vthn_offset"] = float(match.group(1))
    missing = {"ibhp", "iref", "vthn_offset"} - found.keys()
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(sorted(missing))}")
    return found


def pending_lines(path=PENDING):
    return [line.rstrip() for line in read_text(path).splitlines() if line.strip()]


def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def design_commit(run_folder, inputs):
    """Commit of the run, from a commit file beside it, else from the inputs that report.json hashes.

    signoff records no commit, so the copy of a run can carry one. Without it, the last commit that
    changed the hashed inputs is named when every one of them matches the working copy.
    """
    recorded = Path(run_folder) / "commit"
    if recorded.is_file():
        commit = read_text(recorded).strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise DatasheetError(f"{recorded}: {commit!r} is not a commit")
        return commit[:7], "recorded with the run"
    tracked = set(git("ls-files").splitlines())
    files = [name for name in inputs if name in tracked]
    if not files:
        return None, "the run records no tracked input"
    changed = [name for name in files if not (ROOT / name).is_file()
               or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != inputs[name]]
    if changed:
        return None, f"{len(changed)} of its {len(files)} tracked inputs differ from the working copy"
    if git("status", "--porcelain", "--", *files):
        return None, "its inputs are uncommitted in the working copy"
    commit = git("log", "-1", "--format=%h", "--", *files)
    return (commit, "the last commit that changed the run's hashed inputs, which match the working copy") if commit \
        else (None, "the inputs are not in the history")


def listing(names):
    """Names joined as in a sentence (a, b and c)."""
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1] if names else ""


def relative(path, start):
    return Path(os.path.relpath(path, start)).as_posix()


def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as module

    return module


def new_figure(rows=1):
    plot = pyplot()
    figure, axes = plot.subplots(rows, 1, sharex=True, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    return plot, figure, axes


def save(plot, figure, path):
    """Write a figure as a PNG of at most 64 colours.

    Antialiased thin lines make a full-colour PNG of a dense plot well over 100 kB, and a palette of
    64 colours shows no difference at this size.
    """
    import io

    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plot.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = Path(path).stat().st_size
    print(f"  {shown(path)}: {size / 1000:.0f} kB", flush=True)
    if size > PICTURE_LIMIT:
        print(f"  note: {shown(path)} is over {PICTURE_LIMIT // 1000} kB")


def in_corner_order(runs, corners):
    order = {corner: index for index, corner in enumerate(corners)}
    return sorted(runs, key=lambda run: (order.get(run.corner, len(order)), run.sample or 0))


def corner_colours(corners):
    palette = ["tab:green", "tab:blue", "tab:red", "tab:orange", "tab:purple", "tab:brown"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def plot_rn_code(runs, corners, limit, path):
    """Small-signal Rn against code, transistors solid and the model dashed."""
    plot, figure, axis = new_figure()
    colours = corner_colours(corners)
    labelled = set()
    for run in in_corner_order(runs, corners):
        codes, rn = curve(run.figures, SMALL_SIGNAL)
        if not codes:
            continue
        label = run.corner if run.corner not in labelled else None
        labelled.add(run.corner)
        axis.plot(codes, rn, color=colours.get(run.corner, "grey"), linewidth=0.8, alpha=0.7, label=label)
        codes, rn = curve(run.figures, MODEL_SMALL_SIGNAL)
        if codes:
            label = f"{run.corner}, model" if f"{run.corner} model" not in labelled else None
            labelled.add(f"{run.corner} model")
            axis.plot(codes, rn, color=colours.get(run.corner, "grey"), linewidth=0.8, linestyle="--", label=label)
    if limit is not None:
        axis.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("CODE")
    axis.set_ylabel("Rn at 16 MHz (ohm)")
    axis.set_xlim(0, 31)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(plot, figure, path)


def plot_rn_amplitude(runs, corners, path):
    """Large-signal Rn against XI amplitude at each run's reference code."""
    plot, figure, axis = new_figure()
    colours = corner_colours(corners)
    labelled = set()
    for run in in_corner_order(runs, corners):
        amplitudes, rn = curve(run.figures, LARGE_SIGNAL)
        if not amplitudes:
            continue
        label = run.corner if run.corner not in labelled else None
        labelled.add(run.corner)
        axis.plot(amplitudes, rn, color=colours.get(run.corner, "grey"), marker="o", markersize=3,
                  linewidth=0.8, alpha=0.7, label=label)
    axis.axhline(crystal.RM, color="black", linewidth=0.6, linestyle=":")
    axis.set_xscale("log")
    axis.set_xticks([10, 20, 30, 50, 100, 200], labels=["10", "20", "30", "50", "100", "200"])
    axis.set_xlabel("XI amplitude (mV)")
    axis.set_ylabel("Rn at 16 MHz (ohm)")
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=8, loc="upper right")
    save(plot, figure, path)


def plot_search(runs, corners, path):
    """XI at each strobe of the search, code by code from 31."""
    plot, figure, axis = new_figure()
    colours = corner_colours(corners)
    labelled = set()
    for run in in_corner_order(runs, corners):
        if not run.steps:
            continue
        colour = colours.get(run.corner, "grey")
        label = run.corner if run.corner not in labelled else None
        labelled.add(run.corner)
        codes = [step[0] for step in run.steps]
        levels = [max(step[1], 1e-4) for step in run.steps]
        axis.plot(codes, levels, color=colour, linewidth=0.7, alpha=0.7, label=label)
        failed = [(code, level) for (code, _, detected), level in zip(run.steps, levels) if not detected]
        if failed:
            axis.plot(*zip(*failed), color=colour, marker="x", linestyle="none", markersize=5)
        if "trip_xi_mv" in run.figures:
            axis.plot([min(codes), max(codes)], [run.figures["trip_xi_mv"]] * 2, color=colour,
                      linewidth=0.4, linestyle=":")
    axis.set_yscale("log")
    axis.set_xlim(31.5, min([step[0] for run in runs for step in run.steps] + [31]) - 1.5)
    axis.set_xlabel("CODE at the step (the search runs from 31 downwards)")
    axis.set_ylabel("XI at the strobe (mV)")
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=8, loc="lower left")
    save(plot, figure, path)


def plot_wake(table, figures, path):
    """Motional current and XI over the 300-cycle whole-circuit run."""
    plot, figure, axes = new_figure(2)
    cycles = (table["time"] - table["time"][0]) * crystal.FS
    axes[0].plot(cycles, table[crystal.MOTIONAL] * 1e6, linewidth=0.3, color="tab:blue")
    axes[0].set_ylabel("motional current (uA)")
    axes[1].plot(cycles, table["v(xi)"], linewidth=0.3, color="tab:green", label="XI")
    if "v(xo)" in table:
        axes[1].plot(cycles, table["v(xo)"], linewidth=0.3, color="tab:orange", label="XO")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("crystal cycles")
    for line in axes[1].legend(fontsize=8, loc="upper right").get_lines():
        line.set_linewidth(1.5)
    words = []
    if "searched_code" in figures:
        words.append(f"code {number(figures['searched_code'])}")
    if "envelope_ratio" in figures:
        words.append(f"envelope ratio {figures['envelope_ratio']:.5f}")
    if "margin_ohm" in figures:
        words.append(f"margin {figures['margin_ohm']:.0f} ohm")
    axes[0].set_title(", ".join(words), fontsize=9)
    for axis in axes:
        axis.grid(linewidth=0.3)
    save(plot, figure, path)


def plot_mode_change(table, vdd, path):
    """XI and XO through HPM, the mode quench, LPM and back, with the logic's state shaded."""
    plot, figure, axes = new_figure(2)
    time = table["time"] * 1e6
    state = table["state_word"].round().astype(int)
    for name, colour in (("v(xi)", "tab:green"), ("v(xo)", "tab:orange")):
        axes[0].plot(time, table[name], linewidth=0.3, color=colour, label=name[2:-1].upper())
    axes[0].set_ylabel("V")
    for line in axes[0].legend(fontsize=8, loc="center", bbox_to_anchor=(0.6, 0.5)).get_lines():
        line.set_linewidth(1.5)
    axes[1].plot(time, table[crystal.MOTIONAL] * 1e3, linewidth=0.3, color="tab:blue")
    axes[1].set_ylabel("motional current (mA)")
    axes[1].set_xlabel("time (us)")

    # Shade the mode quench and LPM from the packed HPE, LPE and QUENCH bits
    spans = {
        "HPM": (((state & 4) > 0) & ((state & 1) == 0), None),
        "mode quench": (((state & 4) > 0) & ((state & 1) > 0), "tab:red"),
        "LPM": ((state & 2) > 0, "tab:purple"),
    }
    for name, (inside, colour) in spans.items():
        edges = np.flatnonzero(np.diff(inside.astype(int))) + 1
        bounds = ([0] if inside[0] else []) + list(edges) + ([len(inside) - 1] if inside[-1] else [])
        for begin, end in zip(bounds[::2], bounds[1::2]):
            if colour:
                for axis in axes:
                    axis.axvspan(time[begin], time[end], color=colour, alpha=0.08, linewidth=0)
            # Label only spans of a microsecond or more, which leaves out the reset state's quench
            if time[end] - time[begin] >= 1.0:
                axes[0].text((time[begin] + time[end]) / 2, vdd * 1.02, name, ha="center", fontsize=8)
    axes[0].set_ylim(top=vdd * 1.12)
    for axis in axes:
        axis.grid(linewidth=0.3)
    save(plot, figure, path)


# Mode-change picture

def leaves_commit(cells_file, config=CONFIG):
    """Commit of spice/ whose leaf blocks all appear in a run's cells.spice, or None."""
    library = tomllib.loads(read_text(config)).get("library", {})
    cells = read_text(cells_file)
    for leaf in library.get("cells", []):
        if read_text(ROOT / "spice" / f"{leaf}.spice").strip() not in cells:
            return None
    return git("log", "-1", "--format=%h", "--", "spice")


def replot_mode_change(folder, picture=MODE_CHANGE_PICTURE, source=MODE_CHANGE_SOURCE):
    """Redraw the tt mode-change plot from a make mode-change run and record where it came from."""
    from . import measure

    folder = Path(folder)
    table_file = folder / "mode_change.txt"
    columns = ["time", "v(xi)", "v(xo)", crystal.MOTIONAL, "state_word"]
    print(f"reading {table_file}", flush=True)
    try:
        table = measure.read_table(table_file, columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", read_text(folder / "mode_change.sp"), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{folder / 'mode_change.sp'}: no vdd parameter")
    picture.parent.mkdir(parents=True, exist_ok=True)
    plot_mode_change(table, float(match.group(1)), picture)

    # Record the run beside the picture
    finished = datetime.datetime.fromtimestamp(table_file.stat().st_mtime, datetime.timezone.utc)
    commit = leaves_commit(folder / "cells.spice") if (folder / "cells.spice").is_file() else None
    blocks = (f"every leaf block of the run matches spice/ at commit {commit}" if commit
              else "the run's blocks were not matched with spice/")
    source.write_text(
        f"# Generated by scripts/datasheet.py --mode-change, the source of {picture.name}\n"
        f"command = make mode-change CORNER=tt\n"
        f"finished = {finished:%Y-%m-%d %H:%M} UTC\n"
        f"blocks = {blocks}\n"
    )
    print(f"  {shown(source)}", flush=True)


def read_source(path=MODE_CHANGE_SOURCE):
    if not Path(path).is_file():
        return None
    entries = {}
    for line in read_text(path).splitlines():
        if "=" in line and not line.startswith("#"):
            key, _, value = line.partition("=")
            entries[key.strip()] = value.strip()
    return entries


# Document

STATE_WORDS = {
    "Init": ("RST_N low", "while RST_N is low, then 1", "both gm off, quench switch closed"),
    "HighPower": ("HP = 1 from any state, or LOAD with HP = 1", "while HP = 1", "HPM: gm_hpm on"),
    "ModeQuench": ("HP falls, the first cycle after reset with HP = 0, or LOAD with HP = 0 in Init, HighPower or "
                   "ModeQuench", "{MODE_QUENCH_CYCLES}", "gm_hpm off, quench switch closed"),
    "StepQuench": ("START with HP = 0 in an LPM state, a mode quench without a valid code, or DET = 1 at a step",
                   "{QUENCH_CYCLES}", "both gm off, quench switch closed, detector on"),
    "Dwell": ("end of a step quench", "{DWELL_CYCLES}", "gm_lpm on at the step's code, detector on"),
    "Strobe": ("end of the dwell", "1", "DET_CLK high, the latch decides"),
    "Decide": ("after the strobe", "1", "DET read"),
    "Hold": ("DET = 0 at a step (code + 2), a mode quench with a valid code, LOAD with HP = 0 in an LPM state, or a "
             "FAULT (code 31)",
             "until HP, START or LOAD", "LPM: gm_lpm on at the held code, detector on until the first DET = 1"),
    "ClockStop": ("START, or a mode quench without a valid code, while CLK_EN is high",
                  "until the divider stops, at most {STOP_CYCLES}", "LPM at code 31, CLK_OK low, the divider ends its period"),
}

PIN_WORDS = {
    "VDD": ("supply", "{vdd_low} to {vdd_high} V", "supply"),
    "VSS": ("supply", "0 V", "ground"),
    "XI": ("analog", "{xi_level}", "crystal input, 4 pF of pad and trace in the benches"),
    "XO": ("analog", "{xo_level}", "crystal output, 4 pF of pad and trace in the benches"),
    "IBHP": ("analog in", "{ibhp} sunk", "HPM bias, opened and clamped to VSS while gm_hpm is off{ibhp_measured}"),
    "IREF": ("analog in", "{iref} sunk", "DAC reference, opened and clamped to VSS while LPE is low{iref_measured}"),
    "VTHP": ("analog in", "VDD", "detector threshold, upper"),
    "VTHN": ("analog in", "VDD - {vthn_offset}", "detector threshold, lower"),
    "HPE": ("input", "0 or VDD", "HPM enable (gm_hpm and load_bank)"),
    "LPE": ("input", "0 or VDD", "LPM enable (gm_lpm and bias_dac)"),
    "QUENCH": ("input", "0 or VDD", "quench switch from XI to XO, which also turns gm_hpm off"),
    "CODE": ("input", "0 or VDD", "LPM bias code, CODE4 the most significant bit"),
    "DET_EN": ("input", "0 or VDD", "detector enable"),
    "DET_CLK": ("input", "0 or VDD", "latch strobe"),
    "DET": ("output", "0 or VDD", "1 when XI exceeded the threshold at the last strobe"),
}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def figure_of(rows, figure):
    return next((row for row in rows if row["figure"] == figure), None)


class Datasheet:
    """Everything the document needs from one run folder and the project."""

    def __init__(self, run_folder, output):
        self.run_folder = Path(run_folder)
        self.output = Path(output)
        self.plots = self.output / "plots"
        spec = self.run_folder / "spec"
        self.report = read_report(self.run_folder / "report.json")
        self.values = read_values(spec / "values.csv")
        self.status = read_status_table(spec / "table.md")
        self.config = read_config()
        self.corners = [corner["name"] for corner in self.config["corners"]]
        self.runs = read_runs(spec, self.corners)
        self.rows = self.config["rows"]
        self.extracted = extracted_blocks(self.run_folder)
        self.commit, self.commit_note = design_commit(self.run_folder, self.report["inputs"])
        print(f"run {shown(self.run_folder)}: {len(self.values)} values, {len(self.runs)} bench runs, "
              f"verdict {self.report['verdict']}", flush=True)

    # Run naming
    def run_name(self):
        text = f"the sign-off run of {self.report['date']} (`signoff run signoff/winxo.toml`, verdict {self.report['verdict']})"
        if self.commit:
            text += f" at commit {self.commit} ({self.commit_note})"
        else:
            text += f", whose commit is not recorded ({self.commit_note})"
        return text

    def first_line(self):
        commit = f"at commit {self.commit}" if self.commit else "whose commit is not recorded"
        return (f"*Generated by scripts/datasheet.py (`make datasheet`) from `signoff run signoff/winxo.toml` {commit}, "
                f"run on {self.report['date']}. Edit the generator, not this file.*")

    def netlist_sentence(self):
        if not self.extracted:
            return "In that run every block is a schematic with estimated wire loads."
        verb = "is its extracted layout" if len(self.extracted) == 1 else "are their extracted layouts"
        return (f"In that run {listing(self.extracted)} {verb}, and the other blocks are schematics with estimated "
                "wire loads.")

    def typical(self, figure):
        row = figure_of(self.rows, figure)
        found = spread(row_values(self.values, row["name"])) if row else None
        return (found["typical"], row.get("unit", "")) if found and found["typical"] is not None else (None, "")

    # Sections
    def introduction(self):
        return (
            "# Winxo datasheet\n\n"
            "Winxo is a dual-mode 16 MHz crystal-oscillator core for IHP SG13G2. It is the reference clock and the "
            "sleep clock of a Bluetooth Low Energy radio. In high-performance mode (HPM) a one-stage Pierce gm "
            "(gm_hpm) drives the crystal with 6 pF of cap_cmim load on each node. In low-power mode (LPM) the load "
            "bank is disconnected and a three-stage common-source gm (gm_lpm) with rhigh loads keeps the crystal "
            "running on a few microamps. When you first enter LPM, a search logic trims the LPM bias through a "
            "five-bit DAC to the lowest code that still starts the crystal, plus two codes of guard. Every device is "
            "sg13_lv. The block diagram is at the top of the README.\n"
        )

    def characteristics(self):
        corner_names = self.corners
        header = ["Row", "Figure", "Limit", "Min", "Typ (tt)", "Max", "Corners", "From", "Status"]
        parts = [
            "## Characteristics\n",
            f"Every figure in this section comes from {self.run_name()}. {self.netlist_sentence()} Min and max are taken over "
            "every corner and mismatch sample that the row asks for. Typ is the tt run, or the median of the tt "
            "samples where the row runs mismatch samples. From says whether a figure comes from the model, the "
            "schematic or the extracted layout, and Status is the sign-off table's own word. A row without values "
            "was not measured in that run.\n",
        ]
        if self.extracted and any("on the schematic" in entry.get("Status", "") for entry in self.status.values()):
            parts[-1] += (f"Note that the sign-off table says \"on the schematic\" for a run in which any block is a "
                          f"schematic, although {listing(self.extracted)} "
                          f"{'was' if len(self.extracted) == 1 else 'were'} simulated from the extracted layout in "
                          "every bench of the run.\n")
            parts[-1] = parts[-1].replace(" run.\nNote", " run. Note")
        for title, own in (("Rows of the specification", False), ("Rows of the project", True)):
            lines = []
            for row in (row for row in self.rows if row["own"] == own):
                values = row_values(self.values, row["name"])
                found = spread(values)
                name = f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "")
                entry = self.status.get(row.get("about", row["name"])) or self.status.get(row["name"])
                status = entry["Status"] if entry else "not in the run's table"
                if found:
                    cells = [number(found["min"]), number(found["typical"]) or "not run at tt", number(found["max"])]
                else:
                    cells = ["", "not measured in this run", ""]
                unit = row.get("unit", "")
                cells = [with_unit(float(cell), unit) if cell and cell[0] in "-0123456789" else cell for cell in cells]
                lines.append([name, row.get("about", ""), limit_text(row), *cells,
                              corners_text(row, corner_names), source_text(row, values, self.extracted) or "not measured", status])
            parts.append(f"### {title}\n\n" + table(header, lines) + "\n")

        corner_rows = [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                        corner.get("res", "typical")] for corner in self.config["corners"]]
        parts.append("### Corners\n\n" + table(["Corner", "Process", "VDD", "Temperature", "rhigh, cap_cmim"], corner_rows) + "\n")
        return "\n".join(parts)

    def states(self):
        names, outputs, parameters = logic_states()
        hpm_current, hpm_unit = self.typical("idd_hpm.idd_ua")
        lpm_current, lpm_unit = self.typical("wake.idd_lpm_ua")
        loads = load_capacitances(self.runs)
        rows = []
        for state in names:
            if state not in STATE_WORDS:
                raise DatasheetError(f"state {state} of the search logic has no description")
            entered, cycles, running = STATE_WORDS[state]
            levels = [str(int(state in outputs[name])) for name in ("hpe", "lpe", "quench")]
            current = "not measured"
            if state == "HighPower" and hpm_current is not None:
                current = f"{with_unit(hpm_current, hpm_unit)} (schematic)"
                total = [run.figures["idd_total_ua"] for run in self.runs
                         if run.bench == "idd_hpm" and run.corner == "tt" and run.sample is None
                         and "idd_total_ua" in run.figures]
                if total:
                    current += f", {with_unit(total[-1], 'uA')} with the IBHP pin current"
            if state == "Hold" and lpm_current is not None:
                current = f"{with_unit(lpm_current, lpm_unit)} ({listing(self.extracted) or 'no block'} extracted)"
            bank = state in outputs["hpe"]
            mode = "hpm" if bank else "lpm"
            load = "bank, 6 pF cap_cmim" if bank else "bank open"
            if loads[mode] and state in ("HighPower", "Hold"):
                load += f", CL {range_text(loads[mode], 2, 'pF')} (model)"
            rows.append([state, entered, cycles.format(**parameters), *levels, running, current, load])
        search_time = 32 * (parameters["QUENCH_CYCLES"] + parameters["DWELL_CYCLES"] + 2) * 1e-6
        return (
            "## Operation\n\n"
            "You select the mode with HP, which the search logic (xo_search, clocked at 1 MHz) turns into the core's "
            "enables. HP = 1 gives HPM at once. When HP falls, the logic damps the crystal through the quench switch "
            f"for {parameters['MODE_QUENCH_CYCLES']} cycles with the bank still connected, then opens the bank and "
            "enables gm_lpm at the held code, so the crystal keeps running through the change. If no code is held "
            "yet, it searches first. START clears the held code and searches again. LOAD takes LOAD_CODE to HOLD, "
            "at once in an LPM state and through the whole mode quench where the bank may carry the HPM swing "
            "(after reset, in HPM or in the mode quench). Reset is the quench state, with the bank connected and "
            "both gm off, because it can arrive while HPM runs. HOLD and FAULT are outputs of the logic, and FAULT is "
            "raised when the crystal does not start at code 31 or the detector holds DET = 1 down to code 0.\n\n"
            "The table gives each state of the logic with the enables that it drives (from rtl/xo_search.sv), what "
            "runs in the core, its supply current at tt in this run and the load on each crystal node. Cycles are "
            "clock cycles.\n\n"
            + table(["State", "Entered on", "Cycles", "HPE", "LPE", "QUENCH", "Core", "Current at tt", "Load"], rows)
            + "\n\n"
            f"A search steps from code 31 downwards. Each step quenches the crystal for {parameters['QUENCH_CYCLES']} "
            f"cycles, releases it at the step's code, waits {parameters['DWELL_CYCLES']} cycles and strobes the "
            "detector. A code passes when the crystal grows past the detector's threshold within the dwell, that is "
            "when its Rn exceeds a boundary Rb set by the crystal, the dwell and the start level. The logic holds the "
            f"first failing code plus two. A full search takes at most {search_time * 1e3:.0f} ms.\n"
        )

    def search_section(self):
        search_runs = runs_of(self.runs, "search")
        parts = ["### Search at each corner\n"]
        if not search_runs:
            parts.append("The search bench was not run in this run, so no search figure was measured.\n")
            return "\n".join(parts)
        source = source_text({"figure": "search.rn_lpm_ohm"}, row_values(self.values, "rn_lpm"), self.extracted) or "transistors"
        parts.append(
            f"The search bench sweeps Rn against code on transistors ({source}), measures the detector's trip "
            "amplitude, the start level at a release and the pass boundary Rb, then runs the search as an envelope "
            "simulation at the crystal's true Q and gives Rn on transistors at the searched code. c200 is the lowest "
            "code meeting 200 ohm, and the window is (Rn(c200 - 2), Rn(c200 + 2)], in which Rb must lie. Ranges are "
            "over the mismatch samples of each corner.\n"
        )
        has_model = any(name in run.figures for run in search_runs for name in MODEL_SEARCHED + ("model_error_pct",))
        header = ["Corner", "Runs", "c200", "Searched code", "Rn at the searched code (ohm)", "Trip (mV of XI)",
                  "Start level (uV)", "Rb (ohm)", "Window low (ohm)", "Window high (ohm)", "XI at HOLD (mV)"]
        if has_model:
            header += ["Model's code", "Model error (%)"]
        rows = []
        for corner in self.corners:
            runs = runs_of(search_runs, "search", corner)
            if not runs:
                rows.append([corner, "none"] + ["not measured"] * (len(header) - 2))
                continue
            samples = sum(run.sample is not None for run in runs)
            count = ("nominal" if len(runs) > samples else "") + (" and " if len(runs) > samples and samples else "")
            count += f"{samples} samples" if samples else ""
            row = [corner, count, range_text(figure_range(runs, "c200")),
                   range_text(figure_range(runs, "searched_code")), range_text(figure_range(runs, "rn_lpm_ohm"), 1),
                   range_text(figure_range(runs, "trip_xi_mv"), 1), range_text(figure_range(runs, "start_level_uv"), 2),
                   range_text(figure_range(runs, "rb_ohm"), 1), range_text(figure_range(runs, "window_low_ohm"), 1),
                   range_text(figure_range(runs, "window_high_ohm"), 1), range_text(figure_range(runs, "hold_xi_mv"), 2)]
            if has_model:
                model_code = next((figure_range(runs, name) for name in MODEL_SEARCHED if figure_range(runs, name)), None)
                row += [range_text(model_code), range_text(figure_range(runs, "model_error_pct"), 3)]
            rows.append(row)
        parts.append(table(header, rows) + "\n")
        if not has_model:
            parts.append("The run prints no model figure in the search bench (model Rn, the model's searched code "
                         "and its error against the transistors), so these were not measured in this run.\n")

        # Plots of the search bench
        self.plots.mkdir(parents=True, exist_ok=True)
        rn_row = figure_of(self.rows, "search.rn_lpm_ohm")
        if any(curve(run.figures, SMALL_SIGNAL)[0] for run in search_runs):
            plot_rn_code(search_runs, self.corners, rn_row.get("min") if rn_row else None, self.plots / "rn_code.png")
            model = " Dashed lines are the model's." if any(curve(run.figures, MODEL_SMALL_SIGNAL)[0] for run in search_runs) \
                else " The run holds no model Rn, so only the transistors are drawn."
            parts.append(f"![Rn against code]({relative(self.plots / 'rn_code.png', self.output)})\n\n"
                         "Small-signal Rn near 16 MHz against CODE, one line for each corner and sample, with the "
                         f"200 ohm row dotted.{model}\n")
        if any(curve(run.figures, LARGE_SIGNAL)[0] for run in search_runs):
            plot_rn_amplitude(search_runs, self.corners, self.plots / "rn_amplitude.png")
            parts.append(f"![Rn against amplitude]({relative(self.plots / 'rn_amplitude.png', self.output)})\n\n"
                         "Rn against the XI amplitude at c200 of each run, from a sinusoidal motional current, with "
                         "the crystal's 42.5 ohm dotted. The crystal settles where Rn falls to Rm.\n")
        if any(run.steps for run in search_runs):
            plot_search(search_runs, self.corners, self.plots / "search_steps.png")
            parts.append(f"![Search steps]({relative(self.plots / 'search_steps.png', self.output)})\n\n"
                         "XI at each strobe of the search (model envelope at true Q on transistor Rn), one line for "
                         "each corner and sample. A cross marks the step whose DET is 0, and the dotted lines are the "
                         "trip amplitudes.\n")
        else:
            parts.append("The run prints no search steps, so the search's envelope is not drawn.\n")
        return "\n".join(parts)

    def crystal_section(self):
        loads = load_capacitances(self.runs)
        parts = [
            "## Crystal\n",
            "The benches use one crystal, the specification's bench model, and every figure above holds for it.\n",
            table(["Parameter", "Value"], [
                ["Series resonance", f"{crystal.FS / 1e6:g} MHz"],
                ["Motional capacitance Cm", f"{crystal.CM * 1e15:g} fF"],
                ["Motional inductance Lm", f"{crystal.LM * 1e3:.2f} mH"],
                ["Motional resistance Rm", f"{crystal.RM:g} ohm"],
                ["Shunt capacitance C0", f"{crystal.C0 * 1e12:g} pF"],
                ["Pad and trace, each node", f"{crystal.CPAD * 1e12:g} pF"],
            ]) + "\n",
        ]

        # Load capacitance of each mode
        if loads["hpm"] or loads["lpm"]:
            text = ", ".join(f"{range_text(loads[mode], 2, 'pF')} in {mode.upper()}" for mode in ("hpm", "lpm") if loads[mode])
            parts.append(f"The load capacitance that the crystal sees (series value of the two node capacitances, "
                         f"model bench on the extracted netlist) is {text} over the corners.")
            missing = [mode.upper() for mode in ("hpm", "lpm") if not loads[mode]]
            if missing:
                parts[-1] += f" The load capacitance in {listing(missing)} was not measured in this run."
            parts[-1] += "\n"
        else:
            parts.append("The load capacitance of each mode was not measured in this run, because it holds no model "
                         "bench. Note that the load is not the bank's 6 pF, because the pads and the core add to each "
                         "node and the crystal sees the two nodes in series.\n")

        # Largest motional resistance
        lines = []
        for figure, mode in (("search.rn_lpm_ohm", "LPM at the held code"), ("rn_hpm.rn_ohm", "HPM")):
            row = figure_of(self.rows, figure)
            found = spread(row_values(self.values, row["name"])) if row else None
            if not row or "min" not in row:
                continue
            ratio = row["min"] / crystal.RM
            if found:
                lines.append([mode, f"{number(row['min'])} ohm", f"{ratio:.2f}", f"{found['min']:.1f} ohm ({found['min_where']})",
                              f"{found['min'] / ratio:.1f} ohm"])
            else:
                lines.append([mode, f"{number(row['min'])} ohm", f"{ratio:.2f}", "not measured in this run", "not measured"])
        parts.append(
            "The specification asks for a negative resistance of at least 200 ohm in LPM and 250 ohm in HPM with its "
            f"{crystal.RM:g} ohm crystal, that is a ratio of Rn to Rm of 4.71 and 5.88. To keep that ratio with "
            "another crystal, its motional resistance must be at most the worst Rn of the run divided by the ratio:\n\n"
            + table(["Mode", "Row", "Rn / Rm", "Worst Rn in the run", "Largest Rm"], lines) + "\n"
        )

        # Drive level in HPM, from the model bench or else from the idd_hpm deck and the README
        settled = settled_drive(self.runs)
        readme = drive = None
        if not settled:
            readme = readme_hpm_amplitude()
            drive = drive_level(self.runs, readme)
        if settled:
            worst = max(settled, key=lambda corner: settled[corner]["power_uw"])
            typical = settled.get("tt", settled[worst])
            parts.append(f"In HPM the crystal settles where the large-signal Rn of gm_hpm falls to Rm. At tt XI then "
                         f"swings by {typical['amplitude_mv']:.0f} mV with {typical['current_ua']:.0f} uA (peak) of "
                         f"motional current, which drives the crystal at {typical['power_uw']:.2f} uW (Rm I^2 / 2), "
                         f"and the highest drive over the corners is {settled[worst]['power_uw']:.2f} uW at {worst} "
                         "(model bench, schematic). Your crystal must be rated for this drive level.\n")
        elif drive and drive["origin"] == "run":
            parts.append(f"In HPM at tt the crystal swings XI by {drive['amplitude_mv']:.0f} mV (idd_hpm bench, "
                         f"schematic), which takes {drive['current_ua']:.0f} uA (peak) of motional current and drives the "
                         f"crystal at {drive['power_uw']:.2f} uW (Rm I^2 / 2). Your crystal must be rated for this "
                         "drive level.\n")
        elif drive:
            parts.append(f"The run gives no settled HPM amplitude. The README's mode-change table records "
                         f"{drive['amplitude_mv']:.0f} mV on XI in HPM at tt (make mode-change CORNER=tt), which with the "
                         f"run's idd_hpm transimpedance takes {drive['current_ua']:.0f} uA of motional current and drives "
                         f"the crystal at {drive['power_uw']:.2f} uW.\n")
        elif readme is not None:
            parts.append(f"The run gives no HPM amplitude or idd_hpm bench, so the drive level was not measured in this "
                         f"run. The README's mode-change table records {readme:.0f} mV on XI in HPM at tt "
                         "(make mode-change CORNER=tt).\n")
        else:
            parts.append("The HPM drive level was not measured in this run.\n")

        # Pulling between the modes
        row = figure_of(self.rows, "model.pulling_ppm")
        found = spread(row_values(self.values, row["name"])) if row else None
        if found:
            parts.append(f"Going between the modes pulls the frequency by {number(found['min'])} to "
                         f"{number(found['max'])} ppm (model, series-resonance pulling equation).\n")
        else:
            parts.append("The pulling between the modes was not measured in this run.\n")
        return "\n".join(parts)

    def ports(self):
        pins = top_pins()
        references = bench_references()
        vdd = [corner["vdd"] for corner in self.config["corners"]]
        wake = [run for run in runs_of(self.runs, "wake", "tt") if run.sample is None]
        levels = {"xi_level": "crystal node", "xo_level": "crystal node", "ibhp_measured": "", "iref_measured": ""}
        if wake:
            table_file = wake[0].folder / "wake.txt"
            if table_file.is_file():
                data = self.wake_table(table_file)
                levels["xi_level"] = f"about {data['v(xi)'].mean():.2f} V in LPM at tt"
                if "v(xo)" in data:
                    levels["xo_level"] = f"about {data['v(xo)'].mean():.2f} V in LPM at tt"
            figures = wake[0].figures
            if "ibhp_pin_ua" in figures:
                levels["ibhp_measured"] = f" ({figures['ibhp_pin_ua'] * 1e3:.2g} nA in LPM at tt)"
            if "iref_pin_ua" in figures:
                levels["iref_measured"] = f" ({figures['iref_pin_ua'] * 1e3:.0f} nA in LPM at tt)"
        words = dict(levels, vdd_low=f"{min(vdd):g}", vdd_high=f"{max(vdd):g}",
                     ibhp=f"{references['ibhp'] * 1e6:g} uA", iref=f"{references['iref'] * 1e9:g} nA",
                     vthn_offset=f"{references['vthn_offset'] * 1e3:g} mV")
        rows, seen = [], set()
        for pin in pins:
            name = re.sub(r"\d+$", "", pin) if pin.startswith("CODE") else pin
            if name in seen:
                continue
            seen.add(name)
            if name not in PIN_WORDS:
                raise DatasheetError(f"pin {pin} of the top winxo has no description")
            direction, level, function = PIN_WORDS[name]
            label = "CODE[4:0]" if name == "CODE" else name
            rows.append([label, direction, level.format(**words), function.format(**words)])
        return (
            "## Ports\n\n"
            "The core's pins are those of the subcircuit winxo, in its order. The reference currents and thresholds "
            "are the levels that the benches apply, and the logic inputs come from the search logic through the "
            "kit's buffer cells.\n\n"
            + table(["Pin", "Direction", "Level", "Function"], rows)
            + "\n\nThe search logic takes CLK (1 MHz), RST_N, HP, START, LOAD, LOAD_CODE[4:0] and DET, and drives "
            "CODE, HPE, LPE, QUENCH, DET_EN, DET_CLK, HOLD and FAULT.\n"
        )

    def wake_table(self, path):
        from . import measure

        if not hasattr(self, "_wake_tables"):
            self._wake_tables = {}
        if path not in self._wake_tables:
            try:
                self._wake_tables[path] = measure.read_table(path, ["time", crystal.MOTIONAL, "v(xi)"])
            except measure.MeasureError as error:
                raise DatasheetError(str(error)) from None
        return self._wake_tables[path]

    def waveforms(self):
        parts = ["## Waveforms\n", "### Wake at the held code\n"]
        wake_runs = runs_of(self.runs, "wake")
        if not wake_runs:
            parts.append("The wake bench was not run in this run, so no whole-circuit figure was measured.\n")
        else:
            parts.append(
                "The wake bench runs the search, then 300 crystal cycles of the whole circuit with the search logic "
                "in HOLD (through d_cosim), the crystal preloaded at the amplitude that the search reached. The "
                "envelope ratio compares the motional current over the last tenth of the run with the first tenth, "
                "and the margin turns its slope into ohms (2 Lm d ln A / dt) beside the value that the block sweep "
                "expects.\n"
            )
            header = ["Corner", "Code", "Code held", "Envelope ratio", "Expected", "Margin (ohm)", "Expected (ohm)",
                      "LPM current (uA)", "IREF pin (uA)", "IBHP pin (uA)", "XI amplitude (mV)"]
            names = ["searched_code", "code_held", "envelope_ratio", "expected_ratio", "margin_ohm",
                     "expected_margin_ohm", "idd_lpm_ua", "iref_pin_ua", "ibhp_pin_ua", "xi_amplitude_mv"]
            digits = [None, None, 5, 5, 1, 1, 3, 3, 4, 2]
            rows = []
            for corner in self.corners:
                runs = runs_of(wake_runs, "wake", corner)
                rows.append([corner] + [range_text(figure_range(runs, name), digit) for name, digit in zip(names, digits)])
            parts.append(table(header, rows) + "\n")

            tt = [run for run in runs_of(wake_runs, "wake", "tt") if run.sample is None] or runs_of(wake_runs, "wake", "tt")
            table_file = tt[0].folder / "wake.txt" if tt else None
            if table_file and table_file.is_file():
                self.plots.mkdir(parents=True, exist_ok=True)
                plot_wake(self.wake_table(table_file), tt[0].figures, self.plots / "wake_tt.png")
                parts.append(f"![Wake at tt]({relative(self.plots / 'wake_tt.png', self.output)})\n\n"
                             "The motional current and the crystal nodes over the 300 cycles at tt.\n")
            else:
                parts.append("The run holds no waveform table of the wake bench at tt, so only its figures are "
                             "given above.\n")

        parts.append("### Mode change\n")
        source = read_source()
        if MODE_CHANGE_PICTURE.is_file() and source:
            parts.append(
                f"![Mode change at tt]({relative(MODE_CHANGE_PICTURE, self.output)})\n\n"
                "The whole core on the schematic at tt goes from HPM to LPM at the held code and back, with the search "
                "logic through d_cosim. HPM starts at the settled motional current that the model bench finds. The "
                "shaded spans are the mode quench and LPM. This run is not part of the sign-off run, because it takes "
                f"about 45 minutes of CPU time. It comes from `{source.get('command', 'an unnamed command')}`, "
                f"finished {source.get('finished', 'at an unrecorded time')}, "
                f"and {source.get('blocks', 'its blocks were not matched with spice/')}. "
                "The README (Mode changes) gives its figures at tt, slow_cold and fast_hot.\n"
            )
        else:
            parts.append("No mode-change plot is recorded (run `make mode-change CORNER=tt`, then "
                         "`scripts/datasheet.py --mode-change FOLDER`).\n")
        return "\n".join(parts)

    def temperature(self):
        share = WARM_RN["hot_ohm"] / WARM_RN["cold_ohm"]
        return (
            "## Temperature\n\n"
            "A held code keeps the bias that the search found at the temperature of the search, and Rn of gm_lpm "
            f"falls as the die warms. At tt and code {WARM_RN['code']} it falls from {WARM_RN['cold_ohm']:.0f} to "
            f"{WARM_RN['hot_ohm']:.0f} ohm between {WARM_RN['cold_temp']} and {WARM_RN['hot_temp']} C, to "
            f"{share:.2f} of its value (`make rn MODE=lpm CODE={WARM_RN['code']} CORNER=tt` with and without "
            f"`TEMP={WARM_RN['hot_temp']}`, schematic), which is "
            f"{'below' if WARM_RN['hot_ohm'] < 200 else 'above'} the 200 ohm that the specification asks for. The "
            "guard of two codes does not cover such a change, so you should search again (pulse START in LPM) after "
            "a large rise in temperature.\n"
        )

    def layout(self):
        text = "## Layout\n\n"
        for cell in LAYOUT_CELLS:
            text += f"![{cell} layout]({relative(ROOT / 'layout' / f'{cell}.png', self.output)})\n\n"
        text += (f"The LPM blocks ({listing(LAYOUT_CELLS)}) are drawn by their own scripts in layout/ (`make gds`), "
                 "and each passes the kit's DRC and LVS in its own sign-off configuration. The README (Layout) gives "
                 "their sizes and the matching of each.")
        return text + "\n"

    def open_items(self):
        lines = pending_lines()
        if not lines:
            return "## Not yet met\n\nThe pending list of the sign-off configuration is empty.\n"
        return (
            "## Not yet met\n\n"
            "These rows and parts stand in the pending list of the sign-off configuration, quoted as listed there:\n\n"
            "```\n" + "\n".join(lines) + "\n```\n"
        )

    def write(self):
        self.output.mkdir(parents=True, exist_ok=True)
        sections = [self.first_line() + "\n", self.introduction(), self.characteristics(), self.states(),
                    self.search_section(), self.crystal_section(), self.ports(), self.waveforms(),
                    self.temperature(), self.layout(), self.open_items()]
        path = self.output / "datasheet.md"
        path.write_text("\n".join(sections))
        print(f"  {shown(path)}", flush=True)
        return path
