import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm_square.py"
VDD = 1.2
NAMES = ("v-sweep", "v(q)", "v(qb)")


def inverter(knees, node):
    """A piecewise-linear inverter: VDD up to the first knee, 0 from the second, a straight line between."""
    low, high = knees
    return np.clip(VDD * (high - node) / (high - low), 0.0, VDD)


def sweep(knees):
    """A 10 mV sweep from 0 to VDD that also holds the knees, so that the samples trace the inverter exactly."""
    return np.union1d(np.round(np.linspace(0, VDD, 121), 6), [knee for knee in knees if 0 < knee < VDD])


def write_sweep(path, scale, q, qb, names=NAMES):
    columns = {"v(q)": q, "v(qb)": qb}
    table = np.column_stack([scale] + [columns[name.lower()] for name in names[1:]])
    rows = [" ".join(names)] + [" ".join(f"{value: e}" for value in row) for row in table]
    path.write_text("\n".join(rows) + "\n")


def butterfly(folder, q_to_qb, qb_to_q, snm=0.36, names=NAMES):
    """Write both sweeps of a cell from the knees of its two inverters, and a run log carrying snm."""
    folder.mkdir(exist_ok=True)
    q = sweep(q_to_qb)
    write_sweep(folder / "butterfly_q.txt", q, q, inverter(q_to_qb, q), names)
    qb = sweep(qb_to_q)
    write_sweep(folder / "butterfly_qb.txt", qb, inverter(qb_to_q, qb), qb, names)
    (folder / "run.log").write_text(f"supply = 1.200000e+00\n   snm = {snm:.6e}\n")
    return folder


def run(*arguments, environment=None):
    """Run the post script from the project root as the sign-off does."""
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"snm_square = \S+\nmethod_delta = \S+\n", result.stdout), result.stdout
    stdout = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    lobes = re.search(r"side (\S+) V in the Q-high lobe, (\S+) V in the Q-low lobe", result.stderr)
    return float(stdout["snm_square"]), float(stdout["method_delta"]), float(lobes[1]), float(lobes[2])


# HAND-WORKED PAIRS

def test_symmetric_pair(tmp_path):
    """Both inverters fall from VDD at 0.3 V to 0 at 0.6 V, a slope of -4.

    In the Q-low lobe the lower-left corner sits on the knee (0, 0.6) of the QB-forced curve and the
    upper-right corner on the slope y = 4 (0.6 - x) of the Q-forced curve, on the diagonal x - y = -0.6.
    So x - 4 (0.6 - x) = -0.6, 5 x = 1.8, x = 0.36 and y = 0.96, a side of 0.36 V. The Q-high lobe is its
    mirror. A diagonal would read 0.509 V, twice the side 0.72 V, and the smaller rail gap 0.3 V.
    """
    folder = butterfly(tmp_path / "run", (0.3, 0.6), (0.3, 0.6))
    side, _, q_high, q_low = figures(run(environment={"SIGNOFF_DIR": str(folder)}))
    assert side == pytest.approx(0.36, abs=5e-4)
    assert q_high == pytest.approx(0.36, abs=5e-4)
    assert q_low == pytest.approx(0.36, abs=5e-4)


@pytest.mark.parametrize("q_to_qb, qb_to_q, q_high, q_low", [
    ((0.3, 0.5), (0.5, 0.9), 0.55, 0.3),
    ((0.5, 0.9), (0.3, 0.5), 0.3, 0.55),
])
def test_skewed_pair_reports_the_smaller_lobe(tmp_path, q_to_qb, qb_to_q, q_high, q_low):
    """The Q-forced inverter falls over 0.3 to 0.5 V (slope -6), the QB-forced one over 0.5 to 0.9 V (slope -3).

    Q-low lobe: both upper knees, (0.3, 1.2) and (0, 0.9), lie on x - y = -0.9, so the square runs from
    (0, 0.9) to (0.3, 1.2), a side of 0.3 V.
    Q-high lobe: the lower-left corner is the knee (0.5, 0), on x - y = 0.5. The QB-forced slope
    x = 3 (0.9 - y) meets that diagonal where 3 (0.9 - y) - y = 0.5, so y = 0.55 and x = 1.05, a side of 0.55 V.
    Exchanging the inverters mirrors the plane about x = y and so swaps the lobes, and the smaller stays 0.3 V.
    A reader that swaps the axes of the sweeps swaps the two lobe figures too. A diagonal would read 0.424 V
    and twice the side 0.6 V.
    """
    folder = butterfly(tmp_path / "run", q_to_qb, qb_to_q)
    side, _, high, low = figures(run(folder))
    assert side == pytest.approx(0.3, abs=5e-4)
    assert high == pytest.approx(q_high, abs=5e-4)
    assert low == pytest.approx(q_low, abs=5e-4)


def test_columns_found_by_name(tmp_path):
    folder = butterfly(tmp_path / "run", (0.3, 0.5), (0.5, 0.9), names=("v-sweep", "V(QB)", "V(Q)"))
    side, _, high, low = figures(run(folder))
    assert (side, high, low) == pytest.approx((0.3, 0.55, 0.3), abs=5e-4)


# NARROW LOBES

def test_lobe_of_two_millivolts_passes(tmp_path):
    """The Q-forced inverter falls over 0.892 to 1.192 V, the QB-forced one from (1.2, 0) to (0, 0.4).

    The Q-high square starts at the knee (1.192, 0). The QB-forced line y = 0.4 - x / 3 meets x - y = 1.192
    where 4 x / 3 = 1.592, x = 1.194, a side of 2 mV.
    """
    folder = butterfly(tmp_path / "run", (0.892, 1.192), (0.0, 0.4), snm=0.002)
    side, _, high, _ = figures(run(folder))
    assert side == pytest.approx(0.002, abs=1e-5)
    assert high == pytest.approx(0.002, abs=1e-5)


