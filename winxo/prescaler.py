"""Prescaler periods against the modulus pattern of the slicer bench"""

import numpy as np

from . import measure

MC_DELAY = 125e-9
LEAST_PERIODS = 5


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def pattern(count):
    """MC after each PRE rising edge from reset, for the XNOR shift register of the bench."""
    bits = [0, 0, 0]
    levels = []
    for _ in range(count):
        bits = [1 - (bits[1] ^ bits[2]), bits[0], bits[1]]
        levels.append(bits[0])
    return levels


def edge_times(time, value, vdd, centres, rising):
    """10 to 90% time of each edge around the given mid-level crossings."""
    low = crossings(time, value, 0.1 * vdd, rising)
    high = crossings(time, value, 0.9 * vdd, rising)
    start, end = (low, high) if rising else (high, low)
    result = []
    for centre in centres:
        before = start[start <= centre]
        after = end[end >= centre]
        if not len(before) or not len(after):
            raise measure.MeasureError("PRE edge without its 10 or 90% crossing")
        result.append(after[0] - before[-1])
    return np.array(result)


def figures(time, clk, pre, mc, supply_a, vdd, settle, reset_release):
    """Ratio in each modulus, periods off the pattern, current and PRE's edges after `settle`."""
    # find the edges
    clk_rises = crossings(time, clk, vdd / 2, True)
    pre_rises = crossings(time, pre, vdd / 2, True)
    pre_falls = crossings(time, pre, vdd / 2, False)
    pre_rises = pre_rises[pre_rises > reset_release]
    if len(pre_rises) < 2 * LEAST_PERIODS:
        raise measure.MeasureError(f"only {len(pre_rises)} PRE rising edges after reset")

    # expected and measured MC at each PRE rising edge
    expected = pattern(len(pre_rises))
    sampled = np.interp(pre_rises + MC_DELAY, time, mc) > vdd / 2
    wrong = [index for index in range(len(pre_rises) - 1) if sampled[index] != expected[index]]
    if wrong:
        raise measure.MeasureError(f"MC differs from its pattern after PRE edge {wrong[0] + 1}, the bench is wrong")

    # count CLK cycles in each settled PRE period
    lengths = {0: [], 1: []}
    highs = []
    errors = 0
    counted = 0
    for index in range(len(pre_rises) - 1):
        start, end = pre_rises[index], pre_rises[index + 1]
        if start < settle:
            continue
        cycles = int(np.count_nonzero((clk_rises > start) & (clk_rises <= end)))
        fall = pre_falls[(pre_falls > start) & (pre_falls < end)]
        if len(fall) != 1:
            raise measure.MeasureError(f"PRE period at {start * 1e6:.3f} us has {len(fall)} falling edges")
        highs.append(int(np.count_nonzero((clk_rises > start) & (clk_rises <= fall[0]))))
        level = expected[index]
        lengths[level].append(cycles)
        if cycles != 8 + level:
            errors += 1
            print(f"prescaler: period at {start * 1e6:.3f} us is {cycles} cycles with MC {level}", flush=True)
        counted += 1
    for level in (0, 1):
        if len(lengths[level]) < LEAST_PERIODS:
            raise measure.MeasureError(f"only {len(lengths[level])} periods with MC {level}")
    print(f"prescaler: {counted} periods, {len(lengths[0])} with MC low and {len(lengths[1])} with MC high", flush=True)
    print(f"prescaler: PRE high for {min(highs)} to {max(highs)} CLK cycles", flush=True)

    # average supply over whole PRE periods
    first = pre_rises[pre_rises >= settle][0]
    last = pre_rises[-1]
    inside = (time >= first) & (time <= last)
    charge = np.trapezoid(supply_a[inside], time[inside])
    supply_ua = 1e6 * charge / (time[inside][-1] - time[inside][0])

    # PRE edges
    rises = pre_rises[pre_rises >= settle]
    falls = pre_falls[pre_falls >= settle]
    rise_ns = 1e9 * np.max(edge_times(time, pre, vdd, rises, True))
    fall_ns = 1e9 * np.max(edge_times(time, pre, vdd, falls, False))
    settled = time >= settle
    swing = (np.max(pre[settled]) - np.min(pre[settled])) / vdd

    return {"ratio_low": float(np.mean(lengths[0])), "ratio_high": float(np.mean(lengths[1])), "pattern_errors": errors,
            "prescaler_ua": supply_ua, "pre_high_cycles": float(np.mean(highs)), "pre_rise_ns": rise_ns,
            "pre_fall_ns": fall_ns, "pre_swing": float(swing)}
