"""Low-power gm model"""

import math
from dataclasses import dataclass

import numpy

from . import crystal

BOLTZMANN = 1.380649e-23
GUARD_CODES = 2


class ModelError(ValueError):
    """A model parameter or table that is missing, garbled or out of range."""


def _finite(value, name):
    if not isinstance(value, (int, float, complex)) or not numpy.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return value


def _positive(value, name):
    if not _finite(value, name) > 0:
        raise ModelError(f"{name} is {value!r}, not positive")
    return value


# Stages

@dataclass(frozen=True)
class Transconductor:
    """A common-source device with its tail bypass capacitance on the source.

    Below the corner gm / (2 pi Cs) the bypass degenerates the source, so the transconductance
    leads in phase: gm / (1 + gm / (j w Cs)). source_c of math.inf is a grounded source.
    """

    gm: float
    source_c: float

    def at(self, frequency):
        if math.isinf(self.source_c):
            return complex(self.gm)
        return self.gm / (1 + self.gm / (1j * 2 * math.pi * frequency * self.source_c))

    @classmethod
    def from_measured(cls, value, frequency):
        """gm and Cs from a complex transconductance measured at one frequency."""
        _finite(value, "transconductance")
        inverse = 1 / value
        if inverse.real == 0:
            raise ModelError(f"transconductance {value!r} has no real part to take gm from")
        gm = 1 / inverse.real
        source_c = math.inf if inverse.imag == 0 else -1 / (2 * math.pi * frequency * inverse.imag)
        return cls(gm, source_c)


@dataclass(frozen=True)
class Stage:
    """Inverting stage: a transconductor into a load R with the drain node's capacitance C."""

    device: Transconductor
    load: float
    node_c: float

    def pole(self):
        return 1 / (2 * math.pi * self.load * self.node_c)

    def gain_magnitude(self):
        return abs(self.device.gm) * self.load

    def gain(self, frequency):
        """-gm R / (1 + j f / pole), with the device's source bypass."""
        return -self.device.at(frequency) * self.load / (1 + 1j * frequency / self.pole())

    @classmethod
    def from_measured(cls, gain, node_admittance, frequency):
        """A stage from its complex gain and the admittance of its drain node at one frequency."""
        _finite(gain, "stage gain")
        _finite(node_admittance, "node admittance")
        if not node_admittance.real > 0:
            raise ModelError(f"drain node admittance {node_admittance!r} has no positive conductance")
        device = Transconductor.from_measured(-gain * node_admittance, frequency)
        return cls(device, 1 / node_admittance.real, node_admittance.imag / (2 * math.pi * frequency))


# Nodes across the arm

@dataclass(frozen=True)
class Nodes:
    """Capacitance and conductance of XI and XO to ground and of XI to XO, the crystal's own excluded.

    The crystal adds its pad capacitance to each node and its shunt C0 across them.
    """

    c1: float
    g1: float
    c2: float
    g2: float
    c12: float = 0.0
    g12: float = 0.0

    def admittances(self, frequency, pad=crystal.CPAD, shunt=crystal.C0):
        """Y1 (XI), Y2 (XO) and Y3 (XI to XO) with the crystal's capacitances."""
        omega = 2 * math.pi * frequency
        return (
            self.g1 + 1j * omega * (self.c1 + pad),
            self.g2 + 1j * omega * (self.c2 + pad),
            self.g12 + 1j * omega * (self.c12 + shunt),
        )

    def load_capacitance(self, pad=crystal.CPAD):
        """Series load of the two nodes with the pads, and the direct XI-XO capacitance."""
        return load_capacitance(self.c1 + pad, self.c2 + pad, self.c12)

    @classmethod
    def from_admittances(cls, y11, y12, y22, frequency):
        """Nodes from the two-port admittances of the circuit between XI, XO and ground."""
        for value, name in ((y11, "y11"), (y12, "y12"), (y22, "y22")):
            _finite(value, name)
        omega = 2 * math.pi * frequency
        y1, y2, y3 = y11 + y12, y22 + y12, -y12
        return cls(y1.imag / omega, y1.real, y2.imag / omega, y2.real, y3.imag / omega, y3.real)


def pierce_impedance(gm, y1, y2, y3):
    """Impedance across the motional arm of a Pierce amplifier.

    gm draws current from XO in proportion to V(XI), and the arm drives current from XO into XI.
    """
    total = y1 + y2 + gm
    return total / (y1 * y2 + y3 * total)


