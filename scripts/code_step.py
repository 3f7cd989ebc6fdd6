#!/usr/bin/env python3
"""Stage currents at each strobe of a search against their DC values"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import circuit, command, measure, search, spice  # noqa: E402

# Load drops that carry each stage's current: stage 1 and 2 from VDD, stage 3 from its switched end
STAGES = {
    "stage1": "v(vdd) - v(xdut.xlpm.drain1)",
    "stage2": "v(vdd) - v(xdut.xlpm.drain2)",
    "stage3": "v(xdut.xlpm.load3) - v(xo)",
}


def search_sequence(codes, vdd):
    """Control waveforms of a search from codes[0] down: quench at the new code, then dwell.

    Returns the control levels, the strobe times and the stop time.
    """
    step = search.QUENCH_TIME + search.DWELL_TIME
    edge = 0.2e-9
    starts = [index * step for index in range(len(codes))]

    def pwl(level_before, level_after):
        """Level switching at each step start and at each release."""
        points = [f"0 {level_before(0)}"]
        for index, start in enumerate(starts):
            release = start + search.QUENCH_TIME
            if index:
                points += [f"{start:.9g} {level_after(index - 1)}", f"{start + edge:.9g} {level_before(index)}"]
            points += [f"{release:.9g} {level_before(index)}",
                       f"{release + edge:.9g} {level_after(index)}"]
        return f"pwl({' '.join(points)})"

    levels = circuit.code_levels(codes[0], "search")
    for bit in range(5):
        level = lambda index, bit=bit: vdd if (codes[index] >> bit) & 1 else 0
        levels[f"code{bit}"] = pwl(level, level)
    levels["quench"] = pwl(lambda index: vdd, lambda index: 0)
    levels["lpe"] = pwl(lambda index: 0, lambda index: vdd)
    strobes = [start + step - 1e-6 for start in starts]
    return levels, strobes, len(codes) * step


def dc_drops(context, codes):
    """Load drops and VB in LPM at each code, from operating points."""
    body = circuit.static_bench(circuit.code_levels(codes[0], "search")) + [".control"]
    for code in codes:
        body += [f"alter vcode{bit}_s dc = {context.vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
        body += ["op"] + [f"let {name}_{code} = {expression}" for name, expression in STAGES.items()]
        body += [f"let vb_{code} = v(xdut.vb)", f"print {' '.join(f'{name}_{code}' for name in STAGES)} vb_{code}"]
    body += [".endc"]
    names = [f"{name}_{code}" for code in codes for name in list(STAGES) + ["vb"]]
    return context.run("code_step_dc", "\n".join(body), names)


def main():
    parser = argparse.ArgumentParser(description="Step CODE every dwell and compare stage currents at each strobe.")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--temp", default=None)
    parser.add_argument("--lowest", type=int, default=2)
    options = parser.parse_args()
    try:
        corner = spice.resolve_corner(options.corner, options.temp)
    except spice.SpiceError as error:
        sys.exit(f"code step: {error}")
    context = spice.Context(corner, spice.ROOT / "build" / "code_step" / corner, options.temp)
    codes = list(range(31, options.lowest - 1, -1))
    print(f"search from code 31 to {options.lowest} at {corner}, quench {search.QUENCH_TIME * 1e6:.0f} us,"
          f" dwell {search.DWELL_TIME * 1e6:.0f} us, motional arm removed", flush=True)

    # DC levels at each code
    dc = dc_drops(context, codes)

    # One transient through every step, sampled just before each strobe
    levels, strobes, stop = search_sequence(codes, context.vdd)
    body = circuit.static_bench(levels, quenched=True) + [".options method=gear reltol=1e-4", ".control"]
    body += [f"tran 0.1u {stop:.9g} 0 0.5u"]
    for index, (code, time) in enumerate(zip(codes, strobes)):
        for name, expression in STAGES.items():
            body += [f"let {name}_now = {expression}", f"meas tran {name}_at_{index} find {name}_now at={time:.9g}"]
        body += [f"meas tran vb_at_{index} find v(xdut.vb) at={time:.9g}"]
    body += [".endc"]
    names = [f"{name}_at_{index}" for index in range(len(codes)) for name in list(STAGES) + ["vb"]]
    values = context.run("code_step", "\n".join(body), names)

    # Compare at each strobe
    worst = 0.0
    print(f"{'code':>4} {'stage1':>8} {'stage2':>8} {'stage3':>8} {'VB mV':>8} {'DC VB mV':>9}")
    for index, code in enumerate(codes):
        ratios = [values[f"{name}_at_{index}"] / dc[f"{name}_{code}"] for name in STAGES]
        worst = max(worst, *(abs(ratio - 1) for ratio in ratios))
        print(f"{code:4d} " + " ".join(f"{ratio:8.4f}" for ratio in ratios)
              + f" {values[f'vb_at_{index}'] * 1e3:8.2f} {dc[f'vb_{code}'] * 1e3:9.2f}", flush=True)
    print(f"worst_stage_current_error_pct = {worst * 100:.3f}")
    if not worst == worst:
        raise measure.MeasureError("a stage current was not measured")


if __name__ == "__main__":
    command.run(main, "code step")
