"""Mode changes of the whole circuit with the search logic"""

import math
import resource
from dataclasses import dataclass

import numpy as np

from . import circuit, crystal, measure, search, wake

MODE_QUENCH_CYCLES = search.LOGIC["MODE_QUENCH_CYCLES"]
PLATES = ["xdut.xbank.plate_i", "xdut.xbank.plate_o"]
NODES = ["xi", "xo"] + PLATES
TOP = "xdut.xhpm.top"
HEADROOM = 0.3
BLOCK_CYCLES = 4

# Bits of the packed logic columns
CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]
STATE_BITS = {"hold": 8, "hpe": 4, "lpe": 2, "quench": 1}


@dataclass
class Timeline:
    """Bench times in seconds, and the step and table grid in points a crystal period.

    HP changes half a clock period before a rising clock edge (edges at 1 ns past each
    microsecond), so the logic samples a settled level.
    """

    release: float = 1e-6
    hp_low: float = 10.5e-6
    lpm_settle: float = 40e-6
    lpm_window: float = 80e-6
    hpm_settle: float = 10e-6
    hpm_window: float = 40e-6
    output_points: int = 40
    # A 300-cycle LPM run at tt and code 10 at T/100 with reltol 1e-4 gives a margin within 0.4 ohm
    # of T/200 with reltol 1e-5, at half the CPU time
    step_points: int = 100

    @property
    def lpm_entry(self):
        edge = math.ceil(self.hp_low / search.CLOCK_PERIOD) * search.CLOCK_PERIOD
        return edge + MODE_QUENCH_CYCLES * search.CLOCK_PERIOD

    @property
    def hp_high(self):
        return self.lpm_entry + self.lpm_settle + self.lpm_window + search.CLOCK_PERIOD / 2

    @property
    def stop(self):
        return self.hp_high + self.hpm_settle + self.hpm_window + search.CLOCK_PERIOD / 2

    @property
    def windows(self):
        """Spans of the two changes, HPM to LPM and LPM to HPM, for the TOP margin."""
        return {"to_lpm": (self.hp_low, self.lpm_entry + 5e-6), "to_hpm": (self.hp_high, self.stop)}

    def hp_source(self, vdd):
        edge = 0.1e-9
        return (f"pwl(0 {vdd} {self.hp_low:.9g} {vdd} {self.hp_low + edge:.9g} 0"
                f" {self.hp_high:.9g} 0 {self.hp_high + edge:.9g} {vdd})")

    def load_at_hp_fall(self, vdd):
        """LOAD for the clock cycle in which the logic samples HP low."""
        edge = 0.1e-9
        end = self.hp_low + search.CLOCK_PERIOD
        return f"pwl(0 0 {self.hp_low:.9g} 0 {self.hp_low + edge:.9g} {vdd} {end:.9g} {vdd} {end + edge:.9g} 0)"


def transient_lines(timeline, vdd, options):
    """Trapezoidal run of the whole sequence, saving only the nodes that are judged."""
    period = 1 / crystal.FS
    threshold = vdd / 2
    saved = [f"v({node})" for node in NODES + [TOP, "clk16"]] + ["l.xxtal.lm#branch"]
    saved += [f"v({wake.output_net(name)})" for name in CODE_BITS + list(STATE_BITS)]
    code_word = " + ".join(f"(v({name}) gt {threshold:.4g}) * {2 ** (4 - index)}"
                           for index, name in enumerate(CODE_BITS))
    state_word = " + ".join(f"(v({wake.output_net(name)}) gt {threshold:.4g}) * {weight}"
                            for name, weight in STATE_BITS.items())
    columns = [f"v({node})" for node in NODES] + [crystal.MOTIONAL, "v(clk16)", "code_word", "state_word"]
    lines = [
        f".options method=trap {options}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {period / timeline.output_points:.6g} {timeline.stop:.9g} 0 {period / timeline.step_points:.6g}",
        "rusage tranpoints",
    ]

    # Take the extremes from every time point, since a switching spike can fall between table rows
    for node in NODES:
        name = node.split(".")[-1]
        lines += [f"meas tran {name}_max_v max v({node})", f"meas tran {name}_min_v min v({node})",
                  f"print {name}_max_v {name}_min_v"]

    # Watch TOP, the well of gm_hpm's PMOS, against the higher crystal node at each change
    lines.append(f"let top_margin = v({TOP}) - (v(xi) gt v(xo)) * v(xi) - (v(xo) ge v(xi)) * v(xo)")
    for change, (start, stop) in timeline.windows.items():
        lines += [f"meas tran top_margin_{change}_v min top_margin from={start:.9g} to={stop:.9g}",
                  f"print top_margin_{change}_v"]

    # Write the table on the output grid, packing the logic outputs into two columns
    lines += [
        "linearize",
        f"let code_word = {code_word}",
        f"let state_word = {state_word}",
        f"wrdata mode_change.txt {' '.join(columns)}",
        ".endc",
    ]
    return lines


