"""Command-line requests that must stop with a clear message"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(*arguments):
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--mode", "xpm"], "unknown MODE"),
        (["--code", "40"], "CODE must be an integer from 0 to 31"),
        (["--code", "nine"], "CODE must be an integer from 0 to 31"),
        (["--corner", "nokit"], "unknown corner 'nokit'"),
    ],
)
def test_rn_refuses(arguments, message):
    result = run("scripts/rn.py", *arguments)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("bench", ["benches/wake.py", "benches/search.py", "benches/model.py"])
def test_bench_refuses_unknown_corner(bench):
    result = run(bench, "nokit")
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


def test_resolve_corner_by_process():
    sys.path.insert(0, str(ROOT))
    from winxo import spice

    assert spice.resolve_corner("ss", "70") == "slow_hot"
    assert spice.resolve_corner("ss", "-20") == "slow_cold"
    assert spice.resolve_corner("ss") == "slow_cold"
    assert spice.resolve_corner("ff") == "fast_hot"
    assert spice.resolve_corner("tt") == "tt"


@pytest.mark.parametrize("arguments, message", [(["--corners", "nokit"], "unknown corner nokit"), (["-j", "8"], "1 to 3 jobs")])
def test_make_model_refuses(arguments, message):
    result = run("scripts/model.py", *arguments)
    assert result.returncode != 0
    assert message in result.stderr
