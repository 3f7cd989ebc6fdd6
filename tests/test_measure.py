"""Measurement code against networks with known answers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from winxo import circuit, crystal, decks, measure, search, spice, start

LOOP_GAIN = Path(__file__).resolve().parent.parent / "benches" / "loop_gain.py"


def run_deck(folder, lines):
    spice.write_spiceinit(folder)
    deck = folder / "net.sp"
    deck.write_text("\n".join(["* measurement test network"] + lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]


def crystal_ratio(folder, series_ohm):
    """Envelope ratio of the bare crystal with a given arm resistance, preloaded at 1 uA."""
    lines = crystal.crystal_lines(series_ohm=series_ohm, arm_current=1e-6)
    lines += decks.tran_lines("wave.txt")
    run_deck(folder, lines)
    table = measure.read_table(folder / "wave.txt", ["time", crystal.MOTIONAL])
    return measure.envelope_ratio(table["time"], table[crystal.MOTIONAL])


# Envelope ratio on the RLC crystal
def test_lossless_ratio(tmp_path):
    # ngspice sets a zero resistor to 1e-12 ohm, which the trapezoidal run loses energy through
    ratio = crystal_ratio(tmp_path, 1e-6)
    print(f"lossless ratio {ratio:.6f}")
    assert ratio == pytest.approx(1.0, abs=2e-4)


@pytest.mark.parametrize("net_ohm", [5.0, -5.0])
def test_five_ohm_ratio(tmp_path, net_ohm):
    ratio = crystal_ratio(tmp_path, -net_ohm)
    expected = crystal.envelope_ratio_expected(net_ohm)
    print(f"net {net_ohm:+} ohm ratio {ratio:.6f} expected {expected:.6f}")
    assert (ratio - 1) * net_ohm > 0
    assert ratio == pytest.approx(expected, abs=1e-4)


def test_rm_alone_ratio(tmp_path):
    ratio = crystal_ratio(tmp_path, crystal.RM)
    print(f"Rm alone ratio {ratio:.6f}")
    assert ratio == pytest.approx(0.99296, abs=1e-4)


def passive_release_ratio(folder, extra):
    """Envelope ratio of the preloaded crystal alone under the release deck's options and step."""
    period = 1 / crystal.FS
    step = period / start.STEPS_PER_PERIOD
    lines = crystal.crystal_lines(arm_current=1e-6) + extra + [
        start.OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {300 * period:.9g} 0 {step:.6g} uic",
        f"wrdata wave.txt {crystal.MOTIONAL}",
        ".endc",
    ]
    run_deck(folder, lines)
    table = measure.read_table(folder / "wave.txt", ["time", crystal.MOTIONAL])
    return measure.envelope_ratio(table["time"], table[crystal.MOTIONAL])


def test_release_deck_keeps_the_arm_loss(tmp_path):
    # The bench's node shunts and the release deck's options leave the arm with Rm alone
    ratio = passive_release_ratio(tmp_path, circuit.shunt_lines(arm=True))
    print(f"passive crystal under the release options: ratio {ratio:.6f}")
    assert ratio == pytest.approx(0.99296, abs=1e-4)


def test_clock_options_keep_the_arm_loss(tmp_path):
    # The whole-circuit runs with the clocks on put 0.01 fF on every node, the arm's inner nodes too
    ratio = passive_release_ratio(tmp_path, circuit.shunt_lines(arm=True) + [f".options {circuit.CLOCK_OPTIONS}"])
    print(f"passive crystal with the clock runs' options: ratio {ratio:.6f}")
    assert ratio == pytest.approx(0.99296, abs=1e-4)


def test_global_shunt_loads_the_arm(tmp_path):
    # A global rshunt of 1e10 ohm on the arm's inner node acts as about 2.6 kohm in series
    ratio = passive_release_ratio(tmp_path, circuit.shunt_lines(arm=False))
    margin = crystal.margin_ohm(ratio)
    print(f"passive crystal with a global rshunt: ratio {ratio:.6f}, {margin:.0f} ohm")
    assert -3500 < margin < -1500


def test_margin_from_ratio():
    assert crystal.margin_ohm(crystal.envelope_ratio_expected(-crystal.RM)) == pytest.approx(-crystal.RM)
    assert crystal.margin_ohm(crystal.envelope_ratio_expected(12.0)) == pytest.approx(12.0)


