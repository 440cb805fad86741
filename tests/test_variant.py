import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/variant"
sys.path.insert(0, str(ROOT / "study"))


def run(*command):
    result = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


# BAD INPUT
# Each must be refused before anything is drawn, so the variant's folder never appears
BAD = [
    ("unknown_size", ["--sizes", "pulldown 0.60"], "unknown size name 'pulldown'"),
    ("off_grid", ["--sizes", "pulldown_width 0.602"], "pulldown_width 0.602 um is off the 5 nm grid"),
    ("narrow", ["--sizes", "pullup_width 0.145"], "pullup_width 0.145 um is below the kit's least device width"),
    ("short", ["--sizes", "length 0.125"], "length 0.125 um is below the least gate length of 0.13 um"),
    ("centred", ["--sizes", "access_width 0.305"], "access_width 0.305 um is off the 10 nm grid"),
    ("odd", ["--sizes", "pulldown_width"], "holds a name without a value"),
    ("not_number", ["--sizes", "pulldown_width wide"], "pulldown_width 'wide' is not a number in um"),
    ("huge", ["--sizes", "pulldown_width 1e9"], "pulldown_width 1e9 um is above the largest size of 1000 um"),
    ("just_above_largest", ["--sizes", "pulldown_width 1000.005"],
     "pulldown_width 1000.005 um is above the largest size of 1000 um"),
    ("not_finite", ["--sizes", "pullup_width nan"], "pullup_width 'nan' is not a finite number"),
    ("infinite", ["--sizes", "pullup_width inf"], "pullup_width 'inf' is not a finite number"),
    ("short_pullup", ["--sizes", "pullup_length 0.125"],
     "pullup_length 0.125 um is below the least gate length of 0.13 um"),
    ("pullup_below_length", ["--sizes", "length 0.18 pullup_length 0.15"],
     "pullup_length 0.15 um is below the length of 0.18 um of the other devices"),
    ("twice", ["--sizes", "pullup_width 0.20 pullup_width 0.25"], "SIZES gives pullup_width twice"),
    ("empty", ["--sizes", ""], "SIZES is empty"),
    ("blank", ["--sizes", "   "], "SIZES is empty"),
    ("../escape", ["--sizes", "pulldown_width 0.60"], "NAME '../escape' holds a path"),
    ("a/b", ["--sizes", "pulldown_width 0.60"], "NAME 'a/b' holds a path"),
    ("with space", ["--sizes", "pulldown_width 0.60"], "NAME 'with space' holds a space"),
    ("", ["--sizes", "pulldown_width 0.60"], "NAME is empty"),
    ("partial_datasheet", ["--sizes", "pulldown_width 0.60", "--datasheet", "--corners", "tt"],
     "DATASHEET=1 needs every bench at every corner"),
    ("no_signoff", ["--sizes", "pulldown_width 0.60", "--signoff-spec", "tests/cases/variant/none/spec"],
     "no sign-off run to compare with"),
    ("narrow_feedback", ["--sizes", "st_feedback_width 0.145"],
     "st_feedback_width 0.145 um is below the kit's least device width"),
    ("off_grid_schmitt", ["--sizes", "st_pulldown_width 0.452"], "st_pulldown_width 0.452 um is off the 5 nm grid"),
    ("huge_schmitt", ["--sizes", "st_pullup_width 1000.005"],
     "st_pullup_width 1000.005 um is above the largest size of 1000 um"),
    ("unknown_schmitt", ["--sizes", "st_feedback_length 0.15"], "unknown size name 'st_feedback_length'"),
    ("schmitt_twice", ["--sizes", "st_pullup_width 0.20 st_pullup_width 0.25"], "SIZES gives st_pullup_width twice"),
    ("foreign_to_10t", ["--cells", "sram10t", "--sizes", "pulldown_width 0.60"],
     "pulldown_width sizes only sram6t, sram8t, which CELLS leaves out"),
    ("foreign_to_8t", ["--cells", "sram6t,sram8t", "--sizes", "st_feedback_width 0.20"],
     "st_feedback_width sizes only sram10t, which CELLS leaves out"),
    ("unknown_cell", ["--cells", "sram9t", "--sizes", "length 0.15"], "unknown cell 'sram9t'"),
    ("no_cells", ["--cells", " ", "--sizes", "length 0.15"], "CELLS is empty"),
    ("cell_twice", ["--cells", "sram10t,sram10t", "--sizes", "length 0.15"], "names a cell twice"),
    ("array_without_8t", ["--cells", "sram10t", "--array", "--sizes", "st_feedback_width 0.20"],
     "ARRAY=1 tiles sram8t, so CELLS must hold sram8t"),
]


