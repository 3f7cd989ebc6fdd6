#!/usr/bin/env python3
"""Sleep-clock bench"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, search, sleep_clock, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="The whole circuit in LPM with CLK16 and CLK32K running.")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("temp", nargs="?", default="")
    parser.add_argument("--cycles", type=int, default=1300, help="crystal cycles (1300 hold two CLK32K periods)")
    parser.add_argument("--remeasure", action="store_true",
                        help="measure the record of the last run at the corner again, without simulating")
    parser.add_argument("--extracted", action="store_true",
                        help="take the drawn blocks from build/extracted (signoff extract), run by hand")
    options = parser.parse_args()
    if not 100 <= options.cycles <= 5000:
        sys.exit(f"sleep-clock bench: {options.cycles} cycles is outside 100 to 5000")
    cells = {cell: spice.ROOT / "build" / "extracted" / f"{cell}.spice" for cell in spice.DRAWN} \
        if options.extracted else None
    for path in (cells or {}).values():
        if not path.is_file():
            sys.exit(f"sleep-clock bench: no {path}, run signoff extract first")
    context = spice.bench_context("sleep_clock", [options.corner, options.temp], cells=cells)
    print(f"sleep-clock bench at {context.corner} ({context.temp:g} C, {context.vdd:g} V), seed {context.seed}, "
          f"{'drawn blocks extracted' if cells or os.environ.get('SIGNOFF_NETLIST') else 'schematic'}", flush=True)

    # Measure the last record again, or search and start from the settled swing at the held code
    if options.remeasure:
        figures = sleep_clock.measure_table(context.folder / "sleep_clock.txt", options.cycles, context.vdd)
    else:
        result = search.run_search(context)
        code = result["code"]
        amplitude = sleep_clock.settled_amplitude(result["model"], code)
        print(f"whole circuit at code {code}, {options.cycles} cycles from the settled {amplitude * 1e3:.2f} mV on XI",
              flush=True)
        figures = sleep_clock.run(context, code, amplitude, result["transimpedance"][code], options.cycles)
        print(f"held_code = {code}")
        print(f"settled_xi_mv = {amplitude * 1e3:.3f}")
        print(f"cpu_s = {figures['cpu_s']:.6g}")

    # Print the figures, each CLK32K period in CLK16 cycles
    for name in ("envelope_ratio", "xi_amplitude_mv", "idd_core_ua", "idd_clock_ua", "idd_sleep_clock_ua",
                 "clk16_missed"):
        print(f"{name} = {figures[name]:.6g}")
    for index, length in enumerate(figures["clk32k_periods"]):
        print(f"clk32k_period_{index + 1}_cycles = {length}")
    print(f"clk32k_periods = {len(figures['clk32k_periods'])}")
    wrong = [length for length in figures["clk32k_periods"] if length not in (488, 489)]
    print(f"clk32k_wrong_periods = {len(wrong)}")


if __name__ == "__main__":
    command.run(main, "sleep-clock bench")
