"""Whole circuit with the search logic for 300 crystal cycles"""

import re
import subprocess

from . import circuit, crystal, decks, measure, search, spice

# d_cosim vectors, first listed node on the top bit of the wrapper's ports
LOGIC_INPUTS = ["clk", "rst_n", "hp", "start", "load", "load_code4", "load_code3", "load_code2", "load_code1",
                "load_code0", "det", "pre"]
LOGIC_OUTPUTS = ["code4", "code3", "code2", "code1", "code0", "hpe", "lpe", "quench", "det_en", "det_clk", "hold",
                 "fault", "clk_en", "clk_ok", "mc", "clk32k"]
# Inputs that come from the core rather than from bench sources
CORE_OUTPUTS = ("det", "pre")
RTL = ("xo_search.sv", "xo_divider.sv", "xo_logic.sv", "xo_logic_cosim.sv")
KIT_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")
SETTLE = 1e-6
CYCLES = 300
NODE = re.compile(r"^\s*(v\()?([A-Za-z0-9_.#]+)\)?\s*=\s*([-+0-9.eE]+)\s*$")


def output_net(name):
    """Net of a logic output: the core's control pin, or a net of its own for HOLD and FAULT."""
    return name if name in circuit.CONTROLS else f"{name}_pin"


def compile_logic(context, hold_code=None, hpm=False):
    """Compile the logic for d_cosim in the run folder, started with the clocks on in HOLD at
    hold_code if given (in HPM with hpm).

    The deck names the image relative to the run folder, because ngspice lowercases the
    d_cosim arguments and a path with capitals would not open.
    """
    image = context.folder / "xo_logic.vvp"
    sources = [str(spice.ROOT / "rtl" / name) for name in RTL]
    kit = [argument for name in KIT_VERILOG for argument in ("-l", str(spice.PDK / "libs.ref" / "sg13g2_stdcell" /
                                                                      "verilog" / name))]
    defines = [] if hold_code is None else [f"-DHOLD_CODE={int(hold_code)}"] + (["-DHPM_START"] if hpm else [])
    result = subprocess.run(["iverilog", "-g2012", *defines, "-s", "xo_logic_cosim", "-o", str(image)] + sources + kit,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError(f"iverilog failed: {result.stderr.strip()}")
    return image


def operating_point(context, code, arm_current, mode="lpm", name="wake_op"):
    """Node voltages of a static mode at the code, with the preload current in the arm."""
    body = circuit.static_bench(circuit.code_levels(code, mode), crystal_with_preload(arm_current))
    body += [".control", "op", "print all", ".endc"]
    context.run(name, "\n".join(body))
    voltages = {}
    for line in (context.folder / f"{name}.log").read_text().splitlines():
        match = NODE.match(line)
        if match and match.group(2).startswith(("xdut.", "xi", "xo")):
            voltages[match.group(2)] = float(match.group(3))
    if "xi" not in voltages or "xo" not in voltages or len(voltages) < 10:
        raise spice.SpiceError(f"operating point in {mode} was not printed")
    return voltages


def crystal_with_preload(arm_current, release=SETTLE):
    """Crystal whose inductor carries arm_current until the settle time."""
    return circuit.crystal_network(arm=True, arm_current=arm_current, release=release)


def logic_lines(image, code, vdd, hp="dc 0", held=False, load=None, clock_path=True):
    """Search logic through d_cosim, fed and read through bridges with real edges.

    hp is the source of the HP request (LPM unless given). The logic is reset and loaded with
    the code just after reset, or by the source load if given, or with held it starts in HOLD
    (an image compiled with hold_code) and sees neither reset nor LOAD. Without clock_path the
    logic's CLK_EN and MC go to pins of their own, and the core's are held low.
    """
    if load is None:
        load = "dc 0" if held else f"pwl(0 {vdd} 1.2u {vdd} 1.3u 0)"
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    lines = [
        "* bench clock, reset and commands through a source impedance",
        f"vclk clk_s 0 pulse(0 {vdd} 1n 0.2n 0.2n 499.8n 1u)",
        f"vrst rst_n_s 0 {f'dc {vdd}' if held else f'pwl(0 0 0.5n 0 0.6n {vdd})'}",
        f"vhp hp_s 0 {hp}",
        "vstart start_s 0 dc 0",
        f"vload load_s 0 {load}",
    ]
    for bit, level in zip((4, 3, 2, 1, 0), bits):
        lines.append(f"vload_code{bit} load_code{bit}_s 0 dc {vdd if level else 0}")
    driven = [name for name in LOGIC_INPUTS if name not in CORE_OUTPUTS]
    for name in driven:
        lines += [f"r{name}_in {name}_s {name}_in 1k", f"c{name}_in {name}_in 0 10f"]
    lines += [
        "* logic",
        f"alogic_in [{' '.join(name if name in CORE_OUTPUTS else name + '_in' for name in LOGIC_INPUTS)}] "
        f"[{' '.join('d_' + name for name in LOGIC_INPUTS)}] logic_adc",
        # Use one threshold, because a level between two thresholds reaches Icarus as X, and 0 to X
        # to 1 is two rising edges, which ran every counter of the logic at twice the clock
        f".model logic_adc adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}",
        f"alogic [{' '.join('d_' + name for name in LOGIC_INPUTS)}] [{' '.join('q_' + name for name in LOGIC_OUTPUTS)}]"
        " null search_logic",
        f'.model search_logic d_cosim simulation="ivlng" sim_args=["{image.name}"]',
        f"alogic_out [{' '.join('q_' + name for name in LOGIC_OUTPUTS)}] [{' '.join(name + '_a' for name in LOGIC_OUTPUTS)}]"
        " logic_dac",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
        "* logic outputs through kit buffers",
    ]
    for name in LOGIC_OUTPUTS:
        net = output_net(name) if clock_path or name not in ("clk_en", "mc") else f"{name}_pin"
        lines.append(f"x{name}_buf {net} {name}_a vddl 0 sg13g2_buf_2")
    if not clock_path:
        lines += ["* clock path held off", "vclk_en_off clk_en 0 dc 0", "vmc_off mc 0 dc 0"]
    return lines


def run(context, code, hold_amplitude, transimpedance):
    """The 300-cycle run; returns the figures of the whole circuit."""
    arm_current = hold_amplitude / transimpedance
    voltages = operating_point(context, code, arm_current)
    image = compile_logic(context, hold_code=code)

    body = circuit.supplies() + circuit.top() + crystal_with_preload(arm_current)
    # The clock path is held off, because with it switching the whole-circuit runs took several
    # times longer and some stopped on a time step too small; the sleep-clock bench runs it
    body += logic_lines(image, code, context.vdd, held=True, clock_path=False)
    body += [f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    body += circuit.core_shunts(voltages)
    vectors = [crystal.MOTIONAL, "idd", "idd_clock", "iref_pin", "ibhp_pin", "v(xi)", "v(xo)"]
    vectors += [f"v({output_net(name)})" for name in LOGIC_OUTPUTS]
    body += decks.tran_lines(
        "wake.txt", CYCLES, vectors, start=SETTLE, uic=False,
        before_write=[
            "let idd = -i(vdd)",
            "let idd_clock = -i(vddc)",
            "let iref_pin = (v(iref) - v(iref_s)) / 10k",
            "let ibhp_pin = (v(ibhp) - v(ibhp_s)) / 10k",
        ],
        options="reltol=1e-5 abstol=1e-14 vntol=1e-8",
    )
    context.run("wake", "\n".join(body))
    columns = ["time", crystal.MOTIONAL, "idd", "idd_clock", "iref_pin", "ibhp_pin"]
    table = measure.read_table(context.folder / "wake.txt", columns)
    time = table["time"] - table["time"][0]
    ratio = measure.envelope_ratio(time, table[crystal.MOTIONAL], CYCLES)

    # Held code: HOLD high and CODE equal to the loaded code over the whole record
    threshold = context.vdd / 2
    held_code = [table[f"v({name})"] > threshold for name in ("code4", "code3", "code2", "code1", "code0")]
    value = sum(bits.astype(int) * 2 ** (4 - index) for index, bits in enumerate(held_code))
    hold = table["v(hold_pin)"] > threshold
    lpe = table["v(lpe)"] > threshold
    code_held = int(bool((value == code).all() and hold.all() and lpe.all()))

    # Core current, bench references excluded
    core = table["idd"] - table["iref_pin"] - table["ibhp_pin"]
    idd = measure.time_average(table["time"], core)
    return {
        "envelope_ratio": ratio,
        "code_held": code_held,
        "idd_lpm_ua": idd * 1e6,
        "idd_clock_ua": measure.time_average(table["time"], table["idd_clock"]) * 1e6,
        "iref_pin_ua": measure.time_average(table["time"], table["iref_pin"]) * 1e6,
        "ibhp_pin_ua": measure.time_average(table["time"], table["ibhp_pin"]) * 1e6,
        "xi_amplitude_mv": float((table["v(xi)"].max() - table["v(xi)"].min()) / 2) * 1e3,
    }
