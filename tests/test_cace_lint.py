import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cace_lint"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def lint(case):
    result = subprocess.run([sys.executable, "checks/cace_lint.py", case / "templates", case / "datasheets"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_case_passes(case):
    status, output = lint(case)
    assert status == 0, output
    assert "1 templates and 1 datasheets clean" in output


def test_project_templates_and_datasheets_pass():
    result = subprocess.run([sys.executable, "checks/cace_lint.py", "cace/templates", "cace"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout


def test_defaulted_token_fails(case):
    edit(case / "templates/read_8t.sch", "CACE\\{corner\\}", "CACE\\{corner=mos_tt\\}")
    status, output = lint(case)
    assert status == 1, output
    assert "the token CACE{corner=mos_tt} carries a default" in output


def test_condition_without_value_fails(case):
    edit(case / "datasheets/sram8t.yaml", "      temperature:\n        enumerate: [27]\n", "")
    status, output = lint(case)
    assert status == 1, output
    assert "read_8t_room gives no value to temperature, which read_8t.sch uses" in output


def test_misnamed_condition_fails(case):
    edit(case / "datasheets/sram8t.yaml", "      temperature:\n        enumerate: [27]\n", "      temp:\n        enumerate: [27]\n")
    status, output = lint(case)
    assert status == 1, output
    assert "gives no value to temperature" in output
    assert "sets temp, which read_8t.sch never uses" in output


def test_default_condition_with_value_fails(case):
    edit(case / "datasheets/sram8t.yaml", "    unit: °C\n", "    unit: °C\n    typical: 27\n")
    status, output = lint(case)
    assert status == 1, output
    assert "the default condition temperature has a value" in output


def test_columns_in_another_order_fail(case):
    edit(case / "datasheets/sram8t.yaml", "variables: [supply, snm]", "variables: [snm, supply]")
    status, output = lint(case)
    assert status == 1, output
    assert "reads the columns ['snm', 'supply'] from the .data file, where read_8t.sch writes ['supply', 'snm']" in output


def test_template_of_another_bench_fails(case):
    edit(case / "templates/read_8t.sch", "figures.py read_8t ", "figures.py hold_8t ")
    status, output = lint(case)
    assert status == 1, output
    assert "writes the figures of hold_8t, not of read_8t" in output


def test_missing_template_fails(case):
    edit(case / "datasheets/sram8t.yaml", "template: read_8t.sch", "template: read_9t.sch")
    status, output = lint(case)
    assert status == 1, output
    assert "runs the template read_9t.sch, which cace/templates does not hold" in output


def test_empty_folders_fail(tmp_path):
    result = subprocess.run([sys.executable, "checks/cace_lint.py", tmp_path, tmp_path],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stdout
    assert "no templates" in result.stdout
