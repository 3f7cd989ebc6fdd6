"""Datasheet plots"""

import datetime
import io
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import crystal, measure

ROOT = Path(__file__).resolve().parent.parent
MODE_CHANGE_PICTURE = ROOT / "doc" / "plots" / "mode_change_tt.png"
MODE_CHANGE_SOURCE = ROOT / "doc" / "plots" / "mode_change_tt.txt"
WIDTH_PX, HEIGHT_PX, DPI = 800, 500, 100
PICTURE_LIMIT = 100_000
PALETTE = ["tab:green", "tab:blue", "tab:red", "tab:orange", "tab:purple", "tab:brown"]


def new_figure(rows=1):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, 1, sharex=True, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    return pyplot, figure, axes


def save(pyplot, figure, path):
    """Write a PNG of at most 64 colours, which keeps a dense plot of thin lines small."""
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = Path(path).stat().st_size
    print(f"  {Path(path).name}: {size / 1000:.0f} kB", flush=True)
    if size > PICTURE_LIMIT:
        print(f"  note: {Path(path).name} is over {PICTURE_LIMIT // 1000} kB")


def by_corner(runs, corners):
    """Runs in corner order, each with its colour and a label on its corner's first line."""
    order = {corner: index for index, corner in enumerate(corners)}
    labelled = set()
    for run in sorted(runs, key=lambda run: (order.get(run.corner, len(order)), run.sample or 0)):
        label = None if run.corner in labelled else run.corner
        labelled.add(run.corner)
        yield run, PALETTE[order.get(run.corner, 0) % len(PALETTE)], label


def finish(axis, xlabel, ylabel, legend="upper left"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=8, loc=legend)


def rn_code(runs, corners, limit, curve, small, model, path):
    """Small-signal Rn against code, transistors solid and the model dashed."""
    pyplot, figure, axis = new_figure()
    for run, colour, label in by_corner(runs, corners):
        axis.plot(*curve(run.figures, small), color=colour, linewidth=0.8, alpha=0.7, label=label)
        codes, rn = curve(run.figures, model)
        if codes:
            axis.plot(codes, rn, color=colour, linewidth=0.8, linestyle="--", label=label and f"{label}, model")
    if limit is not None:
        axis.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 31)
    finish(axis, "CODE", "Rn at 16 MHz (ohm)")
    save(pyplot, figure, path)


def rn_amplitude(runs, corners, curve, large, path):
    """Large-signal Rn against XI amplitude at each run's reference code."""
    pyplot, figure, axis = new_figure()
    for run, colour, label in by_corner(runs, corners):
        axis.plot(*curve(run.figures, large), color=colour, marker="o", markersize=3, linewidth=0.8, alpha=0.7,
                  label=label)
    axis.axhline(crystal.RM, color="black", linewidth=0.6, linestyle=":")
    axis.set_xscale("log")
    axis.set_xticks([10, 20, 30, 50, 100, 200], labels=["10", "20", "30", "50", "100", "200"])
    finish(axis, "XI amplitude (mV)", "Rn at 16 MHz (ohm)", "upper right")
    save(pyplot, figure, path)


def search_steps(runs, corners, path):
    """XI at each strobe of the search, code by code from 31, a cross where DET is 0."""
    pyplot, figure, axis = new_figure()
    for run, colour, label in by_corner([run for run in runs if run.steps], corners):
        codes = [step[0] for step in run.steps]
        levels = [max(step[1], 1e-4) for step in run.steps]
        axis.plot(codes, levels, color=colour, linewidth=0.7, alpha=0.7, label=label)
        failed = [(code, level) for (code, _, detected), level in zip(run.steps, levels) if not detected]
        if failed:
            axis.plot(*zip(*failed), color=colour, marker="x", linestyle="none", markersize=5)
        if "trip_xi_mv" in run.figures:
            axis.plot([min(codes), max(codes)], [run.figures["trip_xi_mv"]] * 2, color=colour, linewidth=0.4,
                      linestyle=":")
    axis.set_yscale("log")
    axis.set_xlim(31.5, min([step[0] for run in runs for step in run.steps] + [31]) - 1.5)
    finish(axis, "CODE at the step (the search runs from 31 downwards)", "XI at the strobe (mV)", "lower left")
    save(pyplot, figure, path)


