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


def write_sweeps(path, sweeps, names=NAMES):
    """Write each sweep under a header line of its own, as wrdata does when it appends."""
    rows = []
    for scale, q, qb in sweeps:
        columns = {"v(q)": q, "v(qb)": qb}
        table = np.column_stack([scale] + [columns[name.lower()] for name in names[1:]])
        rows += [" ".join(names)] + [" ".join(f"{value: e}" for value in row) for row in table]
    path.write_text("\n".join(rows) + "\n")


def branch(knees, direction):
    node = sweep(knees)
    return node if direction == "up" else node[::-1]


def butterfly(folder, q_to_qb, qb_to_q, snm=0.36, names=NAMES, q_down=None, qb_down=None, order=("up", "down")):
    """Write both sweeps of a cell from the knees of its two inverters, and a run log carrying snm.

    Each file holds the sweep up and the sweep down in the given order. A half with hysteresis takes
    the knees of its sweep down from q_down or qb_down.
    """
    folder.mkdir(exist_ok=True)
    q_knees = {"up": q_to_qb, "down": q_down or q_to_qb}
    qb_knees = {"up": qb_to_q, "down": qb_down or qb_to_q}
    q_sweeps = []
    qb_sweeps = []
    for direction in order:
        q = branch(q_knees[direction], direction)
        q_sweeps.append((q, q, inverter(q_knees[direction], q)))
        qb = branch(qb_knees[direction], direction)
        qb_sweeps.append((qb, inverter(qb_knees[direction], qb), qb))
    write_sweeps(folder / "butterfly_q.txt", q_sweeps, names)
    write_sweeps(folder / "butterfly_qb.txt", qb_sweeps, names)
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


# HYSTERESIS

SCHMITT_RIGHT = {"q_to_qb": (0.7, 0.9), "q_down": (0.3, 0.5)}
SCHMITT_LEFT = {"qb_to_q": (0.7, 0.9), "qb_down": (0.5, 0.7)}
MIRROR = {"q_to_qb": "qb_to_q", "qb_to_q": "q_to_qb", "q_down": "qb_down", "qb_down": "q_down"}


def swapped(half):
    return {MIRROR[name]: knees for name, knees in half.items()}


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
@pytest.mark.parametrize("halves, q_high, q_low", [
    ((SCHMITT_RIGHT, SCHMITT_LEFT), 0.7, 3.7 / 7),
    ((swapped(SCHMITT_LEFT), swapped(SCHMITT_RIGHT)), 3.7 / 7, 0.7),
])
def test_hysteretic_pair(tmp_path, order, halves, q_high, q_low):
    """Both halves fall with a slope of -6. The right half, driven by Q, falls over 0.7 to 0.9 V on the way
    up and over 0.3 to 0.5 V on the way down. The left half, driven by QB, falls over 0.7 to 0.9 V up and
    over 0.5 to 0.7 V down.

    Q-high lobe, between the Q-forced sweep down and the QB-forced sweep up: the lower-left corner is the
    knee (0.5, 0) on x - y = 0.5 and the upper-right corner the knee (1.2, 0.7), a side of 0.7 V, more than
    VDD/2. Off that diagonal the side falls, as (5 c + 2.4) / 7 below it and as 1.2 - c above it.
    Q-low lobe, between the Q-forced sweep up and the QB-forced sweep down: the upper-right corner is the
    knee (0.7, 1.2) on x - y = -0.5. The slope x = 6 (0.7 - y) meets that diagonal where 4.2 - 7 y = -0.5,
    so y = 4.7 / 7 and x = 1.2 / 7, a side of 3.7 / 7 = 0.5286 V.
    Exchanging the halves swaps the lobes, and the order of the sweeps in a file changes nothing.
    """
    right, left = halves
    folder = butterfly(tmp_path / "run", snm=3.7 / 7, order=order, **right, **left)
    side, delta, high, low = figures(run(folder))
    assert high == pytest.approx(q_high, abs=5e-4)
    assert low == pytest.approx(q_low, abs=5e-4)
    assert max(high, low) > VDD / 2
    assert side == pytest.approx(3.7 / 7, abs=5e-4)
    assert delta < 5e-4


def test_sweeps_up_alone_read_low(tmp_path):
    """The hysteretic pair above with its sweeps down made equal to its sweeps up.

    Both halves then fall over 0.7 to 0.9 V and the butterfly is symmetric. In the Q-high lobe the Q-forced
    slope x = (c + 5.4) / 7 and the QB-forced rail x = 1.2 give a side of (3 - c) / 7 for c from 0.5 to 0.9,
    and the QB-forced slope gives 5 c / 7 below 0.5, so the square is 5 / 14 = 0.3571 V at c = 0.5. A one-way
    sweep of the hysteretic cell reads 171 mV low.
    """
    folder = butterfly(tmp_path / "run", (0.7, 0.9), (0.7, 0.9))
    side, _, high, low = figures(run(folder))
    assert (side, high, low) == pytest.approx((5 / 14, 5 / 14, 5 / 14), abs=5e-4)


@pytest.mark.parametrize("shift, passes", [(0.0002, True), (0.0003, False)])
def test_loop_the_wrong_way_round(tmp_path, shift, passes):
    """A Q-forced sweep down that falls 0.2 mV later than the sweep up lies 0.8 mV above it on a slope of -4,
    within the 1 mV allowed. At 0.3 mV later it lies 1.2 mV above, and the file is refused."""
    folder = butterfly(tmp_path / "run", (0.3, 0.6), (0.3, 0.6), q_down=(0.3 + shift, 0.6 + shift))
    result = run(folder)
    if passes:
        side, _, _, _ = figures(result)
        assert side == pytest.approx(0.36, abs=5e-4)
    else:
        assert result.returncode == 1
        assert result.stdout == ""
        assert "butterfly_q.txt" in result.stderr and "wrong way round" in result.stderr, result.stderr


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
    q_curve = (q, q, np.interp(q, q_points[:, 0], q_points[:, 1]))
    write_sweeps(folder / "butterfly_q.txt", [q_curve, tuple(column[::-1] for column in q_curve)])
    qb = np.union1d(np.round(np.linspace(0, VDD, 121), 6), qb_points[:, 1])
    qb_curve = (qb, np.interp(qb, qb_points[:, 1], qb_points[:, 0]), qb)
    write_sweeps(folder / "butterfly_qb.txt", [qb_curve, tuple(column[::-1] for column in qb_curve)])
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
    # A header, 121 points up, a header and 9 points down
    "short sweep down": (lambda folder: edit(folder / "butterfly_qb.txt",
                                             lambda text: "\n".join(text.splitlines()[:132]) + "\n"),
                         "butterfly_qb.txt"),
    "one sweep": (lambda folder: butterfly(folder, (0.3, 0.6), (0.3, 0.6), order=("up",)), "butterfly_q.txt"),
    "two sweeps up": (lambda folder: butterfly(folder, (0.3, 0.6), (0.3, 0.6), order=("up", "up")),
                      "butterfly_q.txt"),
    "three sweeps": (lambda folder: butterfly(folder, (0.3, 0.6), (0.3, 0.6), order=("up", "down", "up")),
                     "butterfly_q.txt"),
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
