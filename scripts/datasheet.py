#!/usr/bin/env python3
"""Winxo datasheet"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winxo import datasheet, datasheet_plots, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the last sign-off run.")
    parser.add_argument("--run", default=str(datasheet.ROOT / "build" / "signoff" / "winxo"),
                        help="sign-off run folder (default: build/signoff/winxo)")
    parser.add_argument("--output", default=str(datasheet.ROOT / "doc"), help="folder of datasheet.md and plots/")
    parser.add_argument("--mode-change", metavar="FOLDER",
                        help="redraw doc/plots/mode_change_tt.png from a make mode-change run folder, then stop")
    options = parser.parse_args()
    try:
        if options.mode_change:
            datasheet_plots.replot_mode_change(options.mode_change)
            return
        print(f"datasheet from {options.run}", flush=True)
        datasheet.write(options.run, options.output)
    except (datasheet.DatasheetError, measure.MeasureError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
