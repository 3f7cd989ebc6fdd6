#!/usr/bin/env python3
"""Mode-change bench"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, crystal, mode_change, modes, search, spice  # noqa: E402

FORMATS = {
    "code": "d", "lpm_code": "d", "lpm_hold": "d", "lpm_window_cycles": "d", "hpm_window_cycles": "d",
    "lpm_ratio": ".6f", "hpm_ratio": ".6f", "arm_preload_ma": ".5f",
}


def main():
    parser = argparse.ArgumentParser(description="HPM to LPM and back on transistors with the search logic.")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("temp", nargs="?", default=None)
    parser.add_argument("--code", default=None, help="held code (default: the code that the search finds)")
    parser.add_argument("--load-at-hp-fall", action="store_true",
                        help="give the code by LOAD in the cycle of the HP fall, not in HPM")
    options = parser.parse_args()
    if options.code is not None and (not options.code.isdigit() or not 0 <= int(options.code) <= 31):
        sys.exit(f"mode-change bench: CODE must be an integer from 0 to 31, not {options.code!r}")

    started = time.monotonic()
    tag = "_load_at_hp_fall" if options.load_at_hp_fall else ""
    context = spice.bench_context("mode_change", [options.corner, options.temp or ""], tag)
    print(f"mode-change bench at {context.corner} ({context.temp:g} C, {context.vdd:g} V), schematic", flush=True)

    # Find the held code
    result = None
    if options.code is None:
        result = search.run_search(context)
        if result["fault"]:
            print("note: the search ended in FAULT, so the logic holds code 31")
        code = result["code"]
    else:
        code = int(options.code)
        print(f"held code {code} from the command line")

    # Start HPM at the settled swing that the model bench finds
    arm_current, hpm_xi = modes.settled_hpm(context)
    print(f"settled HPM: {arm_current * 1e3:.4f} mA in the arm, XI {hpm_xi * 1e3:.1f} mV", flush=True)

    # Run the whole sequence
    timeline = mode_change.Timeline()
    if options.load_at_hp_fall:
        print(f"LOAD of code {code} in the cycle of the HP fall", flush=True)
    print(f"whole circuit at code {code}: HP low at {timeline.hp_low * 1e6:.1f} us, "
          f"LPM from about {timeline.lpm_entry * 1e6:.0f} us, HP high at {timeline.hp_high * 1e6:.1f} us, "
          f"end at {timeline.stop * 1e6:.1f} us", flush=True)
    figures = mode_change.run(context, code, arm_current, timeline, load_at_hp_fall=options.load_at_hp_fall)

    # Print the figures
    figures["code"] = code
    figures["settled_hpm_xi_mv"] = hpm_xi * 1e3
    # Predict the LPM margin from the block sweep, compressed to the swing in the window
    if result is not None:
        swing = figures["lpm_window_xi_mv"] * 1e-3
        figures["lpm_expected_margin_ohm"] = result["rn"][code] * result["compression"](swing) - crystal.RM
    figures["wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.4f')}}")
    print(f"LPM window: {figures['lpm_window_cycles']} cycles from {figures['lpm_window_start_us']:.2f} us; "
          f"HPM window: {figures['hpm_window_cycles']} cycles from {figures['hpm_window_start_us']:.2f} us")
    print(f"plot: {context.folder / 'mode_change.png'}")

    # Print the design failures
    found = mode_change.failures(figures, code, context.vdd)
    for failure in found:
        print(f"failure: {failure}")
    print(f"mode_change_failures = {len(found)}")


if __name__ == "__main__":
    command.run(main, "mode-change bench")
