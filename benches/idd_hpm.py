#!/usr/bin/env python3
"""HPM benches started at the settled swing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, modes, spice  # noqa: E402

DECKS = {"idd_hpm": "the HPM supply current", "hpm_power_up": "HPM power-up from two starting states"}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in DECKS:
        sys.exit(f"usage: idd_hpm.py {{{'|'.join(DECKS)}}} [CORNER [TEMP]]")
    name = sys.argv[1]
    context = spice.bench_context(name, sys.argv[2:])
    print(f"{name} bench at {context.corner}, seed {context.seed}: {DECKS[name]}", flush=True)

    # Find the settled swing, then let the crystal go there
    current, xi = modes.settled_hpm(context)
    print(f"preload_ma = {current * 1e3:.5f}")
    print(f"settled_xi_mv = {xi * 1e3:.2f}")
    values = context.run(name, modes.preloaded_deck(Path(__file__).resolve().parent / f"{name}.sp", current))
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "HPM bench")