@pytest.mark.parametrize("name, arguments, words", BAD, ids=[case[0] or "no_name" for case in BAD])
def test_bad_input_is_refused_before_drawing(name, arguments, words):
    status, output = run("study/variant.py", "--name", name, *arguments)
    assert status != 0, output
    assert words in output
    assert "drawn, DRC" not in output
    if name and "/" not in name:
        assert not (ROOT / "build/variants" / name).exists()


# AGREEMENT WITH THE SIGN-OFF
AGREEMENT = [
    ("same", "signoff", True, "3 of 3 figures at tt agree"),
    ("hold_above_099", "signoff", True, "0.99 mV apart, agree"),
    ("hold_above_101", "signoff", False, "1.01 mV apart, disagree"),
    ("hold_below_099", "signoff", True, "0.99 mV apart, agree"),
    ("hold_below_101", "signoff", False, "1.01 mV apart, disagree"),
    ("leakage_above_099", "signoff", True, "0.99% apart, agree"),
    ("leakage_above_101", "signoff", False, "1.01% apart, disagree"),
    ("leakage_below_099", "signoff", True, "0.99% apart, agree"),
    ("leakage_below_101", "signoff", False, "1.01% apart, disagree"),
    ("missing_row", "signoff", False, "retention_snm at tt vdd=0.45: only the sign-off has it"),
    ("garbled", "signoff", False, "'0.4791.03' is not a number"),
    ("no_header", "signoff", False, "does not start with the header"),
    ("no_such_file", "signoff", False, "cannot read the sign-off report"),
    ("same", "no_report", False, "no sign-off report to compare with"),
    ("same", "partial", False, "no whole sign-off run: its verdict is PARTIAL"),
]


@pytest.mark.parametrize("variant, signoff, passes, words", AGREEMENT,
                         ids=[f"{case[0]}-{case[1]}" for case in AGREEMENT])
def test_agreement(variant, signoff, passes, words):
    status, output = run("checks/variant_agreement.py", f"{CASES}/{signoff}/spec", f"{CASES}/{variant}.csv")
    assert (status == 0) == passes, output
    assert words in output


def test_agreement_reads_the_report_alone():
    status, output = run("checks/variant_agreement.py", f"{CASES}/signoff/spec")
    assert status == 0, output
    status, output = run("checks/variant_agreement.py", f"{CASES}/no_report/spec")
    assert status == 1 and "no sign-off report to compare with" in output


# TWIN CHECK
TWINS = [
    ("twin_above_099", False, "hold SNM equals the drawn cell's at tt, 480.09 mV against 479.10 mV, 0.99 mV apart"),
    ("twin_above_101", True, "differs from the drawn cell's at tt, 480.11 mV against 479.10 mV, 1.01 mV apart"),
    ("twin_below_099", False, "hold SNM equals the drawn cell's at tt, 478.11 mV against 479.10 mV, 0.99 mV apart"),
    ("twin_below_101", True, "1.01 mV apart"),
    ("twin_drawn", False, "0.00 mV apart"),
    ("twin_other_corner", False, "0 figures of hold_snm at tt, not one"),
    ("no_such_file", False, "cannot read"),
]


@pytest.mark.parametrize("variant, passes, words", TWINS, ids=[case[0] for case in TWINS])
def test_twin(variant, passes, words):
    status, output = run("checks/variant_twin.py", f"{CASES}/twin_drawn.csv", f"{CASES}/{variant}.csv", "twin")
    assert (status == 0) == passes, output
    assert words in output


