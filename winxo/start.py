"""Start level of the crystal after a quench"""

import math

from . import circuit, crystal, measure

# At tt and code 13 a fit from 2 to 4 us after the release gave the start within 0.2% of one from
# 4 to 8 us after it, and T/50 within 0.03% of T/100 in half the time
RELEASE_AT = 0.3e-6
AFTER_RELEASE = 4e-6
FIT_FROM = 2e-6
STEPS_PER_PERIOD = 50
OPTIONS = ".options method=trap reltol=1e-4"


def release_lines(code, vdd):
    """Control levels of the quench state, switched to the search state at RELEASE_AT.

    QUENCH and LPE change on the same clock edge in the logic, so both switch together here,
    through the kit buffers, with DET_EN held high as it is during a search.
    """
    levels = circuit.code_levels(code, "search")
    edge = 0.2e-9
    levels["quench"] = f"pwl(0 {vdd} {RELEASE_AT:.6g} {vdd} {RELEASE_AT + edge:.6g} 0)"
    levels["lpe"] = f"pwl(0 0 {RELEASE_AT:.6g} 0 {RELEASE_AT + edge:.6g} {vdd})"
    return levels


def release_level(context, code, growth_rate):
    """Motional current amplitude at the release, from a transient of the crystal at rest.

    The amplitude is fitted on the window from FIT_FROM after the release to the end, where the
    bias has settled, and taken back to the release at the small-signal growth rate (1/s).
    """
    period = 1.0 / crystal.FS
    step = period / STEPS_PER_PERIOD
    stop = RELEASE_AT + AFTER_RELEASE
    body = circuit.static_bench(release_lines(code, context.vdd), circuit.crystal_network(arm=True), quenched=True)
    body += [
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.9g} {RELEASE_AT + FIT_FROM:.9g} {step:.6g}",
        f"wrdata release.txt {crystal.MOTIONAL}",
        ".endc",
    ]
    context.run(f"release_{code}", "\n".join(body))
    table = measure.read_table(context.folder / "release.txt", ["time", crystal.MOTIONAL])
    return amplitude_at_release(table["time"], table[crystal.MOTIONAL], growth_rate, RELEASE_AT)


def amplitude_at_release(time, current, growth_rate, release_at):
    """Amplitude of a growing sinusoid, fitted on the record and taken back to release_at.

    Returns the amplitude and the measured frequency.
    """
    found = measure.frequency(time, current)
    amplitude = measure.window_amplitude(time, current, found)
    centre = 0.5 * (time[0] + time[-1]) - release_at
    return amplitude * math.exp(-growth_rate * centre), found


def port_noise(context, code, mode="search"):
    """Open-circuit noise density (V/rtHz) across the motional arm's port at fs."""
    body = circuit.static_bench(circuit.code_levels(code, mode))
    body += [
        "itest xo xi dc 0 ac 1",
        ".control",
        f"noise v(xi, xo) itest lin 1 {crystal.FS:.9g} {crystal.FS:.9g}",
        "setplot noise1",
        "let port_noise_density = onoise_spectrum",
        "print port_noise_density",
        ".endc",
    ]
    values = context.run(f"noise_{mode}_{code}", "\n".join(body), ["port_noise_density"])
    return values["port_noise_density"]

