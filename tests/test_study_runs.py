import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
import sweep  # noqa: E402
from tables import Failure  # noqa: E402

CASES = ROOT / "tests/cases/study_runs"


# RETENTION SUPPLY
def test_retention_supply_by_hand():
    # z = 4.5698 for 99% of 4096-cell arrays, so 180 + 4.5698 * 5 = 202.85, rounded up to 203
    supply, z = sweep.retention_supply(180.0, 5.0)
    assert round(z, 4) == 4.5698
    assert supply == 203


def test_each_cell_takes_its_confirmed_supply(tmp_path):
    shutil.copy(CASES / "both_cells.csv", tmp_path / "mc_retention.csv")
    assert sweep.retention_supplies(tmp_path) == {"retention_8t": 224, "retention_10t": 218}


@pytest.mark.parametrize("case, words", [
    ("no_10t", "confirms no supply of retention_10t; run make mc first"),
    ("confirmed_twice", "confirms retention_10t at two corners"),
    ("garbled", "the supply of retention_8t is 'about 224', not a number"),
    ("none", "cannot read"),
])
def test_bad_retention_summary_fails(tmp_path, case, words):
    if (CASES / f"{case}.csv").is_file():
        shutil.copy(CASES / f"{case}.csv", tmp_path / "mc_retention.csv")
    with pytest.raises(Failure, match=words):
        sweep.retention_supplies(tmp_path)


# COMMIT OF A RUN
def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=study", "-c", "user.email=study@localhost", *arguments], cwd=folder,
                   check=True, capture_output=True)


def test_outputs_do_not_count_as_changes(tmp_path, monkeypatch):
    (tmp_path / "doc/study").mkdir(parents=True)
    (tmp_path / "doc/study/cell_ratio.csv").write_text("a\n")
    (tmp_path / "sweep.py").write_text("a\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-qm", "first")
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    head = sweep.commit()
    assert not head.endswith("with changes")
    (tmp_path / "doc/study/cell_ratio.csv").write_text("b\n")
    assert sweep.commit() == head
    (tmp_path / "sweep.py").write_text("b\n")
    assert sweep.commit() == head + " with changes"
