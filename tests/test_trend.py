import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/trend"
RISING = ["--x", "cell_ratio", "--y", "read_snm_mv", "--rises"]
FALLING = ["--x", "cell_ratio", "--y", "read_snm_mv", "--falls"]

# Each case, its arguments, whether the check must pass and the words it must print
CASES_TABLE = [
    ("rising", RISING + ["--corner", "tt"], True, "rises over cell_ratio at tt, from 212.6 to 269.7 in 3 points"),
    ("rising", FALLING + ["--corner", "tt"], False, "does not fall at tt from 1 to 1.5"),
    ("falling", FALLING + ["--corner", "tt"], True, "falls over cell_ratio at tt"),
    ("falling", RISING + ["--corner", "tt"], False, "does not rise at tt from 1 to 1.5"),
    ("flat", RISING + ["--corner", "tt"], False, "does not rise at tt from 1.5 to 2: 236 then 236"),
    ("flat", FALLING + ["--corner", "tt"], False, "does not fall"),
    ("single", RISING + ["--corner", "tt"], False, "1 points at tt"),
    ("rising", RISING + ["--corner", "ff_hot"], False, "0 points at ff_hot"),
    ("garbled", RISING + ["--corner", "tt"], False, "row 3 holds no number"),
    ("short_row", RISING + ["--corner", "tt"], False, "row 2 holds no number"),
    ("no_column", RISING + ["--corner", "tt"], False, "has no column read_snm_mv"),
    ("empty", RISING + ["--corner", "tt"], False, "holds no rows"),
    ("missing", RISING + ["--corner", "tt"], False, "cannot read"),
    ("two_unsorted", RISING + ["--corner", "tt"], True, "from 212.6 to 269.7 in 2 points"),
    ("same_x", RISING + ["--corner", "tt"], False, "two points at 1 at tt"),
    ("worst_first", RISING + ["--corner", "worst"], False, "does not rise at fs_hot"),
    ("worst_last", RISING + ["--corner", "worst"], False, "does not rise at fs_hot"),
    ("worst_other", RISING + ["--corner", "worst"], False, "does not rise at tt"),
    ("worst_other", RISING + ["--corner", "fs_hot"], True, "rises over cell_ratio at fs_hot"),
]


def trend(name, arguments):
    result = subprocess.run([sys.executable, "study/trend.py", f"{CASES}/{name}.csv", *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("name, arguments, passes, words", CASES_TABLE,
                         ids=[f"{case[0]}-{'-'.join(case[1][-3:])}" for case in CASES_TABLE])
def test_trend(name, arguments, passes, words):
    status, output = trend(name, arguments)
    assert (status == 0) == passes, output
    assert words in output


def test_no_direction_fails():
    status, output = trend("rising", ["--x", "cell_ratio", "--y", "read_snm_mv", "--corner", "tt"])
    assert status != 0


# A broken trend passes only while it stands on the pending list, and a listed trend that holds fails
PENDING = [
    ("falling", "miss:trend:cell_ratio_tt", True, "open as miss:trend:cell_ratio_tt on the pending list"),
    ("falling", "miss:trend:cell_ratio_fs_hot", False, "does not rise at tt"),
    ("rising", "miss:trend:cell_ratio_tt", False, "stands on the pending list, but the trend holds"),
    ("garbled", "miss:trend:cell_ratio_tt", False, "row 3 holds no number"),
    ("single", "miss:trend:cell_ratio_tt", False, "1 points at tt"),
]


@pytest.mark.parametrize("name, key, passes, words", PENDING, ids=[f"{case[0]}-{case[1]}" for case in PENDING])
def test_pending(name, key, passes, words):
    status, output = trend(name, RISING + ["--corner", "tt", "--pending", f"{CASES}/pending", "--key", key])
    assert (status == 0) == passes, output
    assert words in output


def test_missing_pending_list_fails():
    status, output = trend("rising", RISING + ["--corner", "tt", "--pending", f"{CASES}/no_pending",
                                               "--key", "miss:trend:cell_ratio_tt"])
    assert status != 0
    assert "cannot read" in output


def test_key_without_list_fails():
    status, output = trend("rising", RISING + ["--corner", "tt", "--key", "miss:trend:cell_ratio_tt"])
    assert status != 0
