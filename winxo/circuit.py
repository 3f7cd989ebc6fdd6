"""Whole-circuit bench around the winxo top"""

from pathlib import Path

from . import crystal

CONTROLS = ["hpe", "lpe", "quench", "code0", "code1", "code2", "code3", "code4", "det_en", "det_clk", "clk_en", "mc"]

REFERENCES = Path(__file__).resolve().parent.parent / "benches" / "references.inc"

# Nodes with no DC path while LPE is low: the tail drains and the DAC sum
FLOATING = ["xdut.xlpm.tail1", "xdut.xlpm.tail2", "xdut.xlpm.tail3", "xdut.xdac.sum"]


def inner_nodes(cell, instance):
    """Every node of a schematic subcircuit other than its ports, named as in the top's instance."""
    text = (Path(__file__).resolve().parent.parent / "spice" / f"{cell}.spice").read_text()
    ports, nodes = [], set()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words and words[0][0].lower() == "x":
            nodes.update(word.lower() for word in [word for word in words[1:] if "=" not in word][:-1])
    nodes -= set(ports)
    return [f"xdut.{instance}.{node}" for node in sorted(nodes) if not node[0].isdigit()]


# Give the prescaler's bistable stages a state, since without it the release deck's operating point
# failed in four slow_cold samples with the clock path off
PRESCALER_NODESET = (".nodeset " + " ".join(f"v(xdut.xprescaler.q{bit})=0 v(xdut.xprescaler.q{bit}b)={{vdd}}"
                                           for bit in (1, 2, 3, 4))
                     + " v(xdut.xprescaler.three_m)={vdd} v(xdut.xprescaler.three_mb)=0"
                     + " v(xdut.xprescaler.four_m)={vdd} v(xdut.xprescaler.four_mb)=0")

# The clock path's nodes float while CLK_EN is low, and the prescaler's dynamic nodes always can
CLOCK_NODES = inner_nodes("clock_slicer", "xslicer") + inner_nodes("prescaler", "xprescaler")


def supplies():
    """Core and logic supplies, bench references and threshold, shared with the plain decks."""
    return [f".include {REFERENCES}"]


def top():
    return [
        "xdut xi xo ibhp iref vthp vthn hpe lpe quench code0 code1 code2 code3 code4",
        "+ det_en det_clk det clk_en mc clk16 pre vdd vddc 0 winxo",
        "* logic input loads on DET and PRE, and a kit buffer on CLK16 for the chip",
        "xdetbuf det_l det vddl 0 sg13g2_buf_1",
        "xprebuf pre_l pre vddl 0 sg13g2_buf_1",
        "xclk16buf clk16_l clk16 vddl 0 sg13g2_buf_1",
    ]


def static_controls(levels):
    """Drive each control pin from a bench level through its source resistance.

    A pin given a source as text (a strobe) switches, so it goes through a kit buffer
    for real edges.
    """
    lines = ["* control pins"]
    for name in CONTROLS:
        level = levels.get(name, 0)
        if isinstance(level, str):
            lines += [
                f"v{name}_s {name}_s 0 {level}",
                f"r{name}_s {name}_s {name}_a 1k",
                f"x{name}_buf {name} {name}_a vddl 0 sg13g2_buf_2",
            ]
        else:
            lines += [
                f"v{name}_s {name}_s 0 dc {'{vdd}' if level else 0}",
                f"r{name}_s {name}_s {name} 1k",
            ]
    return lines


def code_levels(code, mode):
    """Control levels of a static mode: lpm, hpm, quench or search (detector on)."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(5)}
    if mode == "hpm":
        levels.update(hpe=1)
    elif mode == "lpm":
        levels.update(lpe=1)
    elif mode == "search":
        levels.update(lpe=1, det_en=1)
    elif mode == "quench":
        levels.update(quench=1)
    else:
        raise ValueError(f"unknown mode {mode!r} (lpm, hpm, quench or search)")
    return levels


def crystal_network(arm=True, arm_current=None, release=None):
    return crystal.crystal_lines("xi", "xo", "0", arm=arm, arm_current=arm_current, release=release)


def static_bench(levels, crystal_lines=None, quenched=None):
    """The top with static control levels, and the crystal without its arm unless given.

    quenched says that the run starts in the quench state, which a string level of QUENCH
    can't tell.
    """
    if crystal_lines is None:
        crystal_lines = crystal_network(arm=False)
    if quenched is None:
        quenched = levels.get("quench") == 1
    lines = supplies() + top() + static_controls(levels) + crystal_lines
    # Give the detector's bistable hold latch a state, and start the LPM stage sources at VSS
    # while LPE leaves them floating, since either failed operating points at slow_cold
    lines.append(".nodeset v(xdut.xlatch.held)=0 v(xdut.xlatch.held_n)={vdd}")
    lines.append(PRESCALER_NODESET)
    if levels.get("lpe") != 1:
        lines.append(".nodeset v(xdut.xlpm.source1)=0 v(xdut.xlpm.source2)=0 v(xdut.xlpm.source3)=0")
    # Start the crystal nodes at VSS in the quench state, where only the quench pull-down holds
    # them
    if quenched:
        lines.append(".nodeset v(xi)=0 v(xo)=0 v(xdut.xlpm.quench_mid)=0")
    return lines + shunt_lines(arm=any("crystal_arm" in line for line in crystal_lines))


def shunt_lines(arm, nodes=FLOATING + CLOCK_NODES, ohms=1e10):
    """Shunts of 1e10 ohm, 100 pA at a volt and under 0.05% of any branch current.

    Without them the operating point failed in some slow_cold samples, and a detector run at tt
    stopped on a timestep. Every node gets one where the crystal's motional arm is absent. With
    the arm only the core's own floating nodes get one, because the arm's inner node swings
    hundreds of volts and sees 1e10 ohm as about 2.6 kohm in series with the arm.
    """
    if not arm:
        return [f".options rshunt={ohms:g}"]
    return [f"rshunt_{node.replace('.', '_')} {node} 0 {ohms:g}" for node in nodes]


def core_shunts(nodes, ohms=1e12):
    """A 1e12 ohm shunt, 1 pA at a volt, on every node of the core in a transient with the arm.

    With the slicer and the prescaler switching, whole-circuit transients stopped on a time step
    too small at 4 to 7 us at tt, at the prescaler's dynamic nodes first. The shunts leave the
    crystal arm's own nodes alone, which a global shunt would load.
    """
    return [f"rshunt_core{index} {node} 0 {ohms:g}" for index, node in enumerate(sorted(nodes))
            if node.startswith("xdut.")]


# With the slicer and the prescaler switching, whole-circuit transients stopped on a time step too
# small at the kit buffers' and the prescaler's inner nodes, which carry almost no capacitance.
# 0.01 fF on every node let the run through. On the crystal arm's inner node it is 0.5% of Cm to
# ground, which is lossless and moves the frequency, not the envelope.
CLOCK_OPTIONS = "cshunt=1e-17"
