"""Crystal bench model"""

import math
import re
from pathlib import Path

INCLUDE = Path(__file__).resolve().parent.parent / "benches" / "crystal.inc"
MOTIONAL = "i(l.xxtal.lm)"

SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (16meg, 1.95f)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def include_parameters(path=INCLUDE):
    """The xtal_ parameters that the crystal include sets to plain numbers."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"\bxtal_(\w+)=([^\s{}]+)(?=\s|$)", line):
                values[name] = spice_number(value)
    missing = {"fs", "cm", "rm", "c0", "cpad"} - values.keys()
    if missing:
        raise ValueError(f"{path}: no parameter {', '.join('xtal_' + name for name in sorted(missing))}")
    return values


_PARAMETERS = include_parameters()
FS = _PARAMETERS["fs"]
CM = _PARAMETERS["cm"]
LM = 1.0 / ((2 * math.pi * FS) ** 2 * CM)
RM = _PARAMETERS["rm"]
C0 = _PARAMETERS["c0"]
CPAD = _PARAMETERS["cpad"]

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


def crystal_lines(xi="xi", xo="xo", vss="0", arm=True, series_ohm=None, arm_current=None, release=None):
    """The crystal include and its instances between xi and xo, with pads to vss.

    arm_current preloads the motional inductor, released at release (see the include).
    """
    lines = [
        f".include {INCLUDE}",
        f"xpads {xi} {xo} {vss} crystal_pads",
        f"xshunt {xi} {xo} crystal_shunt",
    ]
    if arm:
        parameters = ""
        if series_ohm is not None:
            parameters += f" loss={series_ohm:.9g}"
        if arm_current is not None:
            parameters += f" preload={arm_current:.9g}"
        if release is not None:
            parameters += f" release={release:.9g}"
        lines.append(f"xxtal {xi} {xo} crystal_arm{parameters}")
    return lines
