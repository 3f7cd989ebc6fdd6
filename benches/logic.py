#!/usr/bin/env python3
"""Search logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
RTL = [ROOT / "rtl" / "xo_search.sv"]
BENCH = [ROOT / "tests" / "rtl" / "crystal_detector.sv", ROOT / "tests" / "rtl" / "xo_search_bench.sv"]
RESET_TEST = [ROOT / "rtl" / name for name in ("xo_divider.sv", "xo_logic.sv", "xo_logic_cosim.sv")] + [
    ROOT / "tests" / "rtl" / "xo_logic_reset_tb.sv"]
DIVIDER = [ROOT / "rtl" / "xo_divider.sv", ROOT / "tests" / "rtl" / "xo_divider_tb.sv"]
KIT_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")


class LogicError(RuntimeError):
    """A simulation that could not run to its figure."""


def kit_libraries():
    """The kit's cell and primitive models, for the cells that the RTL instantiates by name."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_VERILOG]
    for path in paths:
        if not os.environ.get("PDK_ROOT") or not path.is_file():
            raise LogicError(f"no {path}: PDK_ROOT must name the kit")
    return paths


def simulate(name, sources, folder, plusargs=(), libraries=()):
    """Compile and run one Icarus testbench, echo its output, and return it."""
    program = folder / f"{name}.vvp"
    print(f"compiling {name}", flush=True)
    library_arguments = [argument for path in libraries for argument in ("-l", str(path))]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, sources),
                               *library_arguments], capture_output=True, text=True)
    messages = (compiled.stdout + compiled.stderr).splitlines()

    # Icarus parses the whole kit library and has no support for some of its specify paths,
    # which only the kit's other cells use, so those messages are counted rather than echoed
    kit = [line for line in messages if any(line.startswith(f"{path}:") for path in libraries)]
    for line in messages:
        if line not in kit:
            print(line, flush=True)
    if kit:
        print(f"{len(kit)} messages on the kit's library models not shown", flush=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name}")

    print(f"running {name}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(program), *plusargs], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=ROOT) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    output = "".join(lines)
    (folder / f"{name}.log").write_text(output)
    if process.returncode != 0:
        raise LogicError(f"{name} stopped with exit status {process.returncode}")
    return output


def figure(output, name, source):
    """The one value that a testbench printed under a name."""
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{source} printed {len(values)} values of {name}, not one")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", nargs="*", type=Path,
                        help="envelope tables to run (default: every table in tests/cases/logic)")
    parser.add_argument("--only-tables", action="store_true", help="skip the testbench's own tables")
    parser.add_argument("--no-reset-test", action="store_true", help="skip the reset test")
    parser.add_argument("--no-divider", action="store_true", help="skip the divider's testbench")
    parser.add_argument("--divider-vcd", type=Path,
                        help="write the divider's VCD of steady running to this file and run nothing else")
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Steady running of the divider alone, for the flow's power figure
    if arguments.divider_vcd:
        arguments.divider_vcd.parent.mkdir(parents=True, exist_ok=True)
        simulate("xo_divider_vcd", DIVIDER, folder, [f"+vcd={arguments.divider_vcd.resolve()}"], kit_libraries())
        if not arguments.divider_vcd.is_file():
            raise LogicError(f"the divider's testbench wrote no {arguments.divider_vcd}")
        return

    # Tables from the model and by hand
    tables = arguments.tables if arguments.tables is not None else sorted(CASES.glob("*.txt"))
    for table in tables:
        if not table.is_file():
            raise LogicError(f"no table {table}")
    listing = folder / "tables.txt"
    listing.write_text("".join(f"{table.resolve()}\n" for table in tables))
    models = [table.name for table in tables if table.name.startswith("model_")]
    print(f"{len(tables)} tables, {len(models)} from the model: {', '.join(models) or 'none yet'}", flush=True)

    plusargs = [f"+tables={listing}"] + (["+only_tables"] if arguments.only_tables else [])
    bench = simulate("xo_search_bench", RTL + BENCH, folder, plusargs)
    figure(bench, "cases", "xo_search_bench")
    figure(bench, "failures", "xo_search_bench")

    if not arguments.no_reset_test:
        reset = simulate("xo_logic_reset_tb", RTL + RESET_TEST, folder, libraries=kit_libraries())
        figure(reset, "unknown_outputs", "xo_logic_reset_tb")

    if not arguments.no_divider:
        divider = simulate("xo_divider_tb", DIVIDER, folder, libraries=kit_libraries())
        for name in ("divider_periods", "divider_checks", "divider_failures"):
            figure(divider, name, "xo_divider_tb")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic bench: {error}")
