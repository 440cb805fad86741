import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/benches"
RUNS = ROOT / "build/signoff/cases.sim.{name}/spec/{name}/tt"

# Each deck with a wrong start state, its bench and the sentence with which it must end
REVERSED = [
    ("write_8t_reversed", "write_8t", "write_8t: the cell written with 0 does not start at Q = 1"),
    ("write_8t_one_reversed", "write_8t", "write_8t: the cell written with 1 does not start at Q = 0"),
    ("leakage_8t_zero_reversed", "leakage_8t", "leakage_8t: the cell meant to store 0 does not hold Q = 0"),
    ("leakage_8t_one_reversed", "leakage_8t", "leakage_8t: the cell meant to store 1 does not hold Q = 1"),
    ("write_10t_reversed", "write_10t", "write_10t: the cell written with 0 does not start at Q = 1"),
    ("write_10t_one_reversed", "write_10t", "write_10t: the cell written with 1 does not start at Q = 0"),
    ("leakage_10t_zero_reversed", "leakage_10t", "leakage_10t: the cell meant to store 0 does not hold Q = 0"),
    ("leakage_10t_one_reversed", "leakage_10t", "leakage_10t: the cell meant to store 1 does not hold Q = 1"),
]


def cards(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("**")]


@pytest.mark.parametrize("name, bench, _", REVERSED, ids=[case[0] for case in REVERSED])
def test_case_differs_from_bench_only_in_nodeset(name, bench, _):
    built = ROOT / f"build/benches/{bench}.spice"
    assert built.is_file(), f"{built} is not built, run make benches"
    case, deck = cards(CASES / f"{name}.spice"), cards(built)
    assert len(case) == len(deck)
    different = [(ours, theirs) for ours, theirs in zip(case, deck) if ours != theirs]
    assert len(different) == 1
    assert all(line.startswith(".nodeset ") for line in different[0])


@pytest.mark.parametrize("name, _, sentence", REVERSED, ids=[case[0] for case in REVERSED])
def test_reversed_start_state_fails(name, _, sentence):
    result = subprocess.run(["signoff", "sim", "tests/cases/benches/cases.toml", name, "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0, result.stdout
    assert "exit code 1" in result.stdout
    log = (Path(str(RUNS).format(name=name)) / "run.log").read_text()
    assert sentence in log
    assert "margin =" not in log and "standby =" not in log
