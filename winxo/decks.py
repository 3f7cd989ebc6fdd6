"""Deck pieces shared by the benches and their tests"""

import math

from . import crystal

TEST_SOURCE = "itest xo xi dc 0 ac 1"
TRAN_POINTS = 200


def impedance_lines(output, points=11, span=0.005):
    """AC sweep around fs of the impedance seen by the motional arm, and |V(XI)|, to a table."""
    return [
        f"ac lin {points} {crystal.FS * (1 - span):.6g} {crystal.FS * (1 + span):.6g}",
        "let zr = real(v(xi) - v(xo))",
        "let xim = mag(v(xi))",
        f"wrdata {output} zr xim",
    ]


def rn_sweep_lines(output):
    """The test source in place of the motional arm, and one impedance sweep."""
    return [TEST_SOURCE, ".control", "set wr_singlescale", "set wr_vecnames"] + impedance_lines(output) + [".endc"]


def tran_lines(output, cycles=300, vectors=(crystal.MOTIONAL,), start=0.0, uic=True, before_write=(), options=""):
    """Trapezoidal run of `cycles` crystal periods after `start`, at T/200, written to a table."""
    period = 1.0 / crystal.FS
    step = period / TRAN_POINTS
    return [
        f".options method=trap {options}".rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {start + cycles * period:.9g} {start:.9g} {step:.6g}{' uic' if uic else ''}",
        *before_write,
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
    ]


def pierce_rn(gm, c1, c2, c0, frequency=crystal.FS):
    """Small-gm negative resistance of a Pierce with node capacitances c1, c2."""
    omega = 2 * math.pi * frequency
    return gm * c1 * c2 / (omega**2 * (c1 * c2 + c0 * (c1 + c2))**2)
