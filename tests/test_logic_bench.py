"""Search logic bench on tables with known answers"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "logic" / "hand_tt.txt"


def run(tmp_path, *tables, reset_test=False):
    arguments = [sys.executable, "benches/logic.py", "--only-tables", "--no-divider", "--tables", *map(str, tables)]
    if not reset_test:
        arguments.append("--no-reset-test")
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                                 "SIGNOFF_DIR": str(tmp_path / "run")})
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


def values(output, name):
    return [int(value) for value in re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)]


def edited(tmp_path, name, change):
    """A copy of the hand table with one change to its lines."""
    lines = change(HAND.read_text().splitlines())
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hand_table_holds_its_code(tmp_path):
    result = run(tmp_path, HAND, reset_test=True)
    assert result.returncode == 0
    assert values(result.stdout, "failures") == [0]
    assert values(result.stdout, "cases") == [3]
    assert values(result.stdout, "unknown_outputs") == [0]
    assert re.search(r"pass  hand_tt search: code 10, fault 0, 24 steps", result.stdout)


@pytest.mark.parametrize("wrong", ["expect_code 11", "expect_code 9", "expect_fault 1"])
def test_wrong_expectation_is_a_listed_miss(tmp_path, wrong):
    key = wrong.split()[0]
    table = edited(tmp_path, "wrong.txt", lambda lines: [wrong if line.startswith(key) else line for line in lines])
    result = run(tmp_path, table)
    assert result.returncode == 0
    assert values(result.stdout, "failures") == [3]
    assert "miss: wrong search" in result.stdout


def test_growth_with_flipped_sign_moves_the_code(tmp_path):
    # Code 9 starts the crystal in the hand table; without it the search stops one code higher
    table = edited(tmp_path, "flipped.txt",
                   lambda lines: [re.sub(r"growth (\S+)", r"growth -\1", line) if line.startswith("code 9 ") else line
                                  for line in lines])
    result = run(tmp_path, table)
    assert values(result.stdout, "failures") == [3]
    assert "reference held code 11, table expects 10" in result.stdout


@pytest.mark.parametrize(
    "change",
    [
        lambda lines: [line for line in lines if not line.startswith("code 17 ")],
        lambda lines: [line.replace("growth", "grwoth") if line.startswith("code 3 ") else line for line in lines],
        lambda lines: [line + " 7" if line.startswith("trip") else line for line in lines],
        lambda lines: [line.replace("start 4.20e-06", "start 4.2e-06x") if line.startswith("code 5 ") else line
                       for line in lines],
        lambda lines: [line for line in lines if not line.startswith("quench_rate")],
        lambda lines: [line.replace("-2000", "2000").replace("-1.234e+05", "1.234e+05") for line in lines],
        lambda lines: lines + ["code 4 growth 1 start 1e-6"],
    ],
    ids=["missing code", "misspelt word", "extra value", "trailing letter", "no quench rate", "positive quench rate",
         "code twice"],
)
def test_garbled_table_stops_the_bench(tmp_path, change):
    result = run(tmp_path, edited(tmp_path, "garbled.txt", change))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_table_stops_the_bench(tmp_path):
    result = run(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no table" in result.stderr


def run_divider(root, tmp_path):
    arguments = [sys.executable, "benches/logic.py", "--only-tables", "--no-reset-test", "--tables", str(HAND)]
    result = subprocess.run(arguments, cwd=root, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                                 "SIGNOFF_DIR": str(tmp_path / "run")})
    print(result.stdout[-3000:], result.stderr[-2000:])
    return result


def test_divider_bench_passes(tmp_path):
    result = run_divider(ROOT, tmp_path)
    assert result.returncode == 0
    assert values(result.stdout, "divider_failures") == [0]
    assert values(result.stdout, "divider_periods")[0] >= 2000
    assert values(result.stdout, "failures") == [0]


def test_divider_stop_at_high_end_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches", "tests/rtl"):
        shutil.copytree(ROOT / folder, copy / folder)
    patched = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "divider_stop_high.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stderr
    result = run_divider(copy, tmp_path)
    assert result.returncode == 0
    assert values(result.stdout, "divider_failures")[0] > 0
    assert "failed: stop_at_low_end" in result.stdout
