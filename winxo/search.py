"""Block sweeps and the start-up search at true Q"""

import math
import re
from pathlib import Path

import numpy

from . import circuit, crystal, decks, measure, start

RN_LIMIT = 200.0
DRIVES = (0.01, 0.03, 0.1, 0.2)
GUARD_CODES = 2
TAIL_DRAINS = ("tail1", "tail2", "tail3")
CLOCK_PERIOD = 1e-6
RTL = Path(__file__).resolve().parent.parent / "rtl" / "xo_search.sv"


def logic_parameters(path=RTL):
    """Cycle counts of the search logic, from its parameter defaults."""
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", Path(path).read_text())}
    missing = {"QUENCH_CYCLES", "DWELL_CYCLES", "MODE_QUENCH_CYCLES"} - found.keys()
    if missing:
        raise measure.MeasureError(f"{path}: no parameter {', '.join(sorted(missing))}")
    return found


LOGIC = logic_parameters()
QUENCH_TIME = LOGIC["QUENCH_CYCLES"] * CLOCK_PERIOD
DWELL_TIME = LOGIC["DWELL_CYCLES"] * CLOCK_PERIOD


def _code_alters(code, vdd):
    return [f"alter vcode{bit}_s dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]


def drive_line(current):
    """Motional current from XO into XI at fs.

    The first half period runs at half amplitude, which leaves no net charge on the
    nodes. A plain sine would leave current / w, which only R_F can remove.
    """
    half = 0.5 / crystal.FS
    return (f"bdrive xo xi i = {current:.6g} * sin({2 * math.pi * crystal.FS:.9g} * time)"
            f" * (time < {half:.6g} ? 0.5 : 1)")


def rn_sweep(context, mode="lpm", codes=range(32)):
    """Small-signal Rn at fs and the XI transimpedance against code, from AC runs."""
    codes = list(codes)
    body = circuit.static_bench(circuit.code_levels(codes[0], mode))
    body += [decks.TEST_SOURCE, ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        body += _code_alters(code, context.vdd) + decks.impedance_lines(f"rn_{mode}_{code}.txt")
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


def rn_large_signal(context, code, transimpedance, amplitudes=DRIVES, mode="lpm", cycles=32, fit_cycles=12):
    """Rn against XI amplitude, from a sinusoidal motional current at fs.

    transimpedance is |V(XI)| / I of the motional current at this code, from the sweep.
    """
    result = {}
    for amplitude in amplitudes:
        current = amplitude / transimpedance
        body = circuit.static_bench(circuit.code_levels(code, mode))
        body += [
            drive_line(current),
            ".options method=trap reltol=1e-4",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {1 / crystal.FS / 200:.6g} {cycles / crystal.FS:.9g} {(cycles - fit_cycles) / crystal.FS:.9g}"
            f" {1 / crystal.FS / 200:.6g}",
            "let vd = v(xi) - v(xo)",
            "wrdata drive.txt vd v(xi)",
            ".endc",
        ]
        name = f"rn_large_{mode}_{code}_{round(amplitude * 1000)}mv"
        context.run(name, "\n".join(body))
        table = measure.read_table(context.folder / "drive.txt", ["time", "vd", "v(xi)"])
        voltage = measure.phasor(table["time"], table["vd"], crystal.FS)
        drive = current * numpy.sin(2 * math.pi * crystal.FS * table["time"])
        flowing = measure.phasor(table["time"], drive, crystal.FS)
        xi_amplitude = abs(measure.phasor(table["time"], table["v(xi)"], crystal.FS))
        # Source current runs from XO through itest into XI
        result[xi_amplitude] = -(voltage / flowing).real
    return result


def quench_rn(context):
    """Rn with the quench switch closed and both gm off (negative: damping)."""
    rn, _ = rn_sweep(context, "quench", [31])
    return rn[31]


def detector_trips(context, xi_amplitude, transimpedance, code=31, strobes=2, strobe_period=4e-6):
    """DET after a few strobes with XI driven at an amplitude, in the search state."""
    current = xi_amplitude / transimpedance
    levels = circuit.code_levels(code, "search")
    levels["det_clk"] = f"pulse(0 {context.vdd} {strobe_period - 0.5e-6:.6g} 1n 1n 200n {strobe_period:.6g})"
    stop = strobes * strobe_period
    body = circuit.static_bench(levels) + [
        drive_line(current),
        ".options method=gear reltol=1e-4",
        ".control",
        f"tran 1n {stop:.6g}",
        f"meas tran det_level find v(det) at={stop - 0.1e-6:.6g}",
        ".endc",
    ]
    values = context.run(f"detector_{xi_amplitude * 1e3:.2f}mv", "\n".join(body), ["det_level"])
    return values["det_level"] > context.vdd / 2


def trip_amplitude(context, code=31, low=5e-3, high=0.2, steps=4):
    """XI amplitude at which the detector trips, by bisection on a log scale."""
    _, transimpedance = rn_sweep(context, "search", [code])
    trips = lambda amplitude: detector_trips(context, amplitude, transimpedance[code], code)
    if trips(low):
        raise measure.MeasureError(f"detector trips at {low * 1e3:.1f} mV, below the search range")
    if not trips(high):
        raise measure.MeasureError(f"detector does not trip at {high * 1e3:.0f} mV")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trips(middle):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def compression_from(large_signal):
    """Rn(A) / Rn(smallest drive) as a function of XI amplitude, flat outside the drives."""
    points = sorted(large_signal.items())
    if not points or points[0][1] <= 0:
        raise measure.MeasureError("no positive large-signal Rn to scale from")
    amplitudes = [math.log(amplitude) for amplitude, _ in points]
    ratios = [rn / points[0][1] for _, rn in points]

    def compression(amplitude):
        return float(numpy.interp(math.log(max(amplitude, 1e-12)), amplitudes, ratios))

    return compression


def growth(rn_small, compression, amplitude):
    """Envelope growth rate (1/s) at an XI amplitude: (Rn(A) - Rm) / 2 Lm."""
    return (rn_small * compression(amplitude) - crystal.RM) / (2 * crystal.LM)


def grow(amplitude, rn_small, compression, duration=DWELL_TIME, step=20e-6):
    """XI amplitude after a dwell at a code, from the amplitude at its release."""
    floor = amplitude * 1e-3
    elapsed = 0.0
    while elapsed < duration:
        interval = min(step, duration - elapsed)
        amplitude = max(floor, amplitude * math.exp(growth(rn_small, compression, amplitude) * interval))
        elapsed += interval
    return amplitude


def envelope_search(rn_by_code, trip, quench_ohm, start_level, compression=lambda amplitude: 1.0):
    """Run the search logic against the crystal envelope at true Q.

    Each step quenches, releases at the code, grows from start_level(code) or from what the
    quench left, whichever is larger, for the dwell and strobes. Returns the held code, the XI
    amplitude at HOLD and the step record.
    """
    quench_loss = math.exp((quench_ohm - crystal.RM) / (2 * crystal.LM) * QUENCH_TIME)
    amplitude = 0.0
    code = 31
    record = []
    while True:
        released = max(start_level(code), amplitude * quench_loss)
        amplitude = grow(released, rn_by_code[code], compression)
        detected = amplitude >= trip
        record.append((code, amplitude, detected))
        if detected and code > 0:
            code -= 1
            continue
        if detected or code == 31:
            return {"code": 31, "amplitude": amplitude, "fault": True, "record": record}
        return {"code": min(code + GUARD_CODES, 31), "amplitude": amplitude, "fault": False, "record": record}


def pass_boundary(trip, start_level_at, compression, high=5000.0, steps=40):
    """Small-signal Rn that just reaches the trip amplitude at the end of the dwell.

    start_level_at(rn) gives the XI start level for a code of that Rn, since the noise
    part of the start depends on the growth rate.
    """
    low = crystal.RM
    if grow(start_level_at(high), high, compression) < trip:
        raise measure.MeasureError(f"no code of Rn up to {high:.0f} ohm reaches the trip amplitude in the dwell")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if grow(start_level_at(middle), middle, compression) >= trip:
            high = middle
        else:
            low = middle
    return high


def start_levels(context, code, rn, transimpedance):
    """Start level of the crystal at a release, from transistors at the reference code.

    The release transient gives the motional current that the bias step leaves in the arm,
    and .noise the current that the noise leaves over a growth. The larger one is the start,
    taken at each code through its own growth rate and transimpedance.
    """
    rate = lambda rn_small: (rn_small - crystal.RM) / (2 * crystal.LM)
    released, frequency = start.release_level(context, code, rate(rn[code]))
    density = start.port_noise(context, code)
    print(f"release_frequency_mhz = {frequency / 1e6:.6f}")
    print(f"release_na = {released * 1e9:.4f}")
    print(f"port_noise_nv = {density * 1e9:.3f}")
    print(f"noise_start_na = {start.noise_level(density, rate(rn[code]), context.temp) * 1e9:.4f}")

    def motional(rn_small):
        return max(released, start.noise_level(density, rate(rn_small), context.temp))

    return motional


def run_search(context):
    """Block sweep, quench, detector, compression and start level at this corner, then the search."""
    rn, transimpedance = rn_sweep(context, "lpm")
    for code in sorted(rn):
        print(f"rn_code_{code}_ohm = {rn[code]:.2f}")
    lowest = measure.lowest_code_meeting(rn, RN_LIMIT)
    print(f"c200 = {lowest if lowest is not None else 'none'}")

    quench = quench_rn(context)
    print(f"quench_rn_ohm = {quench:.1f}")
    trip = trip_amplitude(context)
    print(f"trip_xi_mv = {trip * 1e3:.2f}")
    reference = lowest if lowest is not None else 31
    large = rn_large_signal(context, reference, transimpedance[reference])
    for amplitude, value in sorted(large.items()):
        print(f"rn_large_{amplitude * 1e3:.0f}mv_ohm = {value:.1f}")
    compression = compression_from(large)

    # Start level at the reference code
    motional = start_levels(context, reference, rn, transimpedance)
    start_xi = motional(rn[reference]) * transimpedance[reference]
    print(f"start_level_uv = {start_xi * 1e6:.3f}")

    # Pass boundary and its window
    boundary = pass_boundary(trip, lambda rn_small: motional(rn_small) * transimpedance[reference], compression)
    print(f"rb_ohm = {boundary:.1f}")
    if lowest is not None:
        below = rn[lowest - GUARD_CODES] if lowest >= GUARD_CODES else -math.inf
        above = rn[lowest + GUARD_CODES] if lowest + GUARD_CODES <= 31 else math.inf
        print(f"window_low_ohm = {below:.1f}")
        print(f"window_high_ohm = {above:.1f}")
        print(f"rb_in_window = {int(below < boundary <= above)}")

    result = envelope_search(rn, trip, quench, lambda code: motional(rn[code]) * transimpedance[code], compression)
    for code, amplitude, detected in result["record"]:
        print(f"  step code {code:2d}: XI {amplitude * 1e3:9.4f} mV, DET {int(detected)}")
    print(f"searched_code = {result['code']}")
    print(f"search_fault = {int(result['fault'])}")
    print(f"hold_xi_mv = {result['amplitude'] * 1e3:.4f}")
    result.update(rn=rn, lowest=lowest, transimpedance=transimpedance, compression=compression)
    return result