def extreme_names():
    return [f"{node.split('.')[-1]}_{end}_v" for node in NODES for end in ("max", "min")] + top_margin_names()


def top_margin_names():
    return [f"top_margin_{change}_v" for change in Timeline().windows]


def envelope(time, value, cycles=BLOCK_CYCLES, frequency=crystal.FS, events=()):
    """Amplitude of each block of whole cycles, fitted with a sinusoid, an offset and a slope.

    The slope keeps the DC drift after a mode change out of the amplitude, and blocks that
    hold an event (a mode switching, which steps the DC level) are left out. Returns the
    block centres and amplitudes.
    """
    span = cycles / frequency
    starts = np.arange(time[0], time[-1] - span, span)
    if starts.size == 0:
        raise measure.MeasureError("record shorter than one envelope block")
    first = np.searchsorted(time, starts)
    last = np.searchsorted(time, starts + span)
    omega = 2 * math.pi * frequency
    centres, amplitudes = [], []
    events = np.asarray(events, dtype=float)
    for begin, end, start in zip(first, last, starts):
        if np.any((events >= start) & (events <= start + span)):
            continue
        if end - begin < 8 * cycles:
            raise measure.MeasureError(f"too few points in the block at {start * 1e6:.3f} us")
        local = time[begin:end] - (start + span / 2)
        design = np.column_stack([np.sin(omega * local), np.cos(omega * local), np.ones_like(local), local])
        solution, *_ = np.linalg.lstsq(design, value[begin:end], rcond=None)
        centres.append(start + span / 2)
        amplitudes.append(math.hypot(solution[0], solution[1]))
    return np.array(centres), np.array(amplitudes)


def edges(time, high):
    """Times at which a logic level rises and falls."""
    step = np.diff(high.astype(int))
    return time[1:][step > 0], time[1:][step < 0]


