import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/retention_grid"

# Each search output against the hold_8t output at 0.45 V, whether the check must pass, and its words
PAIRS = [
    ("retention", "hold", True, "agree, 0.00 mV apart"),
    ("retention_above_inside", "hold", True, "agree, 1.99 mV apart"),
    ("retention_above_past", "hold", False, "disagree, 2.01 mV apart"),
    ("retention_below_inside", "hold", True, "agree, 1.99 mV apart"),
    ("retention_below_past", "hold", False, "disagree, 2.01 mV apart"),
    ("retention_garbled", "hold", False, "snm_450mv holds '0.1799.8', not a number"),
    ("retention_no_figure", "hold", False, "retention_8t printed no snm_450mv"),
    ("retention_twice", "hold", False, "2 result lines of retention_8t, not one"),
    ("retention_void", "hold", False, "retention_8t gave no figures"),
    ("retention_lowest", "hold", False, "search 398.02 mV and hold_8t 179.98 mV at 0.45 V disagree"),
    ("retention_truncated", "hold", False, "disagree"),
    ("retention", "hold_void", False, "hold_8t gave no figures"),
    ("hold", "retention", False, "0 result lines of retention_8t, not one"),
    ("retention", "missing", False, "cannot read"),
]


def check(*paths):
    result = subprocess.run([sys.executable, "checks/retention_grid.py", *paths],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("search, hold, passes, words", PAIRS, ids=[f"{case[0]}-{case[1]}" for case in PAIRS])
def test_pair(search, hold, passes, words):
    status, output = check(f"{CASES}/{search}.txt", f"{CASES}/{hold}.txt")
    assert (status == 0) == passes, output
    assert words in output


def test_one_argument_fails():
    status, output = check(f"{CASES}/retention.txt")
    assert status != 0
    assert "usage" in output