# Plain decks inlined for a bench context
def test_plain_deck_inlines_and_skips(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include spice/winxo.spice\n.include benches/crystal.inc\nc1 a 0 1p\n.end\n")
    body = spice.plain_deck(deck).splitlines()
    assert "Title line" not in body and ".end" not in body
    assert not any("winxo.spice" in line and line.startswith(".include") for line in body)
    assert any(line.startswith(".subckt crystal_arm") for line in body)
    assert body[-1] == "c1 a 0 1p"


def test_plain_deck_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include benches/nothing_here.inc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.plain_deck(deck)


# Negative resistance on an ideal Pierce
def test_pierce_rn(tmp_path):
    gm, c1, c2 = 100e-6, 4.4e-12, 6.6e-12
    lines = [
        f"c1 xi 0 {c1}",
        f"c2 xo 0 {c2}",
        f"c0 xi xo {crystal.C0}",
        f"gm xo 0 xi 0 {gm}",
    ] + decks.rn_sweep_lines("rn.txt")
    run_deck(tmp_path, lines)
    table = measure.read_table(tmp_path / "rn.txt", ["frequency", "zr"])
    rn = measure.negative_resistance(table["frequency"], table["zr"], crystal.FS)
    expected = decks.pierce_rn(gm, c1, c2, crystal.C0)
    print(f"Pierce Rn {rn:.2f} ohm, expected {expected:.2f} ohm")
    assert rn == pytest.approx(expected, rel=0.01)


def test_inverted_gm_gives_loss(tmp_path):
    lines = ["c1 xi 0 4.4p", "c2 xo 0 4.4p", f"c0 xi xo {crystal.C0}", "gm 0 xo xi 0 100u"]
    run_deck(tmp_path, lines + decks.rn_sweep_lines("rn.txt"))
    table = measure.read_table(tmp_path / "rn.txt")
    assert measure.negative_resistance(table["frequency"], table["zr"], crystal.FS) < 0


# Picks and tables
@pytest.mark.parametrize("order", [range(32), reversed(range(32))])
def test_lowest_code_meeting(order):
    rn = {code: 2.0 * code**2 for code in order}
    assert measure.lowest_code_meeting(rn, 200) == 10
    assert measure.lowest_code_meeting({0: 5.0, 1: 7.0}, 200) is None


@pytest.mark.parametrize("order", [(12, 11), (11, 12)])
def test_lowest_code_meeting_takes_the_lower_of_two(order):
    rn = {code: 250.0 for code in order}
    assert measure.lowest_code_meeting(rn, 200) == 11


def test_phasor_sign_and_size():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.3 * np.cos(2 * math.pi * 16e6 * time - 0.5)
    found = measure.phasor(time, value, 16e6)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.5, abs=1e-2)


