import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/retention_sizing"
sys.path.insert(0, str(ROOT / "study"))

import retention_sizing as sizing  # noqa: E402
from tables import Failure, read_limits, read_values  # noqa: E402

DRAWN = "sizing_pu015_l013"


def variant(name, supply, power_27=3.0, power_85=48.0, write=300.0, misses=(), width=0.15, length=0.13):
    return {"variant": name, "retention_supply_mv": supply, "power_27c_pw": power_27, "power_85c_pw": power_85,
            "write_margin_mv": write, "misses": list(misses), "pullup_width_um": width, "pullup_length_um": length}


# PICK
@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_lowest_supply_in_either_order(order):
    variants = [variant(DRAWN, 307), variant("wide", 277, power_27=3.1, width=0.20)][::order]
    chosen, verdicts = sizing.pick(variants, DRAWN)
    assert chosen["variant"] == "wide"
    assert verdicts[DRAWN] == "qualifies, supply 307 mV"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_supplies_go_to_the_lower_power(order):
    variants = [variant(DRAWN, 300, power_27=3.0), variant("wide", 300, power_27=2.9, width=0.20)][::order]
    assert sizing.pick(variants, DRAWN)[0]["variant"] == "wide"


def test_a_variant_that_misses_a_binding_row_is_refused():
    variants = [variant(DRAWN, 307), variant("wide", 260, misses=["write_margin 0.249 at sf_cold"], width=0.30)]
    chosen, verdicts = sizing.pick(variants, DRAWN)
    assert chosen["variant"] == DRAWN
    assert verdicts["wide"] == "misses write_margin 0.249 at sf_cold"


@pytest.mark.parametrize("write, qualifies", [(279.9, False), (280.0, True)])
def test_write_margin_floor(write, qualifies):
    variants = [variant(DRAWN, 307), variant("wide", 277, write=write, width=0.25)]
    chosen, verdicts = sizing.pick(variants, DRAWN)
    assert (chosen["variant"] == "wide") == qualifies
    if not qualifies:
        assert verdicts["wide"] == "write margin 279.9 mV below 280 mV"


@pytest.mark.parametrize("temp", [27, 85])
@pytest.mark.parametrize("factor, qualifies", [(1.051, False), (1.049, True)])
def test_power_allowance_at_each_temperature(temp, factor, qualifies):
    wide = variant("wide", 277, width=0.20)
    wide[f"power_{temp}c_pw"] *= factor
    chosen, verdicts = sizing.pick([variant(DRAWN, 307), wide], DRAWN)
    assert (chosen["variant"] == "wide") == qualifies
    if not qualifies:
        assert f"at {temp} C above" in verdicts["wide"]


def test_no_drawn_cell_fails():
    with pytest.raises(Failure, match="the drawn cell sizing_pu015_l013 is among the variants 0 times"):
        sizing.pick([variant("wide", 277)], DRAWN)


def test_nothing_qualifies_fails():
    with pytest.raises(Failure, match="no variant meets every bar"):
        sizing.pick([variant(DRAWN, 307, write=200.0)], DRAWN)


# FIGURES OF A RUN
def values_text(changes):
    lines = (CASES / "values.csv").read_text().splitlines()
    out = []
    for line in lines:
        fields = line.split(",")
        key = (fields[0], fields[1])
        if key in changes:
            if changes[key] is None:
                continue
            fields[2] = changes[key]
        out.append(",".join(fields))
    return "\n".join(out) + "\n"


def values_of(tmp_path, changes=None):
    path = tmp_path / "values.csv"
    path.write_text(values_text(changes or {}))
    return read_values(path)


def test_the_case_meets_every_binding_row(tmp_path):
    assert sizing.binding_misses(values_of(tmp_path), read_limits(sizing.LIMITS)) == []


def test_a_row_just_past_its_limit_is_a_miss(tmp_path):
    values = values_of(tmp_path, {("write_margin", "sf_cold"): "0.2499"})
    assert sizing.binding_misses(values, read_limits(sizing.LIMITS)) == ["write_margin 0.2499 at sf_cold"]


