import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
from tables import TEN_T_ROWS, Failure, margin, read_limits, read_values, worst_corners, worst_point  # noqa: E402

CASES = ROOT / "tests/cases/worst"
LIMITS = ROOT / "signoff/sram.limits.toml"
BITCELL_ROWS = ROOT / "signoff/bitcells.toml"
CORNERS = ("tt", "ff_hot", "fs_hot", "sf_cold", "fs_cold")
EXPECTED = {"hold": "ff_hot", "read": "fs_hot", "write": "sf_cold", "drv": "fs_cold", "leakage": "ff_hot"}


@pytest.mark.parametrize("case", ["least_first", "least_last"])
@pytest.mark.parametrize("corners", [CORNERS, tuple(reversed(CORNERS))], ids=["forward", "reversed"])
def test_worst_corners_in_both_orders(case, corners):
    assert worst_corners(CASES / f"{case}.csv", LIMITS, corners) == EXPECTED


@pytest.mark.parametrize("case", ["least_first", "least_last"])
@pytest.mark.parametrize("corners", [CORNERS + ("sf_hot",), tuple(reversed(CORNERS + ("sf_hot",)))],
                         ids=["forward", "reversed"])
def test_worst_10t_drv_in_both_orders(case, corners):
    assert worst_corners(CASES / f"{case}.csv", BITCELL_ROWS, corners, TEN_T_ROWS, leakage=None) == \
        {"drv_10t": "sf_hot"}


def test_10t_drv_missing_at_a_corner_fails():
    with pytest.raises(Failure, match="no figure of row retention_drv_10t at ss_cold"):
        worst_corners(CASES / "least_first.csv", BITCELL_ROWS, CORNERS + ("ss_cold",), TEN_T_ROWS, leakage=None)


def test_10t_drv_missing_fails():
    with pytest.raises(Failure, match="has no figure of row retention_drv_10t"):
        worst_corners(CASES / "missing_row.csv", BITCELL_ROWS, CORNERS, TEN_T_ROWS, leakage=None)


@pytest.mark.parametrize("points", [[("tt", 0.48), ("ff_hot", 0.41)], [("ff_hot", 0.41), ("tt", 0.48)]])
def test_least_of_a_lower_limit(points):
    assert worst_point(points, read_limits(LIMITS)["hold_snm"]) == ("ff_hot", 0.41)


@pytest.mark.parametrize("points", [[("tt", 0.14), ("fs_cold", 0.21)], [("fs_cold", 0.21), ("tt", 0.14)]])
def test_greatest_of_an_upper_limit(points):
    assert worst_point(points, read_limits(LIMITS)["retention_drv"]) == ("fs_cold", 0.21)


@pytest.mark.parametrize("points", [[("tt", 1.2002), ("ss_cold", 1.1995)], [("ss_cold", 1.1995), ("tt", 1.2002)]])
def test_nearer_side_of_a_window(points):
    row = {"name": "supply", "min": 1.199, "max": 1.201}
    assert worst_point(points, row) == ("ss_cold", 1.1995)


def test_row_missing_at_a_corner_fails():
    with pytest.raises(Failure, match="no figure of row write_margin at sf_cold, so it is no whole run"):
        worst_corners(CASES / "missing_corner.csv", LIMITS, CORNERS)


def test_missing_row_fails():
    with pytest.raises(Failure, match="has no figure of row retention_drv"):
        worst_corners(CASES / "missing_row.csv", LIMITS, CORNERS)


@pytest.mark.parametrize("case, words", [
    ("garbled", "'not a number' is not a number"),
    ("short_line", "line 2: cannot read"),
    ("no_header", "does not start with the header"),
    ("no_such_file", "cannot read the sign-off report"),
])
def test_bad_report_fails(case, words):
    with pytest.raises(Failure, match=words):
        read_values(CASES / f"{case}.csv")


def test_missing_leakage_run_fails():
    with pytest.raises(Failure, match="cannot read .*leakage_8t/tt_cold/run.log"):
        worst_corners(CASES / "with_tt_cold.csv", LIMITS, (*CORNERS, "tt_cold"))


def test_leakage_run_without_figure_fails():
    with pytest.raises(Failure, match="standby is printed 0 times, not once"):
        worst_corners(CASES / "with_ss_cold.csv", LIMITS, (*CORNERS, "ss_cold"))


@pytest.mark.parametrize("row, value, inside", [
    ("hold_snm", 0.30001, True), ("hold_snm", 0.29999, False),
    ("retention_drv", 0.44999, True), ("retention_drv", 0.45001, False),
])
def test_margin_just_past_a_limit(row, value, inside):
    assert (margin(value, read_limits(LIMITS)[row]) >= 0) == inside


def test_row_without_a_limit_fails():
    with pytest.raises(Failure, match="has no limit"):
        margin(0.3, {"name": "unbounded"})
