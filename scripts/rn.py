#!/usr/bin/env python3
"""Negative resistance near 16 MHz"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, crystal, measure, search, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Print small- and large-signal Rn near 16 MHz.")
    parser.add_argument("--mode", default="lpm")
    parser.add_argument("--code", default="15")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default=None)
    parser.add_argument("--vdd", default=None)
    options = parser.parse_args()

    # Check the request
    if options.mode not in ("lpm", "hpm"):
        sys.exit(f"rn: unknown MODE {options.mode!r}, use lpm or hpm")
    if not options.code.isdigit() or not 0 <= int(options.code) <= 31:
        sys.exit(f"rn: CODE must be an integer from 0 to 31, not {options.code!r}")
    try:
        corner = spice.resolve_corner(options.corner, options.temp)
    except spice.SpiceError as error:
        sys.exit(f"rn: {error}")
    code = int(options.code)
    folder = spice.ROOT / "build" / "rn" / f"{options.mode}_{code}_{corner}_{options.temp or 'nominal'}"
    context = spice.Context(corner, folder, options.temp, options.vdd)
    print(f"Rn of {options.mode} at code {code}, {corner} ({context.temp:g} C, {context.vdd:g} V)", flush=True)

    # Small signal at and around fs
    rn, transimpedance = search.rn_sweep(context, options.mode, [code])
    print(f"rn_small_signal_ohm = {rn[code]:.2f}")
    table = measure.read_table(context.folder / f"rn_{options.mode}_{code}.txt", ["frequency", "zr"])
    for frequency, real in zip(table["frequency"], table["zr"]):
        print(f"  {frequency / 1e6:9.4f} MHz  {-real:9.2f} ohm")

    # Large signal at set drives
    large = search.rn_large_signal(context, code, transimpedance[code], mode=options.mode)
    for amplitude, value in sorted(large.items()):
        print(f"rn_at_{amplitude * 1e3:.1f}mv_ohm = {value:.2f}")
    print(f"crystal Rm is {crystal.RM} ohm")


if __name__ == "__main__":
    command.run(main, "rn")