def window(table, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if keep.sum() < 16:
        raise measure.MeasureError(f"no record from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    return {name: column[keep] for name, column in table.items()}


def growth(table, start, length):
    """Motional envelope ratio over a window and its margin in ohms."""
    cycles = math.floor(length * crystal.FS)
    part = window(table, start, start + cycles / crystal.FS)
    ratio = measure.envelope_ratio(part["time"] - part["time"][0], part[crystal.MOTIONAL], cycles)
    return ratio, crystal.margin_ohm(ratio, cycles=0.9 * cycles), cycles


def smallest(centres, amplitudes, start, stop):
    keep = (centres >= start) & (centres <= stop)
    if not keep.any():
        raise measure.MeasureError(f"no envelope from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    index = np.argmin(np.where(keep, amplitudes, np.inf))
    return float(amplitudes[index]), float(centres[index])


def amplitude_at(centres, amplitudes, start, stop):
    keep = (centres >= start) & (centres <= stop)
    if not keep.any():
        raise measure.MeasureError(f"no envelope from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    return float(amplitudes[keep].mean())


def cycles_lost(table, start, stop, vdd):
    """Crystal cycles less CLK16 periods between the first and last CLK16 rising edge in a window.

    Crystal cycles are counted on the motional current's rising zero crossings, interpolated to a
    fraction, so a delay through the slicer that moves by less than half a period is no miss.
    """
    part = window(table, start, stop)
    crossings = measure.rising(part["time"], part[crystal.MOTIONAL], 0.0)
    edges = measure.rising(part["time"], part["v(clk16)"], vdd / 2)
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1])] if crossings.size else edges
    if edges.size < 2 or crossings.size < 2:
        raise measure.MeasureError(f"no CLK16 or crystal cycles from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    position = np.interp(edges[[0, -1]], crossings, np.arange(crossings.size))
    return int(round(position[1] - position[0])) - (edges.size - 1)


def measure_run(table, timeline, vdd):
    """Figures of the mode-change record.

    Edges before the crystal's release belong to the start of the bridges and are left out.
    """
    time = table["time"]
    state = table["state_word"].round().astype(int)
    flags = {name: (state & weight) > 0 for name, weight in STATE_BITS.items()}
    after_reset = lambda found: found[found > timeline.release]
    quench_on, quench_off = map(after_reset, edges(time, flags["quench"]))
    lpe_on, _ = map(after_reset, edges(time, flags["lpe"]))
    hpe_on, hpe_off = map(after_reset, edges(time, flags["hpe"]))
    if quench_on.size != 1 or quench_off.size != 1 or lpe_on.size != 1 or hpe_off.size != 1:
        raise measure.MeasureError(
            f"logic edges not as expected: QUENCH up {quench_on.size} and down {quench_off.size} times,"
            f" LPE up {lpe_on.size}, HPE down {hpe_off.size}"
        )
    mode_quench = quench_on[0]
    lpm_entry = lpe_on[0]
    returns = hpe_on[hpe_on > lpm_entry]
    if returns.size != 1:
        raise measure.MeasureError(f"HPE rose {returns.size} times after LPM entry, not once")
    hpm_return = returns[0]
    figures = {
        "mode_quench_start_us": mode_quench * 1e6,
        "mode_quench_cycles": (quench_off[0] - mode_quench) / search.CLOCK_PERIOD,
        "lpm_entry_us": lpm_entry * 1e6,
        "hpm_return_us": hpm_return * 1e6,
    }

    # Read the code and HOLD in LPM
    lpm = (time > lpm_entry + search.CLOCK_PERIOD) & (time < hpm_return - search.CLOCK_PERIOD)
    codes = np.unique(table["code_word"][lpm].round().astype(int))
    figures["lpm_code"] = int(codes[0]) if codes.size == 1 else -1
    figures["lpm_hold"] = int(bool(flags["hold"][lpm].all()))

    # Find the node extremes over the whole run
    for node in NODES:
        name = node.split(".")[-1]
        figures[f"{name}_max_v"] = float(table[f"v({node})"].max())
        figures[f"{name}_min_v"] = float(table[f"v({node})"].min())

    # Follow the XI envelope through both changes
    events = np.concatenate([quench_on, quench_off, lpe_on, hpe_off, returns])
    centres, amplitudes = envelope(time, table["v(xi)"], events=events)
    figures["hpm_before_change_xi_mv"] = amplitude_at(centres, amplitudes, mode_quench - 4e-6, mode_quench) * 1e3
    low, when = smallest(centres, amplitudes, mode_quench, hpm_return)
    figures["xi_min_to_lpm_mv"] = low * 1e3
    figures["xi_min_to_lpm_at_us"] = when * 1e6
    figures["lpm_start_xi_mv"] = amplitude_at(centres, amplitudes, lpm_entry + 1e-6, lpm_entry + 3e-6) * 1e3
    figures["lpm_end_xi_mv"] = amplitude_at(centres, amplitudes, hpm_return - 3e-6, hpm_return) * 1e3
    low, when = smallest(centres, amplitudes, hpm_return, time[-1])
    figures["xi_min_to_hpm_mv"] = low * 1e3
    figures["xi_min_to_hpm_at_us"] = when * 1e6
    figures["hpm_end_xi_mv"] = amplitude_at(centres, amplitudes, time[-1] - 4e-6, time[-1]) * 1e3

    # Count CLK16 edges against crystal cycles through each change, until XI's DC level has settled
    spans = {"to_lpm": (mode_quench - 1e-6, min(lpm_entry + timeline.lpm_settle, hpm_return)),
             "to_hpm": (hpm_return - 1e-6, time[-1])}
    for change, (start, stop) in spans.items():
        figures[f"clk16_lost_{change}"] = cycles_lost(table, start, stop, vdd)

    # Measure the envelope growth in LPM and after the return to HPM
    start = lpm_entry + timeline.lpm_settle
    ratio, margin, cycles = growth(table, start, min(timeline.lpm_window, hpm_return - start))
    figures.update(lpm_ratio=ratio, lpm_margin_ohm=margin, lpm_window_start_us=start * 1e6,
                   lpm_window_cycles=cycles)
    figures["lpm_window_xi_mv"] = amplitude_at(centres, amplitudes, start, start + cycles / crystal.FS) * 1e3
    start = hpm_return + timeline.hpm_settle
    ratio, margin, cycles = growth(table, start, time[-1] - start)
    figures.update(hpm_ratio=ratio, hpm_margin_ohm=margin, hpm_window_start_us=start * 1e6,
                   hpm_window_cycles=cycles)
    return figures


def failures(figures, code, vdd):
    """Design failures of a measured run, as sentences."""
    found = []
    for node in NODES:
        name = node.split(".")[-1]
        if figures[f"{name}_max_v"] > vdd + HEADROOM:
            found.append(f"{name} reaches {figures[f'{name}_max_v']:.3f} V, above VDD + {HEADROOM} V")
        if figures[f"{name}_min_v"] < -HEADROOM:
            found.append(f"{name} reaches {figures[f'{name}_min_v']:.3f} V, below -{HEADROOM} V")
    if figures["lpm_code"] != code:
        found.append(f"the logic held code {figures['lpm_code']} in LPM, not {code}")
    if not figures["lpm_hold"]:
        found.append("HOLD was not high through LPM")
    if round(figures["mode_quench_cycles"]) != MODE_QUENCH_CYCLES:
        found.append(f"the mode quench lasted {figures['mode_quench_cycles']:.1f} cycles")
    if figures["hpm_end_xi_mv"] < 0.9 * figures["hpm_before_change_xi_mv"] and figures["hpm_ratio"] <= 1:
        found.append("the HPM swing neither recovered nor grew after the return")
    for name in top_margin_names():
        if name in figures and figures[name] < -HEADROOM:
            found.append(f"TOP falls {-figures[name]:.3f} V below XI or XO ({name})")
    for change in ("to_lpm", "to_hpm"):
        if figures[f"clk16_lost_{change}"] != 0:
            found.append(f"CLK16 lost {figures[f'clk16_lost_{change}']} cycles against the crystal ({change})")
    return found


def plot(path, table, vdd):
    """XI, XO and the bank plates against time."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    time = table["time"] * 1e6
    for axis, nodes in zip(axes, (NODES[:2], NODES[2:])):
        for node in nodes:
            axis.plot(time, table[f"v({node})"], linewidth=0.3, label=node.split(".")[-1].upper())
        for level in (-HEADROOM, vdd + HEADROOM):
            axis.axhline(level, color="red", linewidth=0.6, linestyle="--")
        axis.set_ylabel("V")
        axis.legend(loc="upper right", fontsize=7)
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def run(context, code, arm_current, timeline=None, options=f"reltol=1e-4 abstol=1e-14 vntol=1e-8 {circuit.CLOCK_OPTIONS}",
        load_at_hp_fall=False):
    """The whole sequence on transistors from a preloaded arm current; returns its figures, with the
    CPU time of the run. The logic starts in HPM at the code with the clocks running, and with
    load_at_hp_fall the code comes again by LOAD in the cycle of the HP fall."""
    timeline = timeline or Timeline()
    voltages = wake.operating_point(context, code, arm_current, "hpm", "mode_change_op")
    image = wake.compile_logic(context, hold_code=code, hpm=True)

    body = circuit.supplies() + circuit.top() + wake.crystal_with_preload(arm_current, timeline.release)
    load = timeline.load_at_hp_fall(context.vdd) if load_at_hp_fall else None
    body += wake.logic_lines(image, code, context.vdd, hp=timeline.hp_source(context.vdd), held=True, load=load)
    body += [f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    body += circuit.core_shunts(voltages)
    body += transient_lines(timeline, context.vdd, options)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = context.run("mode_change", "\n".join(body), extreme_names())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    columns = ["time"] + [f"v({node})" for node in NODES] + [crystal.MOTIONAL, "v(clk16)", "code_word", "state_word"]
    table = measure.read_table(context.folder / "mode_change.txt", columns)
    if table["time"][-1] < 0.999 * timeline.stop:
        raise measure.MeasureError(f"record ends at {table['time'][-1] * 1e6:.2f} us")
    figures = measure_run(table, timeline, context.vdd)
    figures.update({name: values[name] for name in extreme_names()})
    figures["arm_preload_ma"] = arm_current * 1e3
    figures["cpu_s"] = cpu
    figures["cpu_s_per_us"] = cpu / (timeline.stop * 1e6)
    plot(context.folder / "mode_change.png", table, context.vdd)
    return figures
