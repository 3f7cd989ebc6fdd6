#!/usr/bin/env python3
"""Wake bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, crystal, search, spice, wake  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Search, then 300 cycles of the whole circuit in HOLD.")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("temp", nargs="?", default="")
    parser.add_argument("--preload-scale", type=float, default=1.0)
    options = parser.parse_args()
    scale = options.preload_scale
    if not 0.5 <= scale <= 2.0:
        sys.exit(f"wake bench: preload scale {scale} is outside 0.5 to 2")
    tag = "" if scale == 1.0 else f"_preload_{scale:g}"
    context = spice.bench_context("wake", [options.corner, options.temp], tag)
    print(f"wake bench at {context.corner}, seed {context.seed}", flush=True)

    # Search at the corner
    result = search.run_search(context)
    if result["fault"]:
        print("note: the search ended in FAULT, so the whole circuit runs at code 31")
    code = result["code"]

    # Run the whole circuit from HOLD
    preload = result["amplitude"] * scale
    print(f"whole circuit at code {code}, preloaded at {preload * 1e3:.4f} mV on XI", flush=True)
    figures = wake.run(context, code, preload, result["transimpedance"][code])
    # Expected growth from the block sweep, compressed to the preload amplitude
    net = result["rn"][code] * result["compression"](preload) - crystal.RM
    print(f"envelope_ratio = {figures['envelope_ratio']:.6f}")
    print(f"expected_ratio = {crystal.envelope_ratio_expected(net):.6f}")
    print(f"margin_ohm = {crystal.margin_ohm(figures['envelope_ratio']):.2f}")
    print(f"expected_margin_ohm = {net:.2f}")
    print(f"code_held = {figures['code_held']}")
    print(f"idd_lpm_ua = {figures['idd_lpm_ua']:.4f}")
    print(f"idd_clock_ua = {figures['idd_clock_ua']:.4f}")
    print(f"iref_pin_ua = {figures['iref_pin_ua']:.4f}")
    print(f"ibhp_pin_ua = {figures['ibhp_pin_ua']:.4f}")
    print(f"xi_amplitude_mv = {figures['xi_amplitude_mv']:.4f}")


if __name__ == "__main__":
    command.run(main, "wake bench")