def test_touching_curves_fail(tmp_path):
    folder = butterfly(tmp_path / "run", (0.9, 1.2), (0.0, 0.4))
    result = run(folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no eye" in result.stderr


def test_rise_within_a_millivolt_passes(tmp_path):
    folder = butterfly(tmp_path / "run", (0.3, 0.6), (0.3, 0.6))
    alter(folder / "butterfly_q.txt", 80, 2, "5.000000e-04")
    side, _, _, _ = figures(run(folder))
    assert side == pytest.approx(0.36, abs=5e-4)



def test_sliver_beyond_a_stable_point_is_no_lobe(tmp_path):
    """A read-like pair whose curves part again beyond the Q-high stable point.

    Q forced: (0, 1.2), (0.5, 1.2), (0.7, 0.3), (1.2, 0.2). QB forced: (0.85, 0), (0.8, 0.3), (0.6, 0.7), (0.55, 1.2).
    The Q-low square runs from the QB-forced vertex (0.6, 0.7) along x - y = -0.1 to the Q-forced line
    y = 1.2 - 4.5 (x - 0.5), which it meets at 5.5 x = 3.35, x = 0.60909, a side of 1/110 V.
    Beyond the stable point the Q-forced tail lies above the QB-forced curve up to its end (0.85, 0), where
    x - y = 0.85 meets the tail y = 0.3 - 0.2 (x - 0.7) at x = 1.075, a sliver of 0.225 V on the Q-low side.
    Split by sign alone, the Q-low lobe would read 0.225 V and the cell 0.0667 V.
    """
    folder = tmp_path / "run"
    folder.mkdir()
    q_points = np.array([(0, 1.2), (0.5, 1.2), (0.7, 0.3), (1.2, 0.2)])
    qb_points = np.array([(0.85, 0), (0.8, 0.3), (0.6, 0.7), (0.55, 1.2)])
    q = np.union1d(np.round(np.linspace(0, VDD, 121), 6), q_points[:, 0])
    write_sweep(folder / "butterfly_q.txt", q, q, np.interp(q, q_points[:, 0], q_points[:, 1]))
    qb = np.union1d(np.round(np.linspace(0, VDD, 121), 6), qb_points[:, 1])
    write_sweep(folder / "butterfly_qb.txt", qb, np.interp(qb, qb_points[:, 1], qb_points[:, 0]), qb)
    (folder / "run.log").write_text("snm = 9.090909e-03\n")
    side, _, high, low = figures(run(folder))
    assert low == pytest.approx(1 / 110, abs=5e-4)
    assert side == pytest.approx(1 / 110, abs=5e-4)
    assert high > 0.06

# RUN LOG

def test_method_delta(tmp_path):
    folder = butterfly(tmp_path / "run", (0.3, 0.6), (0.3, 0.6))
    (folder / "run.log").write_text("snm = 9.000000e-01\nsupply = 1.200000e+00\n  snm = 3.642000e-01\n"
                                    "snm_square = 1.000000e+00\nmethod_delta = 1.000000e+00\n")
    side, delta, _, _ = figures(run(folder))
    assert delta == pytest.approx(abs(side - 0.3642), abs=2e-6)
    assert delta == pytest.approx(0.0042, abs=5e-4)


# BAD INPUT

def alter(path, line, column, text):
    """Replace one field of a sweep. Line 80 of the symmetric pair's Q-forced sweep lies on its bottom rail."""
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def edit(path, change):
    path.write_text(change(path.read_text()))


BAD = {
    "non-monotonic": (lambda folder: alter(folder / "butterfly_q.txt", 80, 2, "5.000000e-03"), "butterfly_q.txt"),
    "forced step back": (lambda folder: alter(folder / "butterfly_qb.txt", 50, 2, "4.000000e-01"),
                         "butterfly_qb.txt"),
    "monostable": (lambda folder: butterfly(folder, (-0.2, 0.2), (0.4, 0.8)), "monostable"),
    "missing points file": (lambda folder: (folder / "butterfly_qb.txt").unlink(), "butterfly_qb.txt"),
    "short file": (lambda folder: edit(folder / "butterfly_q.txt",
                                       lambda text: "\n".join(text.splitlines()[:10]) + "\n"), "butterfly_q.txt"),
    "garbled file": (lambda folder: alter(folder / "butterfly_q.txt", 60, 1, "5.9O0000e-01"), "butterfly_q.txt"),
    "missing column": (lambda folder: edit(folder / "butterfly_qb.txt",
                                           lambda text: text.replace("v(qb)", "v(q_b)", 1)), "butterfly_qb.txt"),
    "missing run log": (lambda folder: (folder / "run.log").unlink(), "run.log"),
    "run log without snm": (lambda folder: (folder / "run.log").write_text(
        "supply = 1.200000e+00\nsnm_square = 3.6e-01\nmethod_delta = 0\nsnm = nan\n"), "run.log"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_fails(tmp_path, case):
    spoil, named = BAD[case]
    folder = butterfly(tmp_path / "run", (0.3, 0.6), (0.3, 0.6))
    spoil(folder)
    result = run(folder)
    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and named in result.stderr, result.stderr


def test_no_run_folder_fails():
    result = run()
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no run folder" in result.stderr
