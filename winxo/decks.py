"""Deck pieces shared by the command benches and their tests"""

import math

from . import crystal

TRAN_POINTS = 200


def rn_sweep_lines(output, start=15.5e6, stop=16.5e6, points=21):
    """AC sweep of the impedance seen by the motional arm, written to a table."""
    return [
        "itest xo xi dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {start:.6g} {stop:.6g}",
        "let zr = real(v(xi) - v(xo))",
        "let zi = imag(v(xi) - v(xo))",
        "let xim = mag(v(xi))",
        f"wrdata {output} zr zi xim",
        ".endc",
    ]


def tran_lines(output, cycles=300, vectors=("i(lxtalm)",), points=TRAN_POINTS, options=""):
    """Trapezoidal run of `cycles` crystal periods at points a period, written to a table."""
    period = 1.0 / crystal.FS
    step = period / points
    return [
        f".options method=trap {options}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {cycles * period:.9g} 0 {step:.6g} uic",
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
    ]


def envelope_cycles_span(cycles=300, share=0.1):
    return cycles * (1 - share)


def pierce_rn(gm, c1, c2, c0, frequency=crystal.FS):
    """Small-gm negative resistance of a Pierce with node capacitances c1, c2."""
    omega = 2 * math.pi * frequency
    return gm * c1 * c2 / (omega**2 * (c1 * c2 + c0 * (c1 + c2)) ** 2)
