"""Crystal bench model"""

import math

FS = 16e6
CM = 1.95e-15
LM = 1.0 / ((2 * math.pi * FS) ** 2 * CM)
RM = 42.5
C0 = 1e-12
CPAD = 4e-12

# Search timing at the 1 MHz logic clock
LOGIC_PERIOD = 1e-6
QUENCH_CYCLES = 1024
DWELL_CYCLES = 7168


def envelope_ratio_expected(net_ohm, cycles=270, frequency=FS):
    """Envelope growth over `cycles` for Rn - Rm = net_ohm."""
    return math.exp(net_ohm / (2 * LM) * cycles / frequency)


def margin_ohm(ratio, cycles=270, frequency=FS):
    """Envelope slope as ohms of margin, 2 Lm d ln A / dt."""
    if not ratio > 0:
        raise ValueError(f"envelope ratio {ratio!r} is not positive")
    return 2 * LM * math.log(ratio) * frequency / cycles


def motional_current(node_amplitude, node_capacitance, frequency=FS):
    """Motional current that swings a node of this capacitance by this amplitude."""
    return 2 * math.pi * frequency * node_capacitance * node_amplitude


def crystal_lines(xi="xi", xo="xo", vss="0", arm=True, name="xtal", series_ohm=RM, arm_current=None):
    """SPICE lines of the crystal between xi and xo, with pads to vss.

    arm_current preloads the motional inductor (used with uic).
    """
    preload = "" if arm_current is None else f" ic={arm_current:.9g}"
    lines = [
        f"* crystal {name}",
        f"c{name}0 {xi} {xo} {C0:.6g}",
        f"c{name}pi {xi} {vss} {CPAD:.6g}",
        f"c{name}po {xo} {vss} {CPAD:.6g}",
    ]
    if arm:
        # ngspice does not take a zero resistor as a short, so a lossless arm ends on xo
        end = f"{name}_m2" if series_ohm else xo
        lines += [
            f"c{name}m {xi} {name}_m1 {CM:.6g}",
            f"l{name}m {name}_m1 {end} {LM:.9g}{preload}",
        ]
        if series_ohm:
            lines.append(f"r{name}m {name}_m2 {xo} {series_ohm:.6g}")
    return lines
