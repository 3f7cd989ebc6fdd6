"""Block simulations of the search and the model's search at true Q"""

import math
import re
from pathlib import Path

import numpy

from . import circuit, crystal, decks, measure, model, start

RN_LIMIT = 200.0
DRIVES = (0.01, 0.03, 0.1, 0.2)
GUARD_CODES = model.GUARD_CODES
TAIL_DRAINS = ("tail1", "tail2", "tail3")
CLOCK_PERIOD = 1e-6
RTL = Path(__file__).resolve().parent.parent / "rtl" / "xo_search.sv"

# Codes at which the node admittances and drain loads are measured, interpolated in between
ADMITTANCE_CODES = (0, 8, 16, 24, 31)
INNER_NODES = {name: f"xdut.xlpm.{name}" for name in ("drain1", "drain2", "gate3")}
STAGE_VECTORS = ["v(xi)", "v(xo)"] + [f"v({node})" for node in INNER_NODES.values()]
STAGE_VECTORS += [f"i({decks.DRIVE_XI})", f"i({decks.DRIVE_XO})"]


def logic_parameters(path=RTL):
    """Cycle counts of the search logic, from its parameter defaults."""
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", Path(path).read_text())}
    missing = {"QUENCH_CYCLES", "DWELL_CYCLES", "MODE_QUENCH_CYCLES"} - found.keys()
    if missing:
        raise measure.MeasureError(f"{path}: no parameter {', '.join(sorted(missing))}")
    return found


LOGIC = logic_parameters()

# Every operating point of the AC sweeps went to gmin stepping after the 100 direct iterations, so
# the sweeps start there. At tt this cut the stage sweep from 22.4 to 19.1 s and moved no table
# entry by more than 0.13%.
SWEEP_OPTIONS = ".options noopiter"
QUENCH_TIME = LOGIC["QUENCH_CYCLES"] * CLOCK_PERIOD
DWELL_TIME = LOGIC["DWELL_CYCLES"] * CLOCK_PERIOD