# LENGTH VARIANT
def test_length_variant_netlist():
    out = ROOT / "build/test/variant_netlist"
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(["tclsh", "study/variant_netlist.tcl", "build/spice/sram8t.spice",
                             str(out / "sram8t.spice"), "sram8t", "length 0.15"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    devices = [line for line in (out / "sram8t.spice").read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 8
    assert all(" l=0.15u " in line for line in devices if "pmos" not in line)
    assert all(" l=0.18u " in line for line in devices if "pmos" in line)


def test_pullup_length_variant_netlist():
    out = ROOT / "build/test/variant_netlist_pullup"
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(["tclsh", "study/variant_netlist.tcl", "build/spice/sram8t.spice",
                             str(out / "sram8t.spice"), "sram8t", "pullup_width 0.20 pullup_length 0.18"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    devices = [line for line in (out / "sram8t.spice").read_text().splitlines() if line.startswith("X")]
    pullups = [line for line in devices if "pmos" in line]
    assert len(devices) == 8 and len(pullups) == 2
    assert all(" w=0.20u l=0.18u " in line for line in pullups)
    assert all(" l=0.13u " in line for line in devices if "pmos" not in line)


def test_length_variant_passes_lvs():
    import sweep
    folder = ROOT / "build/variants/test_length_015"
    sweep.build_variant("test_length_015", {"length": 0.15}, folder=folder, config="signoff/variant.toml",
                        checks=("drc", "lvs"))
    assert "sram8t" in (folder / "drc_lvs.log").read_text()


def test_odd_pullup_width_passes_lvs():
    import sweep
    folder = ROOT / "build/variants/test_pullup_0155"
    sweep.build_variant("test_pullup_0155", {"pullup_width": 0.155, "pullup_length": 0.13}, folder=folder,
                        config="signoff/variant.toml", checks=("drc", "lvs"))
    assert "sram8t" in (folder / "drc_lvs.log").read_text()


# RUNS OF A VARIANT
def test_a_run_without_a_row_figure_fails():
    import variant
    from tables import Failure, read_limits
    rows = read_limits(variant.LIMITS)
    values = {"hold_snm": [("tt", 0.47)], "snm_methods_hold": [("tt", 1e-5)]}
    with pytest.raises(Failure, match="the run of hold_8t at tt gave no figure of row retention_snm"):
        variant.merge([(("hold_8t", "tt", 0), values)], rows)
    values["retention_snm"] = [("tt vdd=0.45", 0.18)]
    assert variant.merge([(("hold_8t", "tt", 0), values)], rows)["retention_snm"] == [
        ("tt vdd=0.45", 0.18, "sim/hold_8t/tt")]


def test_jobs_follow_the_rows():
    import variant
    from tables import read_limits
    benches = variant.CELL_BENCHES["sram6t"] + variant.CELL_BENCHES["sram8t"]
    jobs = variant.jobs_of(benches, read_limits(variant.LIMITS), None, None)
    assert len(jobs) == 6 * 11 + 1
    assert ("leakage_8t", "tt", 0) in jobs and not any(job[:2] == ("leakage_8t", "ff_hot") for job in jobs)
    assert ("read_6t", "tt", None) in jobs
    assert jobs[0][0] == "rbl_8t"
    tt_only = variant.jobs_of(benches, read_limits(variant.LIMITS), ["tt"], 0)
    assert sorted(job[0] for job in tt_only) == sorted(benches)
    assert all(job[1:] == ("tt", 0) for job in tt_only)


def test_jobs_of_the_10t_follow_its_rows():
    import variant
    rows = variant.configuration_rows("signoff/variant.toml")
    jobs = variant.jobs_of(variant.CELL_BENCHES["sram10t"], rows, None, None)
    # The supply row of leakage_10t holds at every corner, so that bench runs at all of them here
    assert len(jobs) == 5 * 11
    assert ("leakage_10t", "ff_hot", 0) in jobs
    assert ("read_10t", "tt", None) in jobs


def test_table_rows_take_the_10t_rows_and_no_supply_row():
    import variant
    from tables import read_limits
    rows = variant.configuration_rows("signoff/variant.toml")
    table = variant.table_rows(rows, read_limits(variant.LIMITS))
    assert {"hold_snm", "retention_drv_10t", "area_10t", "hysteresis_10t"} <= set(table)
    assert not any(name.startswith("supply_") for name in table)
    assert variant.row_cell(table["area_10t"]) == "sram10t"
    assert variant.row_cell(table["area_8t"]) == "sram8t"


# DATASHEETS OF A VARIANT
def test_variant_sheet_points_at_the_variant():
    import variant
    folder = ROOT / "build/variants/pd060"
    sheet = variant.variant_sheet(ROOT / "cace/sram8t.yaml", folder)
    paths = sheet["paths"]
    assert paths["root"] == str(ROOT)
    assert paths["magic"] == "build/variants/pd060/mag"
    assert paths["netlist"] == "build/variants/pd060/cace/netlist"
    assert paths["layout"] == "build/variants/pd060/cace/layout"
    assert paths["runs"] == "build/variants/pd060/cace/runs"
    assert paths["templates"] == "cace/templates"
    assert variant.variant_sheet(ROOT / "cace/sram6t.yaml", folder)["paths"]["layout"] == "build/variants/pd060/gds"
    assert sheet["parameters"] == variant.yaml.safe_load((ROOT / "cace/sram8t.yaml").read_text())["parameters"]


def test_variant_sheet_without_paths_fails(tmp_path):
    import variant
    from tables import Failure
    source = tmp_path / "sheet.yaml"
    source.write_text("name: sram8t\npaths:\n  root: ..\n  magic: build/mag\n")
    with pytest.raises(Failure, match="gives no paths for root, layout, netlist, runs"):
        variant.variant_sheet(source, ROOT / "build/variants/pd060")
    source.write_text("paths:\n  root: ..\n  layout: build/gds\n  netlist: netlist\n  runs: build/cace/runs\n")
    with pytest.raises(Failure, match="the netlist path netlist lies outside build/"):
        variant.variant_sheet(source, ROOT / "build/variants/pd060")
    source.write_text("name: [sram8t\n")
    with pytest.raises(Failure, match="cannot read"):
        variant.variant_sheet(source, ROOT / "build/variants/pd060")
    with pytest.raises(Failure, match="cannot read"):
        variant.variant_sheet(tmp_path / "none.yaml", ROOT / "build/variants/pd060")


def test_area_points_follow_the_report():
    import variant
    from tables import Failure, read_limits
    rows = read_limits(variant.LIMITS)
    assert variant.area_points(rows, {"sram8t.area_um2": 12.2007}, ["sram6t", "sram8t"]) == {
        "area_8t": [("the bounding box of sram8t", 12.2007, "signoff")]}
    with pytest.raises(Failure, match="the build's report gives no sram8t.area_um2"):
        variant.area_points(rows, {"sram6t.area_um2": 9.5}, ["sram6t", "sram8t"])


def test_own_rows_name_the_worst_miss():
    import variant
    rows = variant.configuration_rows("signoff/variant.toml")
    spec_rows = {name: row for name, row in rows.items() if not name.startswith("supply_")}
    met = {"supply_hold_8t": [("tt", 1.2, "sim"), ("ff_hot", 1.2, "sim")], "supply_read_6t": [("tt", 1.2, "sim")]}
    assert variant.own_rows_text(met, rows, spec_rows).startswith("The 2 rows of our own")
    assert "all met" in variant.own_rows_text(met, rows, spec_rows)
    for first, second in ((1.1985, 1.2005), (1.2005, 1.1985)):
        found = {"supply_hold_8t": [("tt", first, "sim"), ("ff_hot", second, "sim")]}
        text = variant.own_rows_text(found, rows, spec_rows)
        where = "tt" if first < second else "ff_hot"
        assert f"supply_hold_8t reads 1198.50 mV at {where}" in text, text