def test_a_missing_binding_row_fails(tmp_path):
    rows = {key: None for key in [tuple(line.split(",")[:2]) for line in (CASES / "values.csv").read_text()
                                  .splitlines()] if key[0] == "standby_leakage"}
    with pytest.raises(Failure, match="no figure of binding row standby_leakage"):
        sizing.binding_misses(values_of(tmp_path, rows), read_limits(sizing.LIMITS))


@pytest.mark.parametrize("first, second", [("fs_cold", "fs_hot"), ("fs_hot", "fs_cold")])
def test_two_worst_drv_in_either_order(tmp_path, first, second):
    values = values_of(tmp_path, {("retention_drv", first): "0.2500", ("retention_drv", second): "0.2400"})
    assert sizing.two_worst_drv(values) == [(first, 0.25), (second, 0.24)]


@pytest.mark.parametrize("low, high", [("sf_cold", "ss_cold"), ("ss_cold", "sf_cold")])
def test_least_write_in_either_order(tmp_path, low, high):
    values = values_of(tmp_path, {("write_margin", low): "0.2600", ("write_margin", high): "0.2700"})
    assert sizing.least_write(values) == (low, 0.26)


def test_a_corner_without_a_drv_fails(tmp_path):
    with pytest.raises(Failure, match="no figure of row retention_drv at fs_hot"):
        sizing.two_worst_drv(values_of(tmp_path, {("retention_drv", "fs_hot"): None}))


def test_a_garbled_values_file_fails(tmp_path):
    with pytest.raises(Failure, match="is not a number"):
        values_of(tmp_path, {("retention_drv", "fs_hot"): "0.2x"})


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(Failure, match="cannot read the sign-off report"):
        read_values(tmp_path / "values.csv")


# STANDBY
def test_standby_reads_four_points():
    current = sizing.standby(CASES / "leakage_sim.txt", 319)
    assert sorted(current) == [(0.319, 27), (0.319, 85), (1.2, 27), (1.2, 85)]
    assert all(value > 0 for value in current.values())
    assert current[(0.319, 85)] > current[(0.319, 27)]


def test_standby_without_a_point_fails(tmp_path):
    log = tmp_path / "leakage.log"
    log.write_text("".join(line + "\n" for line in (CASES / "leakage_sim.txt").read_text().splitlines()
                           if "temp=85.0 vdd=0.319" not in line))
    with pytest.raises(Failure, match="leakage_8t printed nothing at tt temp=85.0 vdd=0.319"):
        sizing.standby(log, 319)


def test_standby_garbled_fails(tmp_path):
    log = tmp_path / "leakage.log"
    text = (CASES / "leakage_sim.txt").read_text()
    log.write_text(text.replace("standby=", "standby=x", 1))
    with pytest.raises(Failure, match="standby holds 'x"):
        sizing.standby(log, 319)


def test_standby_missing_log_fails(tmp_path):
    with pytest.raises(Failure, match="cannot read"):
        sizing.standby(tmp_path / "leakage.log", 319)


# RUNS OF AN EARLIER CALL
def test_reuse_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "VARIANTS_DIR", tmp_path / "variants")
    monkeypatch.setattr(sizing, "BUILD", tmp_path / "sizing")
    assert sizing.main(["--reuse", "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc").exists()


def test_reuse_with_a_short_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "VARIANTS_DIR", tmp_path / "variants")
    monkeypatch.setattr(sizing, "BUILD", tmp_path / "sizing")
    name = DRAWN
    (tmp_path / "variants" / name).mkdir(parents=True)
    shutil.copy(CASES / "values.csv", tmp_path / "variants" / name / "values.csv")
    worst, second = sizing.two_worst_drv(read_values(CASES / "values.csv"))
    for corner in (worst[0], second[0]):
        for sample in range(1, sizing.SAMPLES + 1):
            folder = tmp_path / "sizing" / name / "mismatch" / "spec" / "retention_8t" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            # The last sample of the second corner printed no figure
            if corner != second[0] or sample != sizing.SAMPLES:
                (folder / "run.log").write_text(f"drv = {0.2 + sample * 1e-4}\n")
    with pytest.raises(Failure, match=f"sample 40 at {second[0]} printed 0 drv lines"):
        sizing.measure(0.15, 0.13, read_limits(sizing.LIMITS), 1, reuse=True)
