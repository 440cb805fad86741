import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
RUN = "runs/RUN_2026-01-01_00-00-00"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def datasheet(case):
    result = subprocess.run([sys.executable, "cace/datasheet.py", "--cell", "sram8t",
                             "--datasheet", case / "datasheet.yaml", "--configuration", case / "signoff.toml",
                             "--runs", case / "runs", "--signoff", case / "signoff", "--out", case / "sram8t.md",
                             "--command", "make datasheets"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))


def test_agreeing_case_writes_the_datasheet(case):
    status, output = datasheet(case)
    assert status == 0, output
    text = (case / "sram8t.md").read_text()
    assert "| hold_snm | hold_8t.snm | at least 300 mV | 416.45 mV | ff_hot | met | CACE, ngspice on hold_8t.sch |" in text


def test_limit_with_the_wrong_sense_fails(case):
    edit(case / "datasheet.yaml", "        minimum:\n          value: 0.300\n", "        maximum:\n          value: 0.300\n")
    status, output = datasheet(case)
    assert status == 1, output
    assert "hold_8t_room.snm carries no minimum for the row hold_snm, whose limit is at least 300 mV" in output
    assert not (case / "sram8t.md").exists()


def test_verdict_that_differs_from_the_signoff_fails(case):
    edit(case / RUN / "summary.md", "Pass", "Fail")
    status, output = datasheet(case)
    assert status == 1, output
    assert "the row hold_snm is missed under CACE and met in the sign-off" in output


def test_figure_that_differs_from_the_signoff_fails(case):
    edit(case / RUN / "parameters/hold_8t_hot/run_0/hold_8t_0.data", "4.1644751246e-01", "4.1644851246e-01")
    status, output = datasheet(case)
    assert status == 1, output
    assert "hold_snm at ff_hot: CACE gives" in output


def test_error_status_fails(case):
    edit(case / RUN / "summary.md", "Pass ✅", "Error ❗")
    status, output = datasheet(case)
    assert status == 1, output
    assert "ends with the status 'Error ❗'" in output


def test_missing_signoff_value_fails(case):
    edit(case / "signoff/spec/values.csv", "hold_snm,ff_hot,0.41644751246,V,layout\n", "")
    status, output = datasheet(case)
    assert status == 1, output
    assert "the sign-off gives no value of hold_snm at ff_hot" in output


def test_garbled_signoff_value_fails(case):
    edit(case / "signoff/spec/values.csv", "0.41644751246", "0.4164x")
    status, output = datasheet(case)
    assert status == 1, output
    assert "holds '0.4164x', not a number" in output


def test_run_at_the_wrong_temperature_fails(case):
    edit(case / RUN / "parameters/hold_8t_hot/run_0/ngspice_stdout.out", "TEMP = 125", "TEMP = 27")
    status, output = datasheet(case)
    assert status == 1, output
    assert "ngspice ran at [27.0] C, not at the condition's 125 C" in output


def test_run_at_a_corner_the_row_does_not_name_fails(case):
    edit(case / RUN / "parameters/hold_8t_hot/run_0/conditions.yaml", "mos_ff", "mos_ss")
    status, output = datasheet(case)
    assert status == 1, output
    assert "which the specification does not name" in output


def test_row_missing_from_the_datasheet_fails(case):
    edit(case / "datasheet.yaml", "display: supply_hold_8t", "display: supply_read_8t", count=2)
    status, output = datasheet(case)
    assert status == 1, output
    assert "carries no entry for the rows supply_hold_8t" in output


def test_missing_data_file_fails(case):
    (case / RUN / "parameters/hold_8t_room/run_0/hold_8t_0.data").unlink()
    status, output = datasheet(case)
    assert status == 1, output
    assert "cannot read" in output


# GDS AREA
# A 5.77 by 2.01 um box of one layer, with a second top cell beside it that must not count

def write_gds(path, cell="sram8t"):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(14, 0)).insert(db.Box(-180, -460, 5590, 1550))
    other = layout.create_cell("other")
    other.shapes(layout.layer(14, 0)).insert(db.Box(0, 0, 20000, 20000))
    layout.write(str(path))


