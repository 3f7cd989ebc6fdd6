#!/usr/bin/env python3
"""Model bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, modes, spice  # noqa: E402


def main():
    context = spice.bench_context("model", sys.argv[1:])
    print(f"model bench at {context.corner}, seed {context.seed}", flush=True)
    modes.run_model(context)


if __name__ == "__main__":
    command.run(main, "model bench")
