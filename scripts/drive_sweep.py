#!/usr/bin/env python3
"""gm_lpm current and fundamental Gm against drive"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import circuit, command, crystal, measure, spice  # noqa: E402

AMPLITUDES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3)
CYCLES = 48
FIT_CYCLES = 16


def levels_at(context, code):
    """DC levels of XI and XO in LPM at the code, from the whole core's operating point."""
    body = circuit.static_bench(circuit.code_levels(code, "lpm"))
    body += [".control", "op", "let xi_dc = v(xi)", "let xo_dc = v(xo)", "print xi_dc xo_dc", ".endc"]
    values = context.run(f"levels_{code}", "\n".join(body), ["xi_dc", "xo_dc"])
    return values["xi_dc"], values["xo_dc"]


def drive(context, code, amplitude, xi_dc, xo_dc):
    """Mean core current and fundamental XO short-circuit current with XI driven at an amplitude.

    XI is driven through 100 ohm and XO held at its DC level, so the loop is open and the
    current into the XO source is the output current of gm_lpm (and of the off gm_hpm).
    """
    period = 1.0 / crystal.FS
    step = period / 200
    body = circuit.supplies() + circuit.top() + circuit.static_controls(circuit.code_levels(code, "lpm")) + [
        f"vdrive xi_s 0 dc {xi_dc:.6g} sin({xi_dc:.6g} {amplitude:.6g} {crystal.FS:.9g})",
        "rdrive xi_s xi 100",
        f"vhold xo 0 dc {xo_dc:.6g}",
        ".nodeset v(xdut.xlatch.held)=0 v(xdut.xlatch.held_n)={vdd}",
        ".options method=trap reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {CYCLES * period:.9g} {(CYCLES - FIT_CYCLES) * period:.9g} {step:.6g}",
        "let idd = -i(vdd)",
        "let iref_pin = (v(iref) - v(iref_s)) / 10k",
        "let ibhp_pin = (v(ibhp) - v(ibhp_s)) / 10k",
        "let core = idd - iref_pin - ibhp_pin",
        "let output = -i(vhold)",
        "wrdata drive.txt core output v(xi)",
        ".endc",
    ]
    context.run(f"drive_{code}_{round(amplitude * 1e3)}mv", "\n".join(body))
    table = measure.read_table(context.folder / "drive.txt", ["time", "core", "output", "v(xi)"])
    xi = measure.phasor(table["time"], table["v(xi)"], crystal.FS)
    output = measure.phasor(table["time"], table["output"], crystal.FS)
    return float(table["core"].mean()), abs(output / xi), abs(xi)


def main():
    parser = argparse.ArgumentParser(description="Log mean current and fundamental Gm of gm_lpm against drive.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default=None)
    parser.add_argument("--code", type=int, default=10)
    options = parser.parse_args()
    if not 0 <= options.code <= 31:
        sys.exit(f"drive sweep: CODE must be from 0 to 31, not {options.code}")
    try:
        corner = spice.resolve_corner(options.corner, options.temp)
    except spice.SpiceError as error:
        sys.exit(f"drive sweep: {error}")
    folder = spice.ROOT / "build" / "drive_sweep" / f"{corner}_{options.code}"
    context = spice.Context(corner, folder, options.temp)
    print(f"gm_lpm driven on XI at code {options.code}, {corner} ({context.temp:g} C, {context.vdd:g} V)", flush=True)

    # Hold XO and drive XI about their LPM levels
    xi_dc, xo_dc = levels_at(context, options.code)
    print(f"XI at {xi_dc:.4f} V, XO held at {xo_dc:.4f} V")
    print(f"{'drive mV':>9} {'XI mV':>8} {'IDD uA':>8} {'Gm uS':>8}")
    rest = None
    for amplitude in AMPLITUDES:
        current, gm, xi = drive(context, options.code, amplitude, xi_dc, xo_dc)
        rest = current if rest is None else rest
        print(f"{amplitude * 1e3:9.0f} {xi * 1e3:8.1f} {current * 1e6:8.3f} {gm * 1e6:8.2f}", flush=True)
        print(f"idd_{round(amplitude * 1e3)}mv_ua = {current * 1e6:.4f}")
        print(f"gm_{round(amplitude * 1e3)}mv_us = {gm * 1e6:.3f}")
    print(f"idd_rise_pct = {(current / rest - 1) * 100:.2f}")
    if not math.isfinite(current):
        sys.exit("drive sweep: current not measured")


if __name__ == "__main__":
    command.run(main, "drive sweep")
