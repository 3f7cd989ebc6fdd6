"""Mode-change measurements on records with known answers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from winxo import circuit, crystal, measure, mode_change, spice, wake

BENCH = Path(__file__).resolve().parent.parent / "benches" / "mode_change.py"
OMEGA = 2 * math.pi * crystal.FS
QUENCH_RATE = 2e5
# LPM entry doubles the swing that the quench left
LPM_START = 2 * 0.3 * math.exp(-QUENCH_RATE * 2e-6)


def grid(stop, points=40):
    return np.arange(0, stop, 1 / (crystal.FS * points))


# Block envelope
def test_envelope_ignores_offset_and_drift():
    time = grid(5e-6)
    value = 0.1 * np.sin(OMEGA * time + 0.3) + 0.5 + 2e4 * time
    _, amplitudes = mode_change.envelope(time, value)
    print(f"envelope {amplitudes.min():.6f} to {amplitudes.max():.6f}")
    assert amplitudes == pytest.approx(0.1, rel=1e-3)


def test_envelope_follows_growth():
    time = grid(5e-6)
    rate = 2e5
    value = 0.01 * np.exp(rate * time) * np.cos(OMEGA * time)
    centres, amplitudes = mode_change.envelope(time, value)
    assert amplitudes == pytest.approx(0.01 * np.exp(rate * centres), rel=2e-3)


def test_envelope_leaves_out_blocks_with_events():
    time = grid(2e-6)
    step = 1.01e-6
    value = 0.1 * np.sin(OMEGA * time) - 0.5 * (time > step)
    _, plain = mode_change.envelope(time, value)
    centres, amplitudes = mode_change.envelope(time, value, events=[step])
    span = mode_change.BLOCK_CYCLES / crystal.FS
    assert abs(plain - 0.1).max() > 0.01
    assert amplitudes == pytest.approx(0.1, rel=1e-3)
    assert np.all(np.abs(centres - step) > span / 2)
    assert centres.size == plain.size - 1


def test_envelope_of_short_record_fails():
    with pytest.raises(measure.MeasureError):
        mode_change.envelope(grid(0.2e-6), np.zeros(grid(0.2e-6).size))


# Smallest amplitude inside a window, in both orders
@pytest.mark.parametrize("amplitudes, expected", [([3.0, 1.0, 2.0, 0.5], (1.0, 1.0)), ([1.0, 3.0, 2.0, 0.5], (1.0, 0.0))])
def test_smallest_inside_window(amplitudes, expected):
    centres = np.array([0.0, 1.0, 2.0, 3.0])
    assert mode_change.smallest(centres, np.array(amplitudes), 0.0, 2.5) == expected


def test_smallest_of_empty_window_fails():
    with pytest.raises(measure.MeasureError):
        mode_change.smallest(np.array([0.0, 1.0]), np.array([1.0, 2.0]), 5.0, 6.0)


def test_edges_in_order():
    time = np.arange(8.0)
    rises, falls = mode_change.edges(time, np.array([0, 1, 1, 0, 0, 1, 0, 0], dtype=bool))
    assert list(rises) == [1.0, 5.0]
    assert list(falls) == [3.0, 6.0]


# Deck includes
# Whole record
def synthetic_record(timeline, lpm_rate, hpm_rate):
    """HPM, mode quench, LPM and HPM again, with known envelopes and logic states."""
    quench, entry, back = 2e-6, 4e-6, 4e-6 + timeline.lpm_settle + timeline.lpm_window + 0.5e-6
    time = grid(back + timeline.hpm_settle + timeline.hpm_window)
    amplitude = np.select(
        [time < quench, time < entry, time < back],
        [0.3 + 0 * time, 0.3 * np.exp(-QUENCH_RATE * (time - quench)), LPM_START * np.exp(lpm_rate * (time - entry))],
        0.04 * np.exp(hpm_rate * (time - back)),
    )
    xi = 0.5 + amplitude * np.sin(OMEGA * time)
    state = np.select([time < 1e-8, time < quench, time < entry, time < back], [5, 4, 5, 10], 4)
    return {
        "time": time,
        "v(xi)": xi,
        "v(xo)": 1.0 - amplitude * np.sin(OMEGA * time),
        "v(xdut.xbank.plate_i)": np.where(time < entry, 0.0, xi - 0.5),
        "v(xdut.xbank.plate_o)": np.zeros_like(time),
        crystal.MOTIONAL: 1e-4 * amplitude * np.cos(OMEGA * time),
        "v(clk16)": np.where(np.cos(OMEGA * time - 1.0) > 0, 1.2, 0.0),
        "code_word": np.full_like(time, 12.0),
        "state_word": state.astype(float),
    }


def test_measure_run_on_known_record():
    timeline = mode_change.Timeline(lpm_settle=1e-6, lpm_window=4e-6, hpm_settle=1e-6, hpm_window=4e-6)
    lpm_rate, hpm_rate = 2e4, 5e4
    table = synthetic_record(timeline, lpm_rate, hpm_rate)
    figures = mode_change.measure_run(table, timeline, 1.2)
    for name in ("hpm_before_change_xi_mv", "xi_min_to_lpm_mv", "xi_min_to_hpm_mv", "lpm_ratio", "lpm_margin_ohm", "hpm_margin_ohm"):
        print(f"{name} = {figures[name]:.5f}")

    assert figures["hpm_before_change_xi_mv"] == pytest.approx(300, rel=1e-3)
    # The block that holds LPM entry is left out, so the smallest is the last one before it
    at = figures["xi_min_to_lpm_at_us"] * 1e-6
    assert at == pytest.approx(4e-6 - 1.5 * mode_change.BLOCK_CYCLES / crystal.FS, abs=1e-8)
    assert figures["xi_min_to_lpm_mv"] == pytest.approx(300 * math.exp(-QUENCH_RATE * (at - 2e-6)), rel=1e-3)
    back = 4e-6 + timeline.lpm_settle + timeline.lpm_window + 0.5e-6
    at = figures["xi_min_to_hpm_at_us"] * 1e-6
    assert 0 < at - back < 2 * mode_change.BLOCK_CYCLES / crystal.FS
    assert figures["xi_min_to_hpm_mv"] == pytest.approx(40 * math.exp(hpm_rate * (at - back)), rel=1e-3)
    assert figures["lpm_code"] == 12 and figures["lpm_hold"] == 1
    lpm_end = LPM_START * math.exp(lpm_rate * 5.5e-6)
    assert figures["xi_max_v"] == pytest.approx(0.5 + lpm_end, abs=2e-3)
    assert figures["plate_i_min_v"] == pytest.approx(-lpm_end, abs=2e-3)
    assert figures["lpm_margin_ohm"] == pytest.approx(2 * crystal.LM * lpm_rate, rel=0.02)
    assert figures["hpm_margin_ohm"] == pytest.approx(2 * crystal.LM * hpm_rate, rel=0.02)
    # The record's quench lasts 2 us rather than 320 clock cycles, and its LPM swing takes the plate
    # below -0.3 V
    assert mode_change.failures(figures, 12, 1.2) == [
        "plate_i reaches -0.449 V, below -0.3 V",
        "the mode quench lasted 2.0 cycles",
    ]
    assert "xo reaches 1.449 V, above VDD + 0.3 V" in mode_change.failures(figures, 12, 1.1)

    # TOP more than 0.3 V below XI or XO at one change, and just inside at the other
    figures.update(top_margin_to_lpm_v=-0.29, top_margin_to_hpm_v=-0.31)
    assert mode_change.failures(figures, 12, 1.2)[-1] == "TOP falls 0.310 V below XI or XO (top_margin_to_hpm_v)"
    assert len(mode_change.failures(figures, 12, 1.2)) == 3
    assert figures["clk16_lost_to_lpm"] == 0 and figures["clk16_lost_to_hpm"] == 0


def test_lost_clock_cycle_is_counted():
    timeline = mode_change.Timeline(lpm_settle=1e-6, lpm_window=4e-6, hpm_settle=1e-6, hpm_window=4e-6)
    table = synthetic_record(timeline, 2e4, 5e4)
    # One CLK16 pulse missing at the LPM entry, and one extra pulse on the way back to HPM
    time = table["time"]
    rise = (math.ceil((4e-6 * OMEGA - 1 + math.pi / 2) / (2 * math.pi)) * 2 * math.pi + 1 - math.pi / 2) / OMEGA
    table["v(clk16)"] = np.where((time > rise - 5e-9) & (time < rise + 0.5 / crystal.FS + 5e-9), 0.0,
                                 table["v(clk16)"])
    back = 4e-6 + timeline.lpm_settle + timeline.lpm_window + 0.5e-6
    low = rise + round((back + 1e-6 - rise) * crystal.FS) / crystal.FS + 0.75 / crystal.FS
    table["v(clk16)"] = np.where((time > low) & (time < low + 5e-9), 1.2, table["v(clk16)"])
    figures = mode_change.measure_run(table, timeline, 1.2)
    assert figures["clk16_lost_to_lpm"] == 1
    assert figures["clk16_lost_to_hpm"] == -1
    assert "CLK16 lost 1 cycles against the crystal (to_lpm)" in mode_change.failures(figures, 12, 1.2)


def test_measure_run_catches_wrong_code_and_dying_hpm():
    timeline = mode_change.Timeline(lpm_settle=1e-6, lpm_window=4e-6, hpm_settle=1e-6, hpm_window=4e-6)
    table = synthetic_record(timeline, 2e4, -5e4)
    figures = mode_change.measure_run(table, timeline, 1.2)
    found = mode_change.failures(figures, 13, 1.2)
    print(found)
    assert figures["hpm_margin_ohm"] == pytest.approx(-2 * crystal.LM * 5e4, rel=0.02)
    assert any("held code 12" in failure for failure in found)
    assert any("neither recovered nor grew" in failure for failure in found)


def test_measure_run_without_lpm_entry_fails():
    timeline = mode_change.Timeline(lpm_settle=1e-6, lpm_window=4e-6, hpm_settle=1e-6, hpm_window=4e-6)
    table = synthetic_record(timeline, 2e4, 5e4)
    table["state_word"] = np.where(table["time"] < 1e-8, 0.0, 4.0)
    with pytest.raises(measure.MeasureError):
        mode_change.measure_run(table, timeline, 1.2)


# Logic sequence through d_cosim
def test_logic_sequence_through_cosim(tmp_path):
    context = spice.Context("tt", tmp_path / "logic")
    image = wake.compile_logic(context)
    timeline = mode_change.Timeline(lpm_settle=2e-6, lpm_window=2e-6, hpm_settle=1e-6, hpm_window=1e-6)
    outputs = [f"v({wake.output_net(name)})" for name in ("quench", "lpe", "hpe")]
    body = circuit.supplies() + wake.logic_lines(image, 10, context.vdd, hp=timeline.hp_source(context.vdd)) + [
        "vdet det 0 dc 0",
        "vpre pre 0 pulse(0 1.2 0 1n 1n 249n 500n)",
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10n {timeline.stop:.6g}",
        f"wrdata logic.txt {' '.join(outputs)}",
        ".endc",
    ]
    print(f"running the logic alone for {timeline.stop * 1e6:.1f} us")
    context.run("logic_sequence", "\n".join(body))
    table = measure.read_table(context.folder / "logic.txt", ["time"] + outputs)
    quench_on, quench_off = mode_change.edges(table["time"], table["v(quench)"] > context.vdd / 2)
    lpe_on, _ = mode_change.edges(table["time"], table["v(lpe)"] > context.vdd / 2)
    hpe_on, hpe_off = mode_change.edges(table["time"], table["v(hpe)"] > context.vdd / 2)
    print(f"quench {quench_on * 1e6} to {quench_off * 1e6} us, LPE up {lpe_on * 1e6}, HPE up {hpe_on * 1e6}")

    # Reset holds the quench state with the bank connected until the first clock edge takes HPM
    assert quench_on[0] < 5e-9 and hpe_on[0] < 5e-9 and quench_off[0] == pytest.approx(1e-9, abs=5e-9)
    quench_on, quench_off, hpe_on = quench_on[1:], quench_off[1:], hpe_on[1:]
    assert quench_on == pytest.approx([11e-6], abs=20e-9)
    assert quench_off - quench_on == pytest.approx([mode_change.MODE_QUENCH_CYCLES * 1e-6], abs=20e-9)
    assert lpe_on == pytest.approx(quench_off, abs=20e-9)
    assert hpe_off == pytest.approx(quench_off, abs=20e-9)
    assert hpe_on[-1] == pytest.approx(timeline.hp_high + 0.5e-6, abs=20e-9)


# Requests that the bench refuses
@pytest.mark.parametrize("arguments, message", [(["nokit"], "unknown corner 'nokit'"), (["tt", "--code", "40"], "CODE must be")])
def test_bench_refuses(arguments, message):
    result = subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
