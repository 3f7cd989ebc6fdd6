"""Sleep-clock record measurement on made-up records"""

import numpy as np
import pytest

from winxo import crystal, measure, sleep_clock


def record(path, lost=False):
    """1300 crystal cycles with CLK16 in phase, and CLK32K of 488 then 489 cycles from cycle 100."""
    period = 1 / crystal.FS
    time = np.arange(0, 1300 * period, period / 40)
    phase = 2 * np.pi * crystal.FS * time
    clk16 = np.where(np.sin(phase - 0.5) > 0, 1.2, 0.0)
    if lost:
        clk16[(time > 600 * period) & (time < 601 * period)] = 0.0
    cycle = time / period
    edges = [100, 588, 1077]
    clk32k = np.zeros_like(time)
    for start, stop in zip(edges, edges[1:] + [1300]):
        clk32k[(cycle >= start + 0.25) & (cycle < start + 0.25 + 240)] = 1.2
    current = 3e-3 * np.sin(phase)
    columns = {"time": time, crystal.MOTIONAL: current, "idd_core": np.full_like(time, 3e-6),
               "idd_clock": np.full_like(time, 0.5e-6), "v(xi)": 0.6 + 0.08 * np.sin(phase), "v(clk16)": clk16,
               "v(clk32k_pin)": clk32k, "v(mc)": np.zeros_like(time)}
    names = ["time"] + sleep_clock.VECTORS
    lines = [" ".join(names)] + [" ".join(f"{columns[name][index]:.9e}" for name in names) for index in range(time.size)]
    path.write_text("\n".join(lines) + "\n")


def test_periods_and_currents(tmp_path):
    record(tmp_path / "sleep_clock.txt")
    figures = sleep_clock.measure_table(tmp_path / "sleep_clock.txt", 1300, 1.2)
    print(figures)
    assert figures["clk32k_periods"] == [488, 489]
    assert figures["clk16_missed"] == 0
    assert figures["idd_core_ua"] == pytest.approx(3.0)
    assert figures["idd_sleep_clock_ua"] == pytest.approx(3.5 + sleep_clock.DIVIDER_UA)
    assert figures["xi_amplitude_mv"] == pytest.approx(80, rel=1e-3)


def test_lost_clock_cycle(tmp_path):
    record(tmp_path / "sleep_clock.txt", lost=True)
    figures = sleep_clock.measure_table(tmp_path / "sleep_clock.txt", 1300, 1.2)
    assert figures["clk16_missed"] == 1
    assert figures["clk32k_periods"] == [488, 488]


def test_time_average_weighs_by_time():
    time = np.array([0.0, 0.1, 0.11, 0.12, 0.13, 1.0])
    value = np.array([1.0, 1.0, 5.0, 5.0, 1.0, 1.0])
    assert measure.time_average(time, value) < 1.2
    assert np.mean(value) > 2
