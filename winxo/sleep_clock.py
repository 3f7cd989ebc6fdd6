"""Whole circuit in LPM with the clock outputs running"""

import math
import resource

import numpy as np

from . import circuit, crystal, decks, measure, wake

# The divider is logic in d_cosim and draws nothing on transistors, so the flow's power report of
# its current design (0.718 uA at tt, scripts/flow.py at commit a818230) stands in for it in the total.
# The divider_current row checks that figure again in every sign-off run.
DIVIDER_UA = 0.72
# The operating point has the slicer off, so it starts with the run, and CLK16 is counted after 5 us
START_CYCLES = 80
VECTORS = [crystal.MOTIONAL, "idd_core", "idd_clock", "v(xi)", "v(clk16)", "v(clk32k_pin)", "v(mc)"]


def settled_amplitude(core, code):
    """XI amplitude at which the model's large-signal Rn at the code falls to Rm."""
    low, high = 1e-3, 1.0
    if core.rn(code, low) < crystal.RM:
        raise measure.MeasureError(f"code {code} does not sustain the crystal at {low * 1e3:g} mV")
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if core.rn(code, middle) > crystal.RM else (low, middle)
    return math.sqrt(low * high)


def periods(clk16, clk32k):
    """CLK16 rising edges in each whole CLK32K period, from one CLK32K rising edge to the next."""
    return [int(np.count_nonzero((clk16 >= start) & (clk16 < stop))) for start, stop in zip(clk32k[:-1], clk32k[1:])]


def run(context, code, amplitude, transimpedance, cycles):
    """The whole circuit preloaded at `amplitude` on XI, in HOLD at `code` with the clocks running.

    The operating point is taken with CLK_EN low, because with the slicer's chain at its trip
    point it failed at fast_hot, so the slicer starts when the run does.
    """
    arm_current = amplitude / transimpedance
    voltages = wake.operating_point(context, code, arm_current, name="sleep_clock_op")
    image = wake.compile_logic(context, hold_code=code)

    body = circuit.supplies() + circuit.top() + wake.crystal_with_preload(arm_current)
    body += wake.logic_lines(image, code, context.vdd, held=True)
    body += [f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    body += circuit.core_shunts(voltages)
    body += decks.tran_lines(
        "sleep_clock.txt", cycles, VECTORS, start=wake.SETTLE, uic=False,
        before_write=["let idd_core = -i(vdd) - (v(iref) - v(iref_s)) / 10k - (v(ibhp) - v(ibhp_s)) / 10k",
                      "let idd_clock = -i(vddc)"],
        options=f"reltol=1e-4 abstol=1e-14 vntol=1e-8 {circuit.CLOCK_OPTIONS}",
    )
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    context.run("sleep_clock", "\n".join(body))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = measure_table(context.folder / "sleep_clock.txt", cycles, context.vdd)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def measure_table(path, cycles, vdd):
    """Figures of a sleep-clock record: currents, envelope, CLK16 against the crystal and CLK32K periods."""
    table = measure.read_table(path, ["time"] + VECTORS)

    # Currents and the envelope over the whole run
    time = table["time"] - table["time"][0]
    figures = {
        "envelope_ratio": measure.envelope_ratio(time, table[crystal.MOTIONAL], cycles),
        "idd_core_ua": measure.time_average(time, table["idd_core"]) * 1e6,
        "idd_clock_ua": measure.time_average(time, table["idd_clock"]) * 1e6,
        "xi_amplitude_mv": float(np.ptp(table["v(xi)"][time > time[-1] / 2]) / 2) * 1e3,
    }
    figures["idd_sleep_clock_ua"] = figures["idd_core_ua"] + figures["idd_clock_ua"] + DIVIDER_UA

    # CLK16 against crystal cycles after the first few, and CLK32K periods in CLK16 cycles
    threshold = vdd / 2
    crossings = measure.rising(time, table[crystal.MOTIONAL], 0.0)
    edges = measure.rising(time, table["v(clk16)"], threshold)
    edges = edges[(edges > crossings[START_CYCLES]) & (edges < crossings[-1])]
    if edges.size < 2:
        raise measure.MeasureError("CLK16 does not run")
    position = np.interp(edges[[0, -1]], crossings, np.arange(crossings.size))
    figures["clk16_missed"] = int(round(position[1] - position[0])) - (edges.size - 1)
    figures["clk32k_periods"] = periods(measure.rising(time, table["v(clk16)"], threshold),
                                        measure.rising(time, table["v(clk32k_pin)"], threshold))
    return figures
