#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the ranges"""

import argparse
import concurrent.futures
import contextlib
import io
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, measure, search, spice  # noqa: E402

# Slow and cold at both supplies, fast and hot at the low supply, and MOS against passives
CASES = {
    "ss_cold_1v32": {"process": "ss", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_1v08": {"process": "ff", "vdd": 1.08, "temp": 70, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_bcs_cold": {"process": "ss", "vdd": 1.08, "temp": -20, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_wcs_cold": {"process": "ff", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_wcs_hot": {"process": "ff", "vdd": 1.32, "temp": 70, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}

# Plain decks, their post script, and the rows that judge them
DECKS = {
    "rn_core": ("benches/rn_core.sp", None),
    "rn_hpm": ("benches/rn_hpm.sp", None),
    "no_arm_lpm": ("benches/no_arm_lpm.sp", "benches/loop_gain.py"),
    "no_arm_hpm": ("benches/no_arm_hpm.sp", "benches/loop_gain.py"),
}
ROWS = [
    ("search", "rn_lpm_ohm", ">=", 200.0),
    ("search", "codes_above_min", "<=", 3.0),
    ("search", "rb_in_window", ">=", 1.0),
    ("rn_core", "rn_ohm", ">=", 200.0),
    ("rn_hpm", "rn_ohm", ">=", 250.0),
    ("no_arm_lpm", "ring_ratio", "<=", 0.5),
    ("no_arm_hpm", "ring_ratio", "<=", 0.5),
]
EXTRACTED = spice.ROOT / "build" / "extracted" / "gm_lpm.spice"


def run_case(name, benches, cells):
    """Every bench of one crossing; returns the figures of each bench."""
    spec = dict(CASES[name], name=name)
    figures = {}
    for bench in benches:
        context = spice.Context(name, spice.ROOT / "build" / "crossings" / name / bench, spec=spec, cells=cells)
        try:
            figures[bench] = run_bench(context, bench)
        except (spice.SpiceError, measure.MeasureError, subprocess.CalledProcessError) as error:
            figures[bench] = {"error": str(error)}
        print(f"  {name} {bench} {'failed' if 'error' in figures[bench] else 'done'}", flush=True)
    return figures


def run_bench(context, bench):
    """Figures of one bench in its context."""
    if bench == "search":
        with contextlib.redirect_stdout(io.StringIO()) as log:
            search.run_search(context)
        text = log.getvalue()
        (context.folder / "search.log").write_text(text)
        result = spice.parse_figures(text)
        result["rn_lpm_ohm"] = result[f"rn_code_{int(result['searched_code'])}_ohm"]
        if "c200" in result:
            result["codes_above_min"] = result["searched_code"] - result["c200"]
        return result
    deck, post = DECKS[bench]
    result = context.run(bench, spice.plain_deck(spice.ROOT / deck))
    if post:
        output = subprocess.run([sys.executable, str(spice.ROOT / post), str(context.folder)],
                                capture_output=True, text=True, check=True).stdout
        result.update(spice.parse_figures(output))
    return result


def judge(value, relation, limit):
    return value >= limit if relation == ">=" else value <= limit


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings of the ranges.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cases", nargs="*", default=list(CASES))
    options = parser.parse_args()
    unknown = [case for case in options.cases if case not in CASES]
    if unknown:
        sys.exit(f"crossings: unknown case {', '.join(unknown)} (one of {', '.join(CASES)})")
    if not EXTRACTED.is_file():
        sys.exit(f"crossings: no extracted gm_lpm at {EXTRACTED}, run make core first")
    cells = {"gm_lpm": EXTRACTED}
    benches = ["search"] + list(DECKS)
    print(f"crossings {', '.join(options.cases)}: {', '.join(benches)}, gm_lpm extracted", flush=True)

    # Run the cases, two at a time
    with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
        jobs = {case: pool.submit(run_case, case, benches, cells) for case in options.cases}
        results = {case: job.result() for case, job in jobs.items()}

    # Judge each row at each crossing
    missed = failed = 0
    for case in options.cases:
        print(f"{case} ({', '.join(f'{key} {value}' for key, value in CASES[case].items())})")
        for bench, figure, relation, limit in ROWS:
            result = results[case][bench]
            if "error" in result:
                failed += 1
                print(f"  {bench}.{figure} did not run: {result['error']}")
                continue
            value = result.get(figure)
            if value is None:
                failed += 1
                print(f"  {bench}.{figure} was not printed")
                continue
            verdict = "met" if judge(value, relation, limit) else "MISSED"
            missed += verdict == "MISSED"
            print(f"  {bench}.{figure} = {value:.4g} ({relation} {limit:g}) {verdict}")
        found = results[case]["search"]
        if "error" not in found:
            print(f"  search c200 = {found.get('c200', 'none')}, searched code {found['searched_code']:.0f},"
                  f" rb {found['rb_ohm']:.1f} ohm, trip {found['trip_xi_mv']:.1f} mV,"
                  f" start {found['start_level_uv']:.2f} uV")
    print(f"crossings_missed = {missed}")
    print(f"crossings_not_run = {failed}")
    if failed:
        sys.exit(f"crossings: {failed} figures could not be measured")


if __name__ == "__main__":
    command.run(main, "crossings")
