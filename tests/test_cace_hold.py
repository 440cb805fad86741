import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cace_hold"
TARGET = "parameter/run_1"


@pytest.fixture
def case(tmp_path):
    """A copy of the CACE run and the sign-off output, which a test may change before the check reads it."""
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def check(case):
    result = subprocess.run([sys.executable, "checks/cace_hold.py", "--datasheet", case / "datasheet.yaml",
                             "--parameter", case / "parameter", "--signoff", case / "signoff.txt",
                             "--configuration", "signoff/sram.toml", "--corner", "ff_hot", "--vdd", "0.45"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def set_snm(case, text):
    (case / TARGET / "hold_8t_1.data").write_text(f"4.5e-01 {text} 1.6899e-01 1.0e-05\n")


@pytest.mark.parametrize("snm, passes, words", [
    ("1.6899e-01", True, "agree, 0.99 mV apart"),
    ("1.6701e-01", True, "agree, 0.99 mV apart"),
    ("1.6901e-01", False, "disagree, 1.01 mV apart"),
    ("1.6699e-01", False, "disagree, 1.01 mV apart"),
], ids=["above-inside", "below-inside", "above-past", "below-past"])
def test_pair(case, snm, passes, words):
    set_snm(case, snm)
    status, output = check(case)
    assert (status == 0) == passes, output
    assert words in output


def test_garbled_value_fails(case):
    set_snm(case, "1.68x9e-01")
    status, output = check(case)
    assert status == 1, output
    assert "snm holds '1.68x9e-01', not a number" in output


def test_missing_data_file_fails(case):
    (case / TARGET / "hold_8t_1.data").unlink()
    status, output = check(case)
    assert status == 1, output
    assert "cannot read" in output


def test_short_data_row_fails(case):
    (case / TARGET / "hold_8t_1.data").write_text("4.5e-01 1.6899e-01\n")
    status, output = check(case)
    assert status == 1, output
    assert "2 values for the 4 variables" in output


def test_signoff_without_snm_fails(case):
    (case / "signoff.txt").write_text("hold_8t ff_hot vdd=0.45: supply=0.45, method_delta=2.6e-05\n")
    status, output = check(case)
    assert status == 1, output
    assert "printed no snm" in output


def test_signoff_garbled_snm_fails(case):
    (case / "signoff.txt").write_text("hold_8t ff_hot vdd=0.45: supply=0.45, snm=0.16.8\n")
    status, output = check(case)
    assert status == 1, output
    assert "snm holds '0.16.8', not a number" in output


def test_signoff_at_other_supply_fails(case):
    (case / "signoff.txt").write_text("hold_8t ff_hot: supply=1.2, snm=0.4164\n")
    status, output = check(case)
    assert status == 1, output
    assert "0 result lines of hold_8t at ff_hot vdd=0.45" in output


def test_second_definition_fails(case):
    netlist = case / TARGET / "hold_8t.spice"
    netlist.write_text(netlist.read_text().replace("common/hold_8t.spice", "common/hold_8t_with_cell.spice"))
    status, output = check(case)
    assert status == 1, output
    assert "2 definitions of sram8t" in output


def test_definition_outside_the_extracted_netlist_fails(case):
    netlist = case / TARGET / "hold_8t.spice"
    netlist.write_text(netlist.read_text().replace(".include ../../common/sram8t.spice\n", "")
                       .replace("common/hold_8t.spice", "common/hold_8t_with_cell.spice"))
    status, output = check(case)
    assert status == 1, output
    assert "not in the extracted netlist" in output


def test_token_left_in_the_netlist_fails(case):
    netlist = case / TARGET / "hold_8t.spice"
    netlist.write_text(netlist.read_text().replace(".temp 125", ".temp CACE{temperature}"))
    status, output = check(case)
    assert status == 1, output
    assert "still holds a CACE token" in output


def test_missing_include_fails(case):
    (case / "common/hold_8t.spice").unlink()
    status, output = check(case)
    assert status == 1, output
    assert "cannot read" in output


def test_run_at_the_default_corner_fails(case):
    conditions = case / TARGET / "conditions.yaml"
    conditions.write_text(conditions.read_text().replace("mos_ff", "mos_tt").replace("'125'", "'27'"))
    status, output = check(case)
    assert status == 1, output
    assert "0 runs at corner mos_ff, temperature 125, vdd 0.45" in output
