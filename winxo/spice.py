"""ngspice runs for the command benches"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff" / "winxo.limits.toml"
DRAWN = ["gm_lpm", "bias_dac", "peak_det", "strongarm_latch"]
LEAVES = ["gm_lpm", "bias_dac", "gm_hpm", "load_bank", "peak_det", "strongarm_latch", "clock_slicer", "prescaler"]

# Log lines that void a run. The co-simulation lines are warnings to ngspice, which then runs on
# with the logic dead, so they are caught here.
FAILURE = re.compile(
    r"\b(error|aborted|timestep too small)\b|unable to open input file|mismatched xspice/co-simulator",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed no figure."""


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def resolve_corner(name, temp=None):
    """A corner of the limits by name, or by process (ss and ff pick the hot or cold one by TEMP)."""
    table = corners()
    if name in table:
        return name
    if name == "ss":
        return "slow_hot" if temp is not None and float(temp) > 27 else "slow_cold"
    if name == "ff":
        return "fast_hot"
    raise SpiceError(f"unknown corner {name!r}: use tt, ss, ff or one of {', '.join(table)}")


class Context:
    """Models, cells and folder of one corner and sample.

    Under the sign-off command, SIGNOFF_HEADER and SIGNOFF_NETLIST give them. Run by
    hand, the corner comes from the project's limits (or spec) and the cells from spice/
    (or the files that cells names by leaf).
    """

    def __init__(self, corner=None, folder=None, temp=None, vdd=None, spec=None, cells=None):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            self.header = Path(header).read_text()
            self.netlist = Path(netlist).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        else:
            table = corners()
            self.corner = corner or "tt"
            if spec is None:
                if self.corner not in table:
                    raise SpiceError(f"unknown corner {self.corner!r} (one of {', '.join(table)})")
                spec = table[self.corner]
            self.vdd = float(vdd if vdd is not None else spec["vdd"])
            self.temp = float(temp if temp is not None else spec["temp"])
            self.seed = 0
            self.folder = Path(folder or ROOT / "build" / "runs" / self.corner)
            self.header = header_text(spec, self.temp, self.vdd)
            cells = cells or {}
            self.netlist = "\n".join(Path(cells.get(leaf, ROOT / "spice" / f"{leaf}.spice")).read_text() for leaf in LEAVES)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "header.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.netlist)
        write_spiceinit(self.folder)

    def deck(self, name, body):
        """Write a deck that loads the corner and the cells ahead of the body."""
        text = "\n".join([
            f"* {name}",
            ".include header.spice",
            ".include cells.spice",
            f".include {ROOT / 'spice' / 'winxo.spice'}",
            f".include {STDCELL}",
            f".param vdd={self.vdd}",
            body,
            ".end",
            "",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, name, body, figures=()):
        """Run a deck and return the figures that it printed."""
        path = self.deck(name, body)
        log = self.folder / f"{name}.log"
        print(f"  ngspice {name} ({self.corner})", flush=True)
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", path.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT
            )
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SpiceError(f"{name}: ngspice exit {result.returncode}, see {log}")
        check_log(text, f"{name}: ", f" (see {log})")
        values = parse_figures(text)
        missing = [figure for figure in figures if figure not in values]
        if missing:
            raise SpiceError(f"{name}: no figure {', '.join(missing)} (see {log})")
        return values


def plain_deck(path, provided=("spice/winxo.spice", "sg13g2_stdcell.spice")):
    """Body of a plain deck for Context.run: its title and .end dropped, and its includes inlined.

    Includes that a Context already loads (the top and the kit's cells) are left out.
    """
    return "\n".join(_inlined(Path(path).read_text().splitlines()[1:], Path(path), provided))


def _inlined(lines, origin, provided):
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            body.append(line)
            continue
        name = os.path.expandvars(match.group(1))
        if any(name.endswith(item) for item in provided):
            continue
        included = Path(name) if Path(name).is_absolute() else ROOT / name
        if not included.is_file():
            raise SpiceError(f"{origin}: no include {name}")
        body += [f"* {match.group(1)}"] + _inlined(included.read_text().splitlines(), included, provided)
    return body


def header_text(spec, temp, vdd):
    process = spec["process"]
    res = spec.get("res", "typ")
    cap = spec.get("cap", "typ")
    hbt = spec.get("hbt", "typ")
    return "\n".join([
        f"* {spec['name']} corner",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{res}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{hbt}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text, prefix="", suffix=""):
    """Raise on the first log line that voids a run."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SpiceError(f"{prefix}{line.strip()}{suffix}")


def parse_figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def have_ngspice():
    return shutil.which("ngspice") is not None


def bench_context(bench, arguments, tag="", cells=None):
    """Context of a command bench: the sign-off run's, or CORNER [TEMP] given by hand, with the
    leaf netlists that cells names in place of spice/."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Context()
    name = arguments[0] if arguments else "tt"
    temp = arguments[1] if len(arguments) > 1 and arguments[1] else None
    corner = resolve_corner(name, temp)
    folder = ROOT / "build" / bench / f"{corner}_{temp or 'nominal'}{tag}"
    return Context(corner, folder, temp, cells=cells)
