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


# Opened loop for the admittance and stage runs
DRIVE_XI = "vdrive_xi"
DRIVE_XO = "vdrive_xo"


def opened_loop_lines(injections=()):
    """AC sources that drive XI or XO, or hold them at AC ground, and inject into inner nodes.

    XI and XO reach their sources through 1 F, which leaves the operating point as it is. An
    injection is (name, node), with the node named as in the flattened netlist (xdut.xlpm.drain1).
    """
    lines = [
        f"{DRIVE_XI} xi_drive 0 dc 0 ac 0",
        "cdrive_xi xi_drive xi 1",
        f"{DRIVE_XO} xo_drive 0 dc 0 ac 0",
        "cdrive_xo xo_drive xo 1",
    ]
    lines += [f"iinject_{name} 0 {node} dc 0 ac 0" for name, node in injections]
    return lines


def excitation_lines(active, sources, output, vectors, frequency=crystal.FS):
    """One AC point at `frequency` with only the `active` source of `sources` at magnitude 1, to a table."""
    if active not in sources:
        raise ValueError(f"{active} is not one of {', '.join(sources)}")
    lines = [f"alter {source} ac = {1 if source == active else 0}" for source in sources]
    return lines + [f"ac lin 1 {frequency:.9g} {frequency:.9g}", f"wrdata {output} {' '.join(vectors)}"]
