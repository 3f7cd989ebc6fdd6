#!/usr/bin/env python3
"""Search bench"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, model, search, spice  # noqa: E402


def main():
    context = spice.bench_context("search", sys.argv[1:])
    print(f"search bench at {context.corner}, seed {context.seed}", flush=True)
    result = search.run_search(context)

    # Figures on transistors at the model's searched code
    code = result["code"]
    transistors = result["rn"][code]
    print(f"rn_lpm_ohm = {transistors:.2f}")
    print(f"model_error_pct = {model.error_pct(result['model'].rn(code), transistors):.3f}")
    if result["lowest"] is None:
        print("note: no code meets 200 ohm, so codes_above_min has no reference and is not printed")
    else:
        print(f"codes_above_min = {code - result['lowest']}")

    # CPU time of the bench and its ngspice runs
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    command.run(main, "search bench")
