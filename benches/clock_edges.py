#!/usr/bin/env python3
"""Missed edges and duty of the slicer's clock, and the prescaler's periods"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, measure, prescaler  # noqa: E402

FREQUENCY = 16e6
PERIOD = 1 / FREQUENCY

# Settled windows of benches/slicer.sp
HPM_WINDOW = (1e-6, 2e-6)
LPM_WINDOW = (12.5e-6, 14e-6)
LPM_50MV_WINDOW = (15e-6, 16e-6)
LPM_170MV_WINDOW = (17e-6, 18e-6)


def rising_crossings(time, value, level):
    """Times where value rises through level, interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_clean_edge(time, clock, supply, after):
    """First rising edge after a time that starts below 10% and reaches 90% of the supply."""
    for edge in rising_crossings(time, clock, 0.5 * supply):
        if edge <= after:
            continue
        before = (time > edge - PERIOD / 2) & (time < edge)
        after = (time > edge) & (time < edge + PERIOD / 2)
        if before.any() and after.any() and clock[before].min() < 0.1 * supply and clock[after].max() > 0.9 * supply:
            return edge
    raise measure.MeasureError("no clean rising edge of CLK16")


def missed_edges(time, reference, clock, supply):
    """Crystal cycles without a CLK16 rising edge, plus extra edges, from the first clean edge on.

    Each cycle's window is centred on the delay of the last matched edge, so a slow drift of the
    slicer's delay between modes is followed.
    """
    cycles = rising_crossings(time, reference, 0.0)
    if cycles.size < 2:
        raise measure.MeasureError("fewer than two crystal cycles in the reference")
    first = first_clean_edge(time, clock, supply, cycles[0])
    edges = rising_crossings(time, clock, 0.5 * supply)
    start = cycles[cycles <= first]
    delay = first - start[-1]
    missed = 0
    for cycle in cycles[cycles >= start[-1]]:
        centre = cycle + delay
        if centre + PERIOD / 2 > time[-1]:
            break
        inside = edges[(edges >= centre - PERIOD / 2) & (edges < centre + PERIOD / 2)]
        if inside.size == 0:
            missed += 1
        else:
            missed += inside.size - 1
            delay = inside[0] - cycle
    return missed


def duty(time, clock, supply, window):
    """Share of whole crystal periods in the window with CLK16 above half the supply, in percent."""
    periods = int((window[1] - window[0]) * FREQUENCY)
    if periods < 4:
        raise measure.MeasureError("duty window shorter than four periods")
    grid = np.linspace(window[0], window[0] + periods * PERIOD, periods * 400, endpoint=False)
    high = np.interp(grid, time, clock) > 0.5 * supply
    return 100.0 * np.mean(high)


def slowest_edge(time, clock, supply, start):
    """Longest 10 to 90% rise or fall time of CLK16 after a time, in seconds."""
    low, high = 0.1 * supply, 0.9 * supply
    slowest = 0.0
    for first, second in ((low, high), (high, low)):
        rising = first < second
        crossings_first = rising_crossings(time, clock if rising else -clock, first if rising else -first)
        crossings_second = rising_crossings(time, clock if rising else -clock, second if rising else -second)
        for start_time in crossings_first[crossings_first > start]:
            later = crossings_second[crossings_second > start_time]
            if later.size and later[0] - start_time < PERIOD / 2:
                slowest = max(slowest, later[0] - start_time)
    if slowest == 0.0:
        raise measure.MeasureError("no whole edge of CLK16")
    return slowest


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"clock_edges: reading {folder / 'slicer_edges.txt'}", flush=True)
    table = measure.read_table(folder / "slicer_edges.txt",
                               ["time", "reference", "clock", "supply", "pre_v", "mc_v", "prescaler_a"])
    time, reference, clock = table["time"], table["reference"], table["clock"]
    supply = float(np.median(table["supply"]))
    if time[-1] < LPM_170MV_WINDOW[1]:
        raise measure.MeasureError(f"run ends at {time[-1] * 1e6:.2f} us, before the last LPM window")
    print(f"missed_edges = {missed_edges(time, reference, clock, supply)}")
    print(f"duty_hpm_pct = {duty(time, clock, supply, HPM_WINDOW):.2f}")
    print(f"duty_lpm_pct = {duty(time, clock, supply, LPM_WINDOW):.2f}")
    print(f"duty_lpm_50mv_pct = {duty(time, clock, supply, LPM_50MV_WINDOW):.2f}")
    print(f"duty_lpm_170mv_pct = {duty(time, clock, supply, LPM_170MV_WINDOW):.2f}")
    print(f"edge_ns = {slowest_edge(time, clock, supply, HPM_WINDOW[0]) * 1e9:.2f}")

    # Prescaler periods on the slicer's own clock, after the first microsecond
    found = prescaler.figures(time, clock, table["pre_v"], table["mc_v"], table["prescaler_a"], supply, 1e-6, 0.2e-6)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "clock_edges")