def wake(table, title, path):
    """Motional current and the crystal nodes over the whole-circuit run."""
    pyplot, figure, axes = new_figure(2)
    cycles = (table["time"] - table["time"][0]) * crystal.FS
    axes[0].plot(cycles, table[crystal.MOTIONAL] * 1e6, linewidth=0.3, color="tab:blue")
    axes[0].set_ylabel("motional current (uA)")
    axes[0].set_title(title, fontsize=9)
    axes[0].grid(linewidth=0.3)
    for name, colour in (("v(xi)", "tab:green"), ("v(xo)", "tab:orange")):
        if name in table:
            axes[1].plot(cycles, table[name], linewidth=0.3, color=colour, label=name[2:-1].upper())
    finish(axes[1], "crystal cycles", "V", "upper right")
    save(pyplot, figure, path)


def mode_change(table, vdd, path):
    """XI and XO through HPM, the mode quench, LPM and back, with the logic's state shaded."""
    pyplot, figure, axes = new_figure(2)
    time = table["time"] * 1e6
    state = table["state_word"].round().astype(int)
    for name, colour in (("v(xi)", "tab:green"), ("v(xo)", "tab:orange")):
        axes[0].plot(time, table[name], linewidth=0.3, color=colour, label=name[2:-1].upper())
    axes[0].legend(fontsize=8, loc="center", bbox_to_anchor=(0.6, 0.5))
    axes[0].set_ylabel("V")
    axes[1].plot(time, table[crystal.MOTIONAL] * 1e3, linewidth=0.3, color="tab:blue")
    axes[1].set_ylabel("motional current (mA)")
    axes[1].set_xlabel("time (us)")

    # Shade the mode quench and LPM from the packed HPE (4), LPE (2) and QUENCH (1) bits
    spans = {"HPM": (((state & 4) > 0) & ((state & 1) == 0), None),
             "mode quench": (((state & 4) > 0) & ((state & 1) > 0), "tab:red"),
             "LPM": ((state & 2) > 0, "tab:purple")}
    for name, (inside, colour) in spans.items():
        edges = np.flatnonzero(np.diff(inside.astype(int))) + 1
        bounds = ([0] if inside[0] else []) + list(edges) + ([len(inside) - 1] if inside[-1] else [])
        for begin, end in zip(bounds[::2], bounds[1::2]):
            for axis in axes if colour else ():
                axis.axvspan(time[begin], time[end], color=colour, alpha=0.08, linewidth=0)
            # Label spans of a microsecond or more, which leaves out the reset state's quench
            if time[end] - time[begin] >= 1.0:
                axes[0].text((time[begin] + time[end]) / 2, vdd * 1.02, name, ha="center", fontsize=8)
    axes[0].set_ylim(top=vdd * 1.12)
    for axis in axes:
        axis.grid(linewidth=0.3)
    save(pyplot, figure, path)


def replot_mode_change(folder, picture=MODE_CHANGE_PICTURE, source_file=MODE_CHANGE_SOURCE):
    """Redraw the tt mode-change plot from a make mode-change run and record where it came from."""
    folder = Path(folder)
    table_file = folder / "mode_change.txt"
    print(f"reading {table_file}", flush=True)
    data = measure.read_table(table_file, ["time", "v(xi)", "v(xo)", crystal.MOTIONAL, "state_word"])
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", (folder / "mode_change.sp").read_text(), re.MULTILINE)
    if not match:
        raise measure.MeasureError(f"{folder / 'mode_change.sp'}: no vdd parameter")
    picture.parent.mkdir(parents=True, exist_ok=True)
    mode_change(data, float(match.group(1)), picture)

    # Record the run beside the picture, with the commit of spice/ when every leaf block matches it
    finished = datetime.datetime.fromtimestamp(table_file.stat().st_mtime, datetime.timezone.utc)
    cells = (folder / "cells.spice").read_text() if (folder / "cells.spice").is_file() else ""
    leaves = tomllib.loads((ROOT / "signoff" / "winxo.toml").read_text())["library"]["cells"]
    matched = cells and all((ROOT / "spice" / f"{leaf}.spice").read_text().strip() in cells for leaf in leaves)
    log = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", "spice"], capture_output=True,
                         text=True)
    commit = log.stdout.strip() if matched and log.returncode == 0 else None
    blocks = (f"every leaf block of the run matches spice/ at commit {commit}" if commit
              else "the run's blocks were not matched with spice/")
    source_file.write_text(f"# Generated by scripts/datasheet.py --mode-change, the source of {picture.name}\n"
                           f"command = make mode-change CORNER=tt\nfinished = {finished:%Y-%m-%d %H:%M} UTC\n"
                           f"blocks = {blocks}\n")


def read_source(path=MODE_CHANGE_SOURCE):
    if not Path(path).is_file():
        return None
    lines = (line.partition("=") for line in Path(path).read_text().splitlines() if "=" in line and not line.startswith("#"))
    return {key.strip(): value.strip() for key, _, value in lines}
