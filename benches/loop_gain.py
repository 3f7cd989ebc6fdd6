#!/usr/bin/env python3
"""Loop gain at 0-degree crossings"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import command, measure  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "loop_gain.txt", ["frequency", "loop_magnitude", "loop_phase"])
    largest, count = measure.gain_at_zero_degrees(table["loop_phase"], table["loop_magnitude"])
    print(f"loop_gain_at_0deg = {largest:.6g}")
    print(f"zero_degree_crossings = {count}")


if __name__ == "__main__":
    command.run(main, "loop gain")
