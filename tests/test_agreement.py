import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/agreement"

# Each study folder against each sign-off folder, whether the check must pass and the words it must print
PAIRS = [
    ("study_agree", "signoff", True, "cell_ratio 1.5 at tt: study 235.98 mV, sign-off read_6t.snm 235.98 mV, 0.00 mV apart, agree"),
    ("study_agree", "signoff", True, "pullup_ratio 0.5 at tt: study 376.64 mV, sign-off write_8t.margin 376.64 mV"),
    ("study_above_inside", "signoff", True, "1.99 mV apart, agree"),
    ("study_above_past", "signoff", False, "2.01 mV apart, disagree"),
    ("study_below_inside", "signoff", True, "1.99 mV apart, agree"),
    ("study_below_past", "signoff", False, "2.01 mV apart, disagree"),
    ("study_write_past", "signoff", False, "pullup_ratio 0.5 at tt: study 374.63 mV, sign-off write_8t.margin 376.64 mV, 2.01 mV apart, disagree"),
    ("study_garbled", "signoff", False, "a row without a number"),
    ("study_doubled", "signoff", False, "2 rows at ratio 1.5 and tt, not one"),
    ("study_missing_row", "signoff", False, "0 rows at ratio 1.5 and tt, not one"),
    ("study_none", "signoff", False, "cannot read"),
    ("study_agree", "signoff_doubled", False, "snm is printed 2 times, not once"),
    ("study_agree", "signoff_garbled", False, "snm holds '2.35.98e-01', not a number"),
    ("study_agree", "signoff_missing", False, "cannot read"),
]


def agreement(*arguments):
    result = subprocess.run([sys.executable, "study/agreement.py", *arguments, "--sizes", f"{CASES}/sizes.tcl"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("study, signoff, passes, words", PAIRS, ids=[f"{case[0]}-{case[1]}" for case in PAIRS])
def test_pair(study, signoff, passes, words):
    status, output = agreement(f"{CASES}/{study}", f"{CASES}/{signoff}")
    assert (status == 0) == passes, output
    assert words in output


def test_corner_without_rows_fails():
    status, output = agreement(f"{CASES}/study_agree", f"{CASES}/signoff", "--corners", "tt,sf_cold")
    assert status != 0
    assert "0 rows at ratio 1.5 and sf_cold" in output


def test_missing_sizes_fails():
    result = subprocess.run([sys.executable, "study/agreement.py", f"{CASES}/study_agree", f"{CASES}/signoff",
                             "--sizes", f"{CASES}/no_sizes.tcl"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stdout