def xi_per_motional_current(gm, y1, y2, y3):
    """|V(XI)| per ampere of motional current."""
    return abs(y2 / (y1 * y2 + y3 * (y1 + y2 + gm)))


# The gm_lpm core at one code

@dataclass(frozen=True)
class Code:
    """gm_lpm at one code: three stages, the coupling into gate3 and the nodes across the arm."""

    stage1: Stage
    stage2: Stage
    coupling: complex
    stage3: Transconductor
    nodes: Nodes

    def gm(self, frequency=crystal.FS):
        """gm_eff = gm1 R1 gm2 R2 gm3 with each stage's pole and bypass, and the coupling into gate3."""
        return self.stage1.gain(frequency) * self.stage2.gain(frequency) * self.coupling * self.stage3.at(frequency)


class Compression:
    """Scale of gm_eff against the swing at gate3, from large-signal Rn at one reference code.

    The tails fix each stage's mean current, so stage 3, which has the largest input swing, limits
    first, and in weak inversion it does so at the same gate swing at every code. Below the smallest
    drive the scale falls from 1 as the square of the swing, between drives it is interpolated on a
    log scale, and above the largest it falls as 1 / swing, which holds the output current.
    """

    def __init__(self, swings, scales):
        if len(swings) == 0 or len(swings) != len(scales):
            raise ModelError("compression needs one scale for each drive")
        order = numpy.argsort(swings)
        self.swings = numpy.asarray(swings, dtype=float)[order]
        self.scales = numpy.asarray(scales, dtype=float)[order]
        if not numpy.all(numpy.isfinite(self.swings)) or not numpy.all(self.swings > 0):
            raise ModelError(f"drive swings {list(self.swings)} are not all positive")
        if not numpy.all(numpy.isfinite(self.scales)) or numpy.any(self.scales < 0):
            raise ModelError(f"compression scales {list(self.scales)} are not all finite and non-negative")
        self._logs = numpy.log(self.swings)

    def __call__(self, swing):
        if swing <= self.swings[0]:
            return 1.0 - (1.0 - self.scales[0]) * (swing / self.swings[0]) ** 2
        if swing >= self.swings[-1]:
            return float(self.scales[-1] * self.swings[-1] / swing)
        return float(numpy.interp(math.log(swing), self._logs, self.scales))

    @classmethod
    def none(cls):
        return cls([1.0], [1.0])


class Core:
    """Rn of gm_lpm against code and XI amplitude, as the Pierce impedance across the crystal."""

    def __init__(self, codes, compression=None, frequency=crystal.FS):
        if not codes:
            raise ModelError("no code parameters")
        self.codes = dict(codes)
        self.compression = compression or Compression.none()
        self.frequency = frequency

    def _code(self, code):
        if code not in self.codes:
            raise ModelError(f"no parameters at code {code}")
        return self.codes[code]

    def gate3_gain(self, code):
        """|V(gate3) / V(XI)|, small-signal."""
        parameters = self._code(code)
        return abs(parameters.stage1.gain(self.frequency) * parameters.stage2.gain(self.frequency) * parameters.coupling)

    def gm(self, code, amplitude=0.0):
        """gm_eff at an XI amplitude."""
        return self._code(code).gm(self.frequency) * self.compression(amplitude * self.gate3_gain(code))

    def impedance(self, code, amplitude=0.0, scale=1.0):
        parameters = self._code(code)
        y1, y2, y3 = parameters.nodes.admittances(self.frequency)
        return pierce_impedance(self.gm(code, amplitude) * scale, y1, y2, y3)

    def rn(self, code, amplitude=0.0, scale=1.0):
        """Negative resistance at fs, -Re(Z), small-signal unless an XI amplitude is given."""
        return -self.impedance(code, amplitude, scale).real

    def steady_swing(self, code, low=1e-6, high=10.0, steps=60):
        """XI amplitude at which Rn falls to Rm, or 0 where the small-signal Rn does not reach it."""
        if self.rn(code) <= crystal.RM:
            return 0.0
        if self.rn(code, high) > crystal.RM:
            raise ModelError(f"Rn at code {code} stays above Rm up to {high} V")
        for _ in range(steps):
            middle = math.sqrt(low * high)
            if self.rn(code, middle) > crystal.RM:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def xi_per_motional_current(self, code):
        parameters = self._code(code)
        return xi_per_motional_current(parameters.gm(self.frequency), *parameters.nodes.admittances(self.frequency))

    def with_compression(self, reference, large_signal, highest_scale=2.0, steps=60):
        """A copy whose gm_eff scales so that Rn at the reference code follows large-signal Rn.

        large_signal maps XI amplitude to Rn. A drive whose Rn lies below that of a dead gm takes
        the scale 0.
        """
        if not large_signal:
            raise ModelError("no large-signal Rn to take the compression from")
        scales = []
        for amplitude, target in sorted(large_signal.items()):
            _finite(target, f"large-signal Rn at {amplitude!r} V")
            if self.rn(reference, scale=highest_scale) < target:
                raise ModelError(f"large-signal Rn {target:.1f} ohm at {amplitude * 1e3:.1f} mV is beyond gm "
                                 f"{highest_scale} times the small-signal one at code {reference}")
            low, high = 0.0, highest_scale
            if self.rn(reference, scale=low) >= target:
                scales.append(0.0)
                continue
            for _ in range(steps):
                middle = 0.5 * (low + high)
                if self.rn(reference, scale=middle) < target:
                    low = middle
                else:
                    high = middle
            scales.append(0.5 * (low + high))
        swings = [amplitude * self.gate3_gain(reference) for amplitude in sorted(large_signal)]
        return Core(self.codes, Compression(swings, scales), self.frequency)


