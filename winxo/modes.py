"""Node capacitances of each mode, and the HPM swing and port noise"""

import math
import re

from . import circuit, crystal, decks, measure, model, search, spice, start

VECTORS = ["v(xi)", "v(xo)", f"i({decks.DRIVE_XI})", f"i({decks.DRIVE_XO})"]
LPM_CODES = (0, 31)
HPM_FIRST_DRIVE = 0.3
HPM_DRIVE_STEP = 1.5
HPM_DRIVES = 5
PRELOAD = re.compile(r"^\s*\.param\s+ipreload\s*=\s*\S+\s*$", re.IGNORECASE)


def admittance_lines(vdd, codes, prefix):
    """Control lines that drive XI with XO held, then XO with XI held, at each code."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    sources = [decks.DRIVE_XI, decks.DRIVE_XO]
    for code in codes:
        lines += search.code_alters(code, vdd)
        for name, source in (("xi", decks.DRIVE_XI), ("xo", decks.DRIVE_XO)):
            lines += decks.excitation_lines(source, sources, f"{prefix}_{code}_{name}.txt", VECTORS)
    return lines + [".endc"]


def read_admittances(folder, prefix, code):
    """model.Nodes and the forward admittance gm = y21 - y12 from the two runs at one code."""
    driven_xi = measure.read_phasors(folder / f"{prefix}_{code}_xi.txt", VECTORS)
    driven_xo = measure.read_phasors(folder / f"{prefix}_{code}_xo.txt", VECTORS)
    if driven_xi["v(xi)"] == 0 or driven_xo["v(xo)"] == 0:
        raise measure.MeasureError(f"{prefix} at code {code}: the driven node does not move")
    y11 = -driven_xi[VECTORS[2]] / driven_xi["v(xi)"]
    y21 = -driven_xi[VECTORS[3]] / driven_xi["v(xi)"]
    y12 = -driven_xo[VECTORS[2]] / driven_xo["v(xo)"]
    y22 = -driven_xo[VECTORS[3]] / driven_xo["v(xo)"]
    return model.Nodes.from_admittances(y11, y12, y22, crystal.FS), y21 - y12


def mode_admittances(context, mode, codes=(0,)):
    """Nodes and forward admittance of the whole top at fs in one mode, crystal removed, at each code."""
    body = circuit.static_bench(circuit.code_levels(codes[0], mode), crystal_lines=[])
    body += decks.opened_loop_lines() + admittance_lines(context.vdd, codes, f"admittance_{mode}")
    context.run(f"admittance_{mode}", "\n".join(body))
    return {code: read_admittances(context.folder, f"admittance_{mode}", code) for code in codes}


def worst_pulling(hpm_load, lpm_loads):
    """The LPM code whose load pulls farthest from HPM, and that pulling in ppm."""
    if not lpm_loads:
        raise measure.MeasureError("no LPM load to compare with HPM")
    pulls = {code: model.pulling_ppm(load, hpm_load) for code, load in lpm_loads.items()}
    code = max(sorted(pulls), key=lambda item: pulls[item])
    return code, pulls[code]


def steady_swing(points):
    """Motional current and XI amplitude where large-signal Rn falls to Rm.

    points are (motional current, XI amplitude, Rn) of driven runs. The two drives that bracket
    Rm are interpolated on log scales, since Rn of a current-limited gm falls as a power of the
    swing.
    """
    ordered = sorted(points)
    for (current_a, xi_a, rn_a), (current_b, xi_b, rn_b) in zip(ordered, ordered[1:]):
        if rn_a >= crystal.RM > rn_b:
            if rn_b <= 0:
                share = (rn_a - crystal.RM) / (rn_a - rn_b)
            else:
                share = math.log(rn_a / crystal.RM) / math.log(rn_a / rn_b)
            current = current_a * (current_b / current_a) ** share
            return current, xi_a * (xi_b / xi_a) ** share
    raise measure.MeasureError("no two drives bracket Rn = Rm: "
                               + ", ".join(f"{xi * 1e3:.0f} mV {rn:.1f} ohm" for _, xi, rn in ordered))


def hpm_swing(context, transimpedance):
    """Steady HPM swing from runs with a driven motional current, stepping the drive until two
    of them bracket Rn = Rm.

    Each run is 16 cycles at T/100 with the last 6 fitted. At tt this gave Rn within 1 ohm of a
    48-cycle run at T/200.
    """
    points = []
    amplitude = HPM_FIRST_DRIVE
    for _ in range(HPM_DRIVES):
        current = amplitude / transimpedance
        xi, rn = search.drive_point(context, 0, current, "hpm", cycles=16, fit_cycles=6, points=100,
                                    name=f"drive_hpm_{round(amplitude * 1e3)}mv")
        print(f"hpm_rn_{round(amplitude * 1e3)}mv_ohm = {rn:.1f}")
        points.append((current, xi, rn))
        try:
            return steady_swing(points)
        except measure.MeasureError:
            amplitude = amplitude * HPM_DRIVE_STEP if rn >= crystal.RM else amplitude / HPM_DRIVE_STEP
    return steady_swing(points)


def settled_hpm(context):
    """Settled HPM motional current and XI amplitude at this corner, found as the model bench finds them."""
    nodes, gm = mode_admittances(context, "hpm")[0]
    return hpm_swing(context, model.xi_per_motional_current(gm, *nodes.admittances(crystal.FS)))


def preloaded_deck(path, current):
    """Body of a plain HPM deck for Context.run, with its one ipreload parameter set to current."""
    lines = spice.plain_deck(path).splitlines()
    found = [index for index, line in enumerate(lines) if PRELOAD.match(line)]
    if len(found) != 1:
        raise spice.SpiceError(f"{path} sets ipreload {len(found)} times, not once")
    lines[found[0]] = f".param ipreload={current:.6g}"
    return "\n".join(lines)


def run_model(context):
    """Pulling between the modes and the HPM phase noise at this corner; prints and returns the figures."""
    figures = {}

    # Loads of each mode
    hpm_nodes, hpm_gm = mode_admittances(context, "hpm")[0]
    lpm = mode_admittances(context, "lpm", LPM_CODES)
    hpm_load = hpm_nodes.load_capacitance()
    lpm_loads = {code: nodes.load_capacitance() for code, (nodes, _) in lpm.items()}
    for code in LPM_CODES:
        print(f"cl_lpm_code_{code}_pf = {lpm_loads[code] * 1e12:.4f}")
    code, pulling = worst_pulling(hpm_load, lpm_loads)
    lpm_nodes = lpm[code][0]
    for mode, nodes in (("hpm", hpm_nodes), ("lpm", lpm_nodes)):
        print(f"c1_{mode}_pf = {(nodes.c1 + crystal.CPAD) * 1e12:.4f}")
        print(f"c2_{mode}_pf = {(nodes.c2 + crystal.CPAD) * 1e12:.4f}")
        print(f"c12_{mode}_ff = {nodes.c12 * 1e15:.3f}")
    figures.update(cl_hpm_pf=hpm_load * 1e12, cl_lpm_pf=lpm_loads[code] * 1e12, pulling_ppm=pulling)
    print(f"cl_hpm_pf = {figures['cl_hpm_pf']:.4f}")
    print(f"cl_lpm_pf = {figures['cl_lpm_pf']:.4f}")
    print(f"pulling_lpm_code = {code}")
    print(f"pulling_ppm = {pulling:.2f}")

    # HPM small-signal Rn
    admittances = hpm_nodes.admittances(crystal.FS)
    rn = -model.pierce_impedance(hpm_gm, *admittances).real
    print(f"hpm_rn_ohm = {rn:.1f}")
    if rn <= crystal.RM:
        print(f"note: HPM Rn of {rn:.1f} ohm does not exceed Rm, so HPM has no swing and no phase noise")
        return figures

    # Swing, port noise and loaded Q
    transimpedance = model.xi_per_motional_current(hpm_gm, *admittances)
    current, xi = hpm_swing(context, transimpedance)
    density = start.port_noise(context, 0, "hpm")
    noise_squared = density**2 + 4 * model.BOLTZMANN * (context.temp + 273.15) * crystal.RM
    loss = crystal.RM + model.pierce_impedance(0.0, *admittances).real
    figures.update(hpm_xi_mv=xi * 1e3, hpm_motional_ua=current * 1e6, port_noise_nv=density * 1e9, loss_ohm=loss,
                   q_loaded=model.loaded_q(loss), pn_1khz_dbc=model.phase_noise(noise_squared, current, loss, 1e3))
    for name in ("hpm_xi_mv", "hpm_motional_ua", "port_noise_nv", "loss_ohm"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"q_loaded = {figures['q_loaded']:.0f}")
    print(f"pn_1khz_dbc = {figures['pn_1khz_dbc']:.2f}")
    return figures