# Missing and garbled inputs
def test_missing_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_table(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time i(lxtalm)\n0 1e-6\n1e-9 garbage\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_ragged_table(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("time i(lxtalm)\n0 1e-6\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(xi)\n0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["i(lxtalm)"])


def test_short_record():
    time = np.linspace(0, 100 / 16e6, 20001)
    with pytest.raises(measure.MeasureError):
        measure.envelope_ratio(time, np.sin(2 * math.pi * 16e6 * time))


def test_no_oscillation():
    time = np.linspace(0, 300 / 16e6, 60001)
    with pytest.raises(measure.MeasureError):
        measure.envelope_ratio(time, np.full_like(time, 1e-6))


def test_rn_outside_sweep():
    with pytest.raises(measure.MeasureError):
        measure.negative_resistance([15e6, 15.5e6], [1.0, 2.0], 16e6)


# Logic timing
def test_logic_parameters_from_the_rtl(tmp_path):
    assert search.LOGIC["DWELL_CYCLES"] * search.CLOCK_PERIOD == search.DWELL_TIME
    broken = tmp_path / "broken.sv"
    broken.write_text("module x #(parameter int QUENCH_CYCLES = 4) ();\nendmodule\n")
    with pytest.raises(measure.MeasureError):
        search.logic_parameters(broken)


# Start level
def test_release_amplitude_taken_back_to_the_release():
    rate, start_amplitude, release_at = 1500.0, 2e-9, 1e-6
    time = np.arange(5e-6, 13e-6, 1 / (16e6 * 100))
    current = start_amplitude * np.exp(rate * (time - release_at)) * np.sin(2 * math.pi * 15.9993e6 * time + 0.3)
    found, frequency = start.amplitude_at_release(time, current, rate, release_at)
    print(f"start {found:.6g} A at {frequency:.6g} Hz")
    assert found == pytest.approx(start_amplitude, rel=1e-3)
    assert frequency == pytest.approx(15.9993e6, rel=1e-6)


# Loop gain at 0-degree crossings
@pytest.mark.parametrize("reverse", [False, True])
def test_zero_degree_crossings_in_both_orders(reverse):
    phase = [0.5, -0.5, -1.0, 3.0, -3.0, -0.2, 0.2]
    magnitude = [0.3, 0.2, 1.5, 4.0, 4.0, 0.05, 0.07]
    if reverse:
        phase, magnitude = phase[::-1], magnitude[::-1]
    largest, count = measure.gain_at_zero_degrees(phase, magnitude)
    # The +/-180 degree wrap at 4.0 is no crossing
    assert count == 2
    assert largest == pytest.approx(0.3)


def test_no_zero_degree_crossing():
    assert measure.gain_at_zero_degrees([3.0, 2.5, 2.0], [1.2, 1.1, 0.9]) == (0.0, 0)


def test_loop_gain_post_script(tmp_path):
    (tmp_path / "loop_gain.txt").write_text(
        "frequency loop_magnitude loop_phase\n1 0.4 0.3\n10 0.6 -0.3\n100 0.2 -2.0\n"
    )
    result = subprocess.run([sys.executable, str(LOOP_GAIN), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "loop_gain_at_0deg = 0.6" in result.stdout
    assert "zero_degree_crossings = 1" in result.stdout


def test_loop_gain_post_script_fails_without_its_table(tmp_path):
    result = subprocess.run([sys.executable, str(LOOP_GAIN), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "loop gain" in result.stderr


# Trip bisection on a detector with a known threshold
@pytest.mark.parametrize("threshold", [0.012, 0.035, 0.15])
def test_bisection_brackets_the_trip(threshold):
    asked = []
    def trips(amplitude):
        asked.append(amplitude)
        return amplitude >= threshold
    found = search.bisect_trip(trips, 5e-3, 0.2, 4)
    print(f"threshold {threshold * 1e3:.1f} mV: {found * 1e3:.2f} mV after {len(asked)} runs")
    assert found == pytest.approx(threshold, rel=0.13)
    assert len(asked) == 4


@pytest.mark.parametrize("threshold, message", [(1e-3, "trips at 5.0 mV"), (0.5, "does not trip at 200 mV")])
def test_bisection_outside_the_range_fails(threshold, message):
    with pytest.raises(measure.MeasureError, match=message):
        search.bisect_trip(lambda amplitude: amplitude >= threshold, 5e-3, 0.2, 4)


# Stepped large-signal drive
def stepped_record(steps, period_points=100):
    """A drive record with a known Rn and XI amplitude at each step of currents."""
    omega = 2 * math.pi * crystal.FS
    period = 1 / crystal.FS
    time = np.arange(0, 24 * period * len(steps), period / period_points)
    vd = np.zeros_like(time)
    xi = np.zeros_like(time)
    for index, (current, rn, amplitude) in enumerate(steps):
        part = (time >= 24 * period * index) & (time < 24 * period * (index + 1))
        # A reactance of 3 kohm with -Rn in series, and XI a quarter turn away
        vd[part] = current * (-rn * np.sin(omega * time[part]) + 3000 * np.cos(omega * time[part]))
        xi[part] = amplitude * np.cos(omega * time[part]) + 0.6
    return {"time": time, "vd": vd, "v(xi)": xi}


@pytest.mark.parametrize("order", [1, -1])
def test_stepped_drive_rn_in_each_step(order):
    steps = [(2e-6, 210.0, 0.01), (6e-6, 110.0, 0.03), (2e-5, 18.0, 0.1), (4e-5, -6.0, 0.2)][::order]
    table = stepped_record(steps)
    period = 1 / crystal.FS
    ends = [24 * period * (index + 1) - period / 100 for index in range(len(steps))]
    found = search.stepped_rn(table, [current for current, _, _ in steps], ends, 12 * period)
    print({f"{amplitude * 1e3:.1f} mV": f"{rn:.2f} ohm" for amplitude, rn in found.items()})
    for (_, rn, amplitude), (xi, measured) in zip(steps, found.items()):
        assert xi == pytest.approx(amplitude, rel=1e-3)
        assert measured == pytest.approx(rn, abs=0.5)


def test_stepped_drive_without_its_record_fails():
    table = stepped_record([(2e-6, 210.0, 0.01)])
    with pytest.raises(measure.MeasureError):
        search.stepped_rn(table, [2e-6, 6e-6], [1.5e-6, 5e-6], 12 / crystal.FS)


def test_stepped_drive_line_amplitudes_and_charge(tmp_path):
    # Into 1 ohm: each step's amplitude, and a charge that swings about zero in every step
    period = 1 / crystal.FS
    currents = [1e-3, 3e-3, 1e-2]
    bounds = [0.0, 8 * period, 16 * period]
    line = search.stepped_drive_line(currents, bounds).replace("bdrive xo xi", "bdrive 0 out")
    run_deck(tmp_path, [line, "rload out 0 1", ".control", f"tran {period / 200:.6g} {24 * period:.9g}",
                        "set wr_singlescale", "set wr_vecnames", "linearize", "wrdata drive.txt v(out)", ".endc"])
    table = measure.read_table(tmp_path / "drive.txt", ["time", "v(out)"])
    time, current = table["time"], table["v(out)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    for amplitude, start in zip(currents, bounds):
        part = (time >= start + period) & (time <= start + 8 * period)
        assert measure.window_amplitude(time[part], current[part], crystal.FS) == pytest.approx(amplitude, rel=1e-3)
        offset = charge[part].mean() * 2 * math.pi * crystal.FS / amplitude
        print(f"step of {amplitude * 1e3:.0f} mA: mean charge {offset:.2e} of its swing")
        assert abs(offset) < 0.01


def test_clock_shunts_include_matches_its_generator():
    import importlib.util
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("clock_shunts", root / "scripts" / "clock_shunts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (root / "benches" / "clock_shunts.inc").read_text() == module.text()