def error_pct(modelled, simulated):
    """100 |model - transistors| / |transistors|."""
    if not _finite(simulated, "transistor figure") != 0:
        raise ModelError("no error against a transistor figure of 0")
    return 100 * abs(_finite(modelled, "model figure") - simulated) / abs(simulated)


# Envelope at true Q

def growth_rate(rn):
    """Envelope growth rate (1/s) of the motional current: (Rn - Rm) / 2 Lm."""
    return (rn - crystal.RM) / (2 * crystal.LM)


def grow(amplitude, rate_at, duration, step=20e-6, ceiling=math.inf):
    """Envelope after `duration` from `amplitude`, with rate_at(A) the growth rate at amplitude A,
    held at or below `ceiling`."""
    floor = amplitude * 1e-3
    elapsed = 0.0
    while elapsed < duration:
        interval = min(step, duration - elapsed)
        amplitude = min(ceiling, max(floor, amplitude * math.exp(rate_at(amplitude) * interval)))
        elapsed += interval
    return amplitude


@dataclass(frozen=True)
class Step:
    code: int
    amplitude: float
    detected: bool


def envelope_search(rate_at, start_level, trip, quench_rate, quench_time, dwell_time, guard=GUARD_CODES,
                    ceiling=lambda code: math.inf):
    """The search logic against the XI envelope, step by step.

    Each step quenches what the last dwell left at quench_rate, releases at the code, grows from
    start_level(code) or from what the quench left, whichever is larger, at rate_at(code, A) for the
    dwell and strobes against trip. From code 31 it steps down while the detector trips and holds
    the first failing code plus the guard. DET low at code 31 and high at code 0 are faults, which
    hold code 31. ceiling(code) caps the envelope at a code, for a rate that does not compress.
    """
    if not trip > 0:
        raise ModelError(f"trip amplitude {trip!r} is not positive")
    if not quench_rate < 0:
        raise ModelError(f"quench rate {quench_rate!r} does not damp the crystal")
    left = math.exp(quench_rate * quench_time)
    amplitude = 0.0
    code = 31
    record = []
    while True:
        released = max(start_level(code), amplitude * left)
        amplitude = grow(released, lambda level: rate_at(code, level), dwell_time, ceiling=ceiling(code))
        detected = amplitude >= trip
        record.append(Step(code, amplitude, detected))
        if detected and code > 0:
            code -= 1
            continue
        if detected:
            return {"code": 31, "first_failing": None, "amplitude": amplitude, "fault": True, "record": record}
        if code == 31:
            return {"code": 31, "first_failing": 31, "amplitude": amplitude, "fault": True, "record": record}
        return {"code": min(code + guard, 31), "first_failing": code, "amplitude": amplitude, "fault": False,
                "record": record}


def pass_boundary(trip, start_at, compression, dwell_time, high=5000.0, steps=40):
    """Small-signal Rn that just reaches the trip amplitude at the end of the dwell.

    start_at(rn) gives the XI start level for a code of that Rn, and compression(A) the ratio of
    Rn at XI amplitude A to its small-signal value.
    """
    low = crystal.RM

    def reaches(rn):
        return grow(start_at(rn), lambda amplitude: growth_rate(rn * compression(amplitude)), dwell_time) >= trip

    if not reaches(high):
        raise ModelError(f"no code of Rn up to {high:.0f} ohm reaches the trip amplitude in the dwell")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if reaches(middle):
            high = middle
        else:
            low = middle
    return high