def gds_area(path, cell="sram8t"):
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "cace/datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        return module.gds_area(cell, path)
    except module.Failure as failure:
        return str(failure)


def test_gds_area_is_the_top_cell_box(tmp_path):
    write_gds(tmp_path / "cell.gds")
    assert gds_area(tmp_path / "cell.gds") == pytest.approx(5.77 * 2.01e-12, rel=1e-9)


def test_gds_area_of_a_missing_file_fails(tmp_path):
    assert gds_area(tmp_path / "absent.gds").endswith("absent.gds: no such file")


def test_gds_area_without_the_cell_fails(tmp_path):
    write_gds(tmp_path / "cell.gds", cell="sram6t")
    assert gds_area(tmp_path / "cell.gds").endswith("holds no top cell sram8t")


def test_gds_area_of_a_garbled_file_fails(tmp_path):
    (tmp_path / "cell.gds").write_bytes(b"not a stream file")
    assert "cannot read" in gds_area(tmp_path / "cell.gds")


# VARIANT
def variant_datasheet(case, values):
    result = subprocess.run([sys.executable, "cace/datasheet.py", "--cell", "sram8t",
                             "--datasheet", case / "datasheet.yaml", "--configuration", case / "signoff.toml",
                             "--runs", case / "runs", "--values", values, "--out", case / "sram8t.md",
                             "--command", "make variant NAME=pd060 DATASHEET=1",
                             "--variant", "pd060", "pulldown_width 0.6 um", "signoff/variant.toml"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_variant_datasheet_names_the_variant(case):
    status, output = variant_datasheet(case, case / "signoff/spec/values.csv")
    assert status == 0, output
    text = (case / "sram8t.md").read_text()
    assert text.startswith("# sram8t, variant pd060\n")
    assert "draws sram8t with pulldown_width 0.6 um" in text
    assert "| Difference from the variant's runs |" in text
    assert "signoff run signoff/sram.toml --only spec" not in text


def test_variant_datasheet_without_values_fails(case):
    status, output = variant_datasheet(case, case / "none.csv")
    assert status == 1
    assert "cannot read" in output and "none.csv" in output
    assert not (case / "sram8t.md").exists()


def test_signoff_and_values_together_fail(case):
    result = subprocess.run([sys.executable, "cace/datasheet.py", "--cell", "sram8t", "--runs", case / "runs",
                             "--signoff", case / "signoff", "--values", case / "signoff/spec/values.csv",
                             "--out", case / "sram8t.md", "--command", "make datasheets"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "not allowed with argument" in result.stderr


# ROWS OF A CELL
# An area row names its cell only by its figure, and sram10t stands in the library without a [[cell]] entry

AREA_ROWS = """
[library]
cells = ["sram8t", "sram10t"]

[[cell]]
name = "sram8t"

[[spec]]
name = "area_8t"
figure = "sram8t.area_um2"
max = 8.0
unit = "um2"

[[spec]]
name = "area_10t"
figure = "sram10t.area_um2"
max = 8.0
unit = "um2"
"""


def rows_of(tmp_path, text, cell):
    (tmp_path / "signoff.toml").write_text(text)
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "cace/datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        return [row.name for row in module.signoff_rows(tmp_path / "signoff.toml", cell)]
    except module.Failure as failure:
        return str(failure)


def test_area_row_of_a_library_cell_without_a_cell_entry(tmp_path):
    assert rows_of(tmp_path, AREA_ROWS, "sram10t") == ["area_10t"]
    assert rows_of(tmp_path, AREA_ROWS, "sram8t") == ["area_8t"]


def test_area_row_of_a_cell_outside_the_library_is_no_row(tmp_path):
    text = AREA_ROWS.replace('cells = ["sram8t", "sram10t"]', 'cells = ["sram8t"]')
    assert rows_of(tmp_path, text, "sram10t").endswith("holds no row for sram10t")
    assert rows_of(tmp_path, text, "sram8t") == ["area_8t"]