def code_alters(code, vdd):
    return [f"alter vcode{bit}_s dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]


def rn_sweep(context, mode="lpm", codes=range(32)):
    """Small-signal Rn at fs and the XI transimpedance against code, from AC runs."""
    codes = list(codes)
    body = circuit.static_bench(circuit.code_levels(codes[0], mode))
    body += [SWEEP_OPTIONS, decks.TEST_SOURCE, ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        body += code_alters(code, context.vdd) + decks.impedance_lines(f"rn_{mode}_{code}.txt")
    body += ["op"] + [f"let {name}_mv = v(xdut.xlpm.{name}) * 1000" for name in TAIL_DRAINS]
    body += ["let vb_mv = v(xdut.vb) * 1000", f"print {' '.join(name + '_mv' for name in TAIL_DRAINS)} vb_mv", ".endc"]
    levels = context.run(f"rn_sweep_{mode}", "\n".join(body), [name + "_mv" for name in TAIL_DRAINS] + ["vb_mv"])
    if mode == "lpm":
        print(f"operating point at code {codes[-1]}: " + ", ".join(f"{name} {value:.1f} mV" for name, value in levels.items()))
    rn, transimpedance = {}, {}
    for code in codes:
        table = measure.read_table(context.folder / f"rn_{mode}_{code}.txt", ["frequency", "zr", "xim"])
        rn[code] = measure.negative_resistance(table["frequency"], table["zr"], crystal.FS)
        transimpedance[code] = float(sum(table["xim"]) / len(table["xim"]))
    return rn, transimpedance


def stage_lines(vdd, codes, admittance_codes):
    """Control lines of the stage sweep: at every code XI is driven with XO held, and at the
    admittance codes XO is driven and each drain node is injected in turn with XI and XO held."""
    sources = [decks.DRIVE_XI, decks.DRIVE_XO, "iinject_drain1", "iinject_drain2"]
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += code_alters(code, vdd)
        lines += decks.excitation_lines(decks.DRIVE_XI, sources, f"stage_xi_{code}.txt", STAGE_VECTORS)
        if code in admittance_codes:
            for name, source in (("xo", decks.DRIVE_XO), ("drain1", "iinject_drain1"), ("drain2", "iinject_drain2")):
                lines += decks.excitation_lines(source, sources, f"stage_{name}_{code}.txt", STAGE_VECTORS)
    return lines + [".endc"]


def stage_sweep(context, codes=range(32), admittance_codes=ADMITTANCE_CODES):
    """Model parameters of gm_lpm at each code, from AC runs at fs in LPM with the loop opened."""
    codes = list(codes)
    body = circuit.static_bench(circuit.code_levels(codes[0], "lpm"), crystal_lines=[]) + [SWEEP_OPTIONS]
    body += decks.opened_loop_lines([(name, INNER_NODES[name]) for name in ("drain1", "drain2")])
    body += stage_lines(context.vdd, codes, admittance_codes)
    context.run("stage_sweep", "\n".join(body))
    return stage_parameters(context.folder, codes, admittance_codes)


def _node(name):
    return f"v({INNER_NODES[name]})"


def _interpolated(values, code):
    known = sorted(values)
    return complex(numpy.interp(code, known, [values[item].real for item in known]),
                   numpy.interp(code, known, [values[item].imag for item in known]))


def stage_parameters(folder, codes, admittance_codes, frequency=crystal.FS):
    """model.Code at each code from the tables of the stage sweep.

    The XI run gives each stage's gain as a ratio of node voltages and the forward admittance
    y21. The XO run gives y12 and y22, and each drain injection its node's admittance, at the
    admittance codes, interpolated in between. Stage 3's transconductance is what is left of
    y21 - y12 after the first two stages and the coupling into gate3.
    """
    reverse, output, drain1, drain2 = {}, {}, {}, {}
    for code in admittance_codes:
        driven = measure.read_phasors(Path(folder) / f"stage_xo_{code}.txt", STAGE_VECTORS)
        reverse[code] = -driven[f"i({decks.DRIVE_XI})"] / driven["v(xo)"]
        output[code] = -driven[f"i({decks.DRIVE_XO})"] / driven["v(xo)"]
        drain1[code] = 1 / measure.read_phasors(Path(folder) / f"stage_drain1_{code}.txt", STAGE_VECTORS)[_node("drain1")]
        drain2[code] = 1 / measure.read_phasors(Path(folder) / f"stage_drain2_{code}.txt", STAGE_VECTORS)[_node("drain2")]
    parameters = {}
    for code in codes:
        driven = measure.read_phasors(Path(folder) / f"stage_xi_{code}.txt", STAGE_VECTORS)
        xi = driven["v(xi)"]
        first, second, gate3 = (driven[_node(name)] for name in ("drain1", "drain2", "gate3"))
        if 0 in (xi, first, second, gate3):
            raise measure.MeasureError(f"stage sweep at code {code}: a node of the signal path does not move")
        y11 = -driven[f"i({decks.DRIVE_XI})"] / xi
        y21 = -driven[f"i({decks.DRIVE_XO})"] / xi
        y12 = _interpolated(reverse, code)
        stage1 = model.Stage.from_measured(first / xi, _interpolated(drain1, code), frequency)
        stage2 = model.Stage.from_measured(second / first, _interpolated(drain2, code), frequency)
        coupling = gate3 / second
        stage3 = model.Transconductor.from_measured((y21 - y12) / (gate3 / xi), frequency)
        nodes = model.Nodes.from_admittances(y11, y12, _interpolated(output, code), frequency)
        parameters[code] = model.Code(stage1, stage2, coupling, stage3, nodes)
    return parameters


def drive_point(context, code, current, mode="lpm", cycles=32, fit_cycles=12, points=200, name=None):
    """XI amplitude and Rn with a sinusoidal motional current of this amplitude at fs."""
    step = 1 / crystal.FS / points
    body = circuit.static_bench(circuit.code_levels(code, mode))
    body += [
        stepped_drive_line([current], [0.0]),
        ".options method=trap reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {cycles / crystal.FS:.9g} {(cycles - fit_cycles) / crystal.FS:.9g} {step:.6g}",
        "let vd = v(xi) - v(xo)",
        "wrdata drive.txt vd v(xi)",
        ".endc",
    ]
    context.run(name or f"drive_{mode}_{code}_{current * 1e9:.0f}na", "\n".join(body))
    table = measure.read_table(context.folder / "drive.txt", ["time", "vd", "v(xi)"])
    voltage = measure.phasor(table["time"], table["vd"], crystal.FS)
    drive = current * numpy.sin(2 * math.pi * crystal.FS * table["time"])
    flowing = measure.phasor(table["time"], drive, crystal.FS)
    xi_amplitude = abs(measure.phasor(table["time"], table["v(xi)"], crystal.FS))
    # Source current runs from XO through itest into XI
    return xi_amplitude, -(voltage / flowing).real


def stepped_drive_line(currents, bounds):
    """Motional current from XO into XI at fs, its amplitude stepping to currents[k] at bounds[k].

    Each step falls on a zero of the sine, and its first half period runs at the mean of the old
    and the new amplitude (half the first), which leaves no net charge on the nodes. A plain sine
    would leave current / w, which only R_F can remove.
    """
    half = 0.5 / crystal.FS
    expression = f"{currents[-1]:.6g}"
    for index in reversed(range(len(currents))):
        before = currents[index - 1] if index else 0.0
        level = f"(time < {bounds[index] + half:.9g} ? {(before + currents[index]) / 2:.6g} : {currents[index]:.6g})"
        expression = level if index == len(currents) - 1 else f"(time < {bounds[index + 1]:.9g} ? {level} : {expression})"
    return f"bdrive xo xi i = {expression} * sin({2 * math.pi * crystal.FS:.9g} * time)"


def rn_large_signal(context, code, transimpedance, amplitudes=DRIVES, mode="lpm", first_cycles=26, cycles=24,
                    fit_cycles=12, points=100):
    """Rn against XI amplitude, from a motional current at fs stepping through the amplitudes in one run.

    transimpedance is |V(XI)| / I of the motional current at this code, from the sweep. Each
    amplitude is fitted over its last fit_cycles cycles, after the first has settled for
    first_cycles - fit_cycles cycles from the operating point and each later one for
    cycles - fit_cycles from the one before. At tt and code 13, T/100 gave Rn within 1% of T/200
    in 60% of the time, and the stepped run gave 208.3, 111.0, 17.8 and -5.7 ohm at 10, 30, 100 and
    200 mV against 208.7, 111.8, 17.8 and -5.8 ohm from four runs of 32 cycles that each start at
    the operating point, in 22 s against 40 s.
    """
    period = 1 / crystal.FS
    currents = [amplitude / transimpedance for amplitude in sorted(amplitudes)]
    bounds = [0.0] + [(first_cycles + cycles * index) * period for index in range(len(currents) - 1)]
    stop = bounds[-1] + cycles * period if len(currents) > 1 else first_cycles * period
    step = period / points
    body = circuit.static_bench(circuit.code_levels(code, mode))
    body += [
        stepped_drive_line(currents, bounds),
        ".options method=trap reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.9g} {(first_cycles - fit_cycles) * period:.9g} {step:.6g}",
        "let vd = v(xi) - v(xo)",
        "wrdata drive.txt vd v(xi)",
        ".endc",
    ]
    context.run(f"rn_large_{mode}_{code}", "\n".join(body))
    table = measure.read_table(context.folder / "drive.txt", ["time", "vd", "v(xi)"])
    return stepped_rn(table, currents, bounds[1:] + [stop], fit_cycles * period)


def stepped_rn(table, currents, ends, span):
    """Rn of each step of a stepped drive, keyed by its XI amplitude, from the span before each end."""
    result = {}
    for current, end in zip(currents, ends):
        keep = (table["time"] >= end - span * (1 + 1e-6)) & (table["time"] <= end * (1 + 1e-9))
        if keep.sum() < 16:
            raise measure.MeasureError(f"no record of the drive step ending at {end * 1e6:.3f} us")
        time = table["time"][keep]
        voltage = measure.phasor(time, table["vd"][keep], crystal.FS)
        flowing = measure.phasor(time, current * numpy.sin(2 * math.pi * crystal.FS * time), crystal.FS)
        xi_amplitude = abs(measure.phasor(time, table["v(xi)"][keep], crystal.FS))
        # The source current runs from XO into XI
        result[xi_amplitude] = -(voltage / flowing).real
    return result


def quench_rn(context):
    """Rn with the quench switch closed and both gm off (negative: damping)."""
    rn, _ = rn_sweep(context, "quench", [31])
    return rn[31]


def detector_lines(levels, xi_amplitude, vdd):
    """The DAC's reference and the detector with its latch and logic load, XI driven at fs.

    The rest of the core reaches the detector only through XI, so a sine on XI through 100 ohm
    stands for it, and the run is a fraction of one with the whole top.
    """
    lines = circuit.supplies() + circuit.static_controls(levels) + [
        "xdac iref vb vbp code0 code1 code2 code3 code4 lpe vdd 0 bias_dac",
        "xpeak xi vthp vthn vbp det_en pk rp tp tn vdd 0 peak_det",
        "xlatch pk rp tp tn det_clk det vdd 0 strongarm_latch",
        "xdetbuf det_l det vddl 0 sg13g2_buf_1",
        f"vxi xi_s 0 dc {vdd / 2:.4g} sin({vdd / 2:.4g} {xi_amplitude:.6g} {crystal.FS:.9g})",
        "rxi xi_s xi 100",
        ".nodeset v(xlatch.held)=0 v(xlatch.held_n)={vdd}",
    ]
    return lines + circuit.shunt_lines(arm=False)


def detector_trips(context, xi_amplitude, code=31, strobes=1, strobe_period=3e-6, step=2e-9):
    """DET after a strobe with XI driven at an amplitude, in the search state.

    At tt the detector's output difference 0.1 us before the strobe at 2.5 us is within 1.2% of
    its value after 7.4 us, which moves the trip by less than the bisection's last interval, and a
    2 ns step moves it by 0.1% against 1 ns.
    """
    levels = circuit.code_levels(code, "search")
    levels["det_clk"] = f"pulse(0 {context.vdd} {strobe_period - 0.5e-6:.6g} 1n 1n 200n {strobe_period:.6g})"
    stop = strobes * strobe_period
    body = detector_lines(levels, xi_amplitude, context.vdd) + [
        ".options method=gear reltol=1e-4",
        ".control",
        f"tran {step:.6g} {stop:.6g}",
        f"meas tran det_level find v(det) at={stop - 0.1e-6:.6g}",
        ".endc",
    ]
    values = context.run(f"detector_{xi_amplitude * 1e3:.2f}mv", "\n".join(body), ["det_level"])
    return values["det_level"] > context.vdd / 2


def trip_amplitude(context, code=31, low=5e-3, high=0.2, steps=4):
    """XI amplitude at which the detector trips, by bisection on a log scale."""
    return bisect_trip(lambda amplitude: detector_trips(context, amplitude, code), low, high, steps)


def bisect_trip(trips, low, high, steps):
    """Bisect on a log scale between low and high, where trips(amplitude) tells whether the detector trips.

    An end of the range is run only when the bisection never left it, so that a detector that trips
    at the lower end, or not at the upper end, still stops the search.
    """
    bottom, top = low, high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trips(middle):
            high = middle
        else:
            low = middle
    if low == bottom and trips(bottom):
        raise measure.MeasureError(f"detector trips at {bottom * 1e3:.1f} mV, below the search range")
    if high == top and not trips(top):
        raise measure.MeasureError(f"detector does not trip at {top * 1e3:.0f} mV")
    return math.sqrt(low * high)


def start_levels(context, code, rn):
    """Start of the crystal at a release, from transistors at the reference code.

    The release transient gives the motional current that the bias step leaves in the arm,
    and .noise the port noise that sets the current left over a growth.
    """
    rate = model.growth_rate(rn)
    released, frequency = start.release_level(context, code, rate)
    density = start.port_noise(context, code)
    print(f"release_frequency_mhz = {frequency / 1e6:.6f}")
    print(f"release_na = {released * 1e9:.4f}")
    print(f"port_noise_nv = {density * 1e9:.3f}")
    print(f"noise_start_na = {model.noise_level(density, rate, context.temp) * 1e9:.4f}")
    return model.Start(released, density, context.temp)


def print_stages(core, code):
    """The model's parameters at one code."""
    parameters = core.codes[code]
    for number, stage in ((1, parameters.stage1), (2, parameters.stage2)):
        print(f"model_gm{number}_r{number} = {stage.gain_magnitude():.4f}")
        print(f"model_pole{number}_mhz = {stage.pole() / 1e6:.2f}")
        print(f"model_bypass{number}_pf = {stage.device.source_c * 1e12:.3f}")
    print(f"model_coupling = {abs(parameters.coupling):.4f}")
    print(f"model_gm3_us = {parameters.stage3.gm * 1e6:.3f}")
    print(f"model_gm_eff_us = {abs(parameters.gm()) * 1e6:.3f}")
    print(f"model_gm_eff_deg = {math.degrees(numpy.angle(parameters.gm())):.2f}")
    print(f"model_c1_pf = {(parameters.nodes.c1 + crystal.CPAD) * 1e12:.4f}")
    print(f"model_c2_pf = {(parameters.nodes.c2 + crystal.CPAD) * 1e12:.4f}")
    print(f"model_g2_us = {parameters.nodes.g2 * 1e6:.3f}")


def run_search(context):
    """Block runs at this corner, the model built from them, and the model's search at true Q."""
    rn, transimpedance = rn_sweep(context, "lpm")
    for code in sorted(rn):
        print(f"rn_code_{code}_ohm = {rn[code]:.2f}")
    lowest = measure.lowest_code_meeting(rn, RN_LIMIT)
    print(f"c200 = {lowest if lowest is not None else 'none'}")

    # Model of gm_lpm from the stage sweep
    core = model.Core(stage_sweep(context))
    for code in sorted(core.codes):
        print(f"model_rn_code_{code}_ohm = {core.rn(code):.2f}")

    quench = quench_rn(context)
    print(f"quench_rn_ohm = {quench:.1f}")
    trip = trip_amplitude(context)
    print(f"trip_xi_mv = {trip * 1e3:.2f}")
    reference = lowest if lowest is not None else 31
    large = rn_large_signal(context, reference, transimpedance[reference])
    for amplitude, value in sorted(large.items()):
        print(f"rn_large_{amplitude * 1e3:.0f}mv_ohm = {value:.1f}")
    core = core.with_compression(reference, large)
    for amplitude in sorted(large):
        print(f"model_rn_large_{amplitude * 1e3:.0f}mv_ohm = {core.rn(reference, amplitude):.1f}")

    # Start level at the reference code
    release = start_levels(context, reference, rn[reference])

    def start_level(code):
        return release.motional(core.rn(code)) * core.xi_per_motional_current(code)

    print(f"start_level_uv = {start_level(reference) * 1e6:.3f}")

    # Pass boundary and its window
    small = core.rn(reference)
    boundary = model.pass_boundary(
        trip,
        lambda rn_small: release.motional(rn_small) * core.xi_per_motional_current(reference),
        lambda amplitude: core.rn(reference, amplitude) / small,
        DWELL_TIME,
    )
    print(f"rb_ohm = {boundary:.1f}")
    if lowest is not None:
        below = rn[lowest - GUARD_CODES] if lowest >= GUARD_CODES else -math.inf
        above = rn[lowest + GUARD_CODES] if lowest + GUARD_CODES <= 31 else math.inf
        print(f"window_low_ohm = {below:.1f}")
        print(f"window_high_ohm = {above:.1f}")
        print(f"rb_in_window = {int(below < boundary <= above)}")

    # Search on the model's envelope
    result = model.envelope_search(
        lambda code, amplitude: model.growth_rate(core.rn(code, amplitude)),
        start_level,
        trip,
        model.growth_rate(quench),
        QUENCH_TIME,
        DWELL_TIME,
    )
    for step in result["record"]:
        print(f"  step code {step.code:2d}: XI {step.amplitude * 1e3:9.4f} mV, DET {int(step.detected)}")
    print(f"searched_code = {result['code']}")
    print(f"model_searched_code = {result['code']}")
    if result["first_failing"] is None:
        print("note: the detector tripped at every code, so the search has no first failing code")
    else:
        print(f"model_first_failing_code = {result['first_failing']}")
    print(f"search_fault = {int(result['fault'])}")
    print(f"hold_xi_mv = {result['amplitude'] * 1e3:.4f}")
    print_stages(core, result["code"])

    result.update(
        rn=rn, lowest=lowest, transimpedance=transimpedance, model=core, trip=trip, quench_ohm=quench,
        start_level=start_level, reference=reference,
        compression=lambda amplitude: core.rn(result["code"], amplitude) / core.rn(result["code"]),
    )
    return result