# Start level

def noise_start(density_squared, rate, inductance=crystal.LM):
    """Rms start amplitude of a series resonator's current growing at `rate` from white noise.

    A series noise voltage of one-sided density S drives the complex envelope, and the noise added
    during the growth sums to sqrt(S / rate) / 2 L.
    """
    if rate <= 0:
        return 0.0
    return math.sqrt(density_squared / rate) / (2 * inductance)


def noise_level(density, rate, temp):
    """Motional current that the port noise and Rm's own noise leave at the start of a growth."""
    return noise_start(density**2 + 4 * BOLTZMANN * (temp + 273.15) * crystal.RM, rate)


@dataclass(frozen=True)
class Start:
    """Motional current at a release: the larger of the release kick and the noise start."""

    released: float
    port_noise: float
    temp: float

    def motional(self, rn):
        return max(self.released, noise_level(self.port_noise, growth_rate(rn), self.temp))


# Pulling

def load_capacitance(c1, c2, c12=0.0):
    """Load of a Pierce: the node capacitances in series, and any direct XI-XO capacitance."""
    for value, name in ((c1, "C1"), (c2, "C2")):
        _positive(value, name)
    _finite(c12, "C12")
    return c1 * c2 / (c1 + c2) + c12


def pulled_frequency(load, shunt=crystal.C0, motional=crystal.CM, series=crystal.FS):
    """Oscillation frequency under a load: fs (1 + Cm / (2 (C0 + CL)))."""
    return series * (1 + motional / (2 * (shunt + _positive(load, "load capacitance"))))


def pulling_ppm(load_a, load_b, shunt=crystal.C0, motional=crystal.CM, series=crystal.FS):
    """Frequency step between two loads, in ppm of fs."""
    step = pulled_frequency(load_a, shunt, motional, series) - pulled_frequency(load_b, shunt, motional, series)
    return 1e6 * abs(step) / series


# Phase noise

def phase_noise(noise_squared, current, loss, offset, inductance=crystal.LM, frequency=crystal.FS):
    """Leeson's single-sideband phase noise (dBc/Hz) of a series-resonant loop.

    noise_squared is the one-sided density (V^2/Hz) of the noise voltage in series with the arm,
    current the motional current amplitude and loss the loop's loss resistance at steady state,
    which sets the loaded Q = w0 L / R. The carrier power is I^2 R / 2 and the noise factor
    F = S / 4kTR, so 2FkT / Ps = S / (I R)^2. The flicker corner is not in the formula, because
    .noise gives no upconversion.
    """
    for value, name in ((noise_squared, "noise density"), (current, "motional current"), (loss, "loss"),
                        (offset, "offset")):
        _positive(value, name)
    quality = loaded_q(loss, inductance, frequency)
    floor = noise_squared / (current * loss) ** 2
    return 10 * math.log10(floor * (1 + (frequency / (2 * quality * offset)) ** 2))


def loaded_q(loss, inductance=crystal.LM, frequency=crystal.FS):
    return 2 * math.pi * frequency * inductance / _positive(loss, "loss")


# Envelope table for the logic bench

def table_lines(trip, quench_rate, growth, start, expect_code, expect_fault, comments=()):
    """Lines of a search envelope table: growth and start level (XI) for each of the 32 codes."""
    if sorted(growth) != list(range(32)) or sorted(start) != list(range(32)):
        raise ModelError("the table needs growth and start at each code 0 to 31")
    _positive(trip, "trip")
    if not _finite(quench_rate, "quench rate") < 0:
        raise ModelError(f"quench rate {quench_rate!r} is not negative")
    lines = [f"# {line}" for line in comments]
    lines += [f"trip {trip:.6g}", f"quench_rate {quench_rate:.6g}"]
    for code in range(32):
        lines.append(f"code {code} growth {_finite(growth[code], 'growth'):.6g} "
                     f"start {_positive(start[code], 'start level'):.6g}")
    lines += [f"expect_code {int(expect_code)}", f"expect_fault {int(bool(expect_fault))}"]
    return lines


def table_search(trip, quench_rate, growth, start, ceiling, quench_time, dwell_time):
    """The search on an envelope table: growth[code] at every amplitude up to ceiling[code]."""
    return envelope_search(lambda code, amplitude: growth[code], lambda code: start[code], trip, quench_rate,
                           quench_time, dwell_time, ceiling=lambda code: ceiling[code])
