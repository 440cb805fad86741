import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pattern_reads.py"
VDD = 1.2
THRESHOLD = 0.55
CYCLE = 10e-9
OPEN = 1e-9
STROBE = 5.5e-9
EDGE = 0.1e-9
COLUMNS = 2


class Read:
    """One read cycle of a two-column array, with the RBL level at the strobe and the sense delay of each column."""

    def __init__(self, row, written, bitlines, delays=(0.5e-9, 0.5e-9), senses=None):
        self.row = row
        self.written = written
        self.bitlines = bitlines
        self.delays = delays
        self.senses = senses


def pieces(points, time):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def write_run(folder, reads, supply_lines=("supply = 1.2",), drop_column=None, extra_log=(), time_end=None):
    """A run log announcing the reads, and piecewise-linear waveforms in wrdata's layout."""
    folder.mkdir(exist_ok=True)
    log = ["pattern_8x8 test run", *supply_lines]
    instants = {0.0}
    rwl = {row: [(0.0, 0.0)] for row in range(2)}
    rbl = {column: [(0.0, VDD)] for column in range(COLUMNS)}
    sense = {column: [(0.0, 0.0)] for column in range(COLUMNS)}
    for index, read in enumerate(reads):
        start = index * CYCLE
        rise = start + OPEN
        log.append(f"pattern_read 0 {read.row} {start:.6e} {start + STROBE:.6e} {read.written:02x}")
        rwl[read.row] += [(rise, 0.0), (rise + EDGE, VDD), (start + 6e-9, VDD), (start + 6e-9 + EDGE, 0.0)]
        for column in range(COLUMNS):
            bitline = read.bitlines[column]
            rbl[column] += [(rise, VDD), (rise + 1e-9, bitline), (start + 6e-9, bitline), (start + 7e-9, VDD)]
            if read.senses is not None:
                level = read.senses[column]
                sense[column] += [(rise, 0.0), (rise + 1e-9, level), (start + 6e-9, level), (start + 7e-9, 0.0)]
            elif not (read.written >> column & 1):
                crossing = rise + EDGE / 2 + read.delays[column]
                sense[column] += [(crossing - 0.1e-9, 0.0), (crossing + 0.1e-9, VDD),
                                  (start + 6e-9, VDD), (start + 7e-9, 0.0)]
        instants.update(t for points in (*rwl.values(), *rbl.values(), *sense.values()) for t, _ in points)
    end = time_end if time_end is not None else len(reads) * CYCLE
    instants.add(end)
    time = np.array(sorted(t for t in instants if t <= end))
    table = {"time": time, "v(vdd)": np.full(time.size, VDD), "v(sense_threshold)": np.full(time.size, THRESHOLD)}
    for column in range(COLUMNS):
        table[f"v(rbl{column})"] = pieces(rbl[column], time)
        table[f"v(sense{column})"] = pieces(sense[column], time)
    for row in range(2):
        table[f"v(rwl{row})"] = pieces(rwl[row], time)
    if drop_column:
        del table[drop_column]
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][i]: .10e}" for name in names) for i in range(time.size)]
    (folder / "pattern_waves.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("\n".join([*log, *extra_log]) + "\n")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def refused(result, message):
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert message in result.stderr


# RIGHT RUNS
# Hand figures: a read of 1 leaves RBL 1.0 V against the 0.55 V switching point, 0.45 V of margin,
# and a read of 0 at 0.05 V leaves 0.50 V; each delay runs from RWL at 0.6 V to sense at 0.6 V

def test_right_run(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05), (0.5e-9, 0.8e-9)),
                                          Read(1, 0b10, (0.05, 0.9), (0.7e-9, 0.5e-9))])
    values = figures(run(folder))
    assert values["errors"] == 0
    assert values["reads"] == 2
    assert values["read_margin"] == pytest.approx(0.35, abs=1e-9)
    assert values["read_delay"] == pytest.approx(0.8e-9, abs=1e-15)
    assert (folder / "pattern_words.csv").read_text() == "word,row,written,read\n0,0,01,01\n0,1,02,02\n"


def test_sense_just_past_half(tmp_path):
    below = write_run(tmp_path / "below", [Read(0, 0b11, (1.0, 1.0), senses=(VDD / 2 - 1e-3, 0.0))])
    above = write_run(tmp_path / "above", [Read(0, 0b11, (1.0, 1.0), senses=(VDD / 2 + 1e-3, 0.0))])
    assert figures(run(below))["errors"] == 0
    assert figures(run(above))["errors"] == 1


def test_wrong_bit(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b00, (0.05, 1.1), senses=(VDD, 0.0))])
    values = figures(run(folder))
    assert values["errors"] == 1
    assert values["read_margin"] == pytest.approx(THRESHOLD - 1.1, abs=1e-9)
    assert (folder / "pattern_words.csv").read_text() == "word,row,written,read\n0,0,00,02\n"


# WORST AND SLOWEST IN BOTH ORDERS

@pytest.mark.parametrize("order", [(0.9, 1.0), (1.0, 0.9)])
def test_smallest_margin_either_order(tmp_path, order):
    reads = [Read(0, 0b11, (level, 1.1)) for level in order]
    assert figures(run(write_run(tmp_path / "run", reads)))["read_margin"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("order", [(0.4e-9, 1.2e-9), (1.2e-9, 0.4e-9)])
def test_slowest_delay_either_order(tmp_path, order):
    reads = [Read(0, 0b00, (0.05, 0.05), (delay, 0.3e-9)) for delay in order]
    assert figures(run(write_run(tmp_path / "run", reads)))["read_delay"] == pytest.approx(1.2e-9, abs=1e-15)


def test_no_right_read_of_zero(tmp_path):
    result = run(write_run(tmp_path / "run", [Read(0, 0b00, (1.0, 1.0), senses=(0.0, 0.0))]))
    values = figures(result)
    assert values["errors"] == 2
    assert "read_delay" not in values
    assert "no read of 0 came out right" in result.stdout


# BAD INPUT

def test_missing_waves(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))])
    (folder / "pattern_waves.txt").unlink()
    refused(run(folder), "pattern_waves.txt: no such file")


def test_missing_folder(tmp_path):
    refused(run(tmp_path / "absent"), "no such run folder")


def test_garbled_wave_line(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))])
    path = folder / "pattern_waves.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(run(folder), "line 4 holds a value that is not a number")


def test_short_wave_line(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))])
    path = folder / "pattern_waves.txt"
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    refused(run(folder), "line 3 holds")


def test_missing_column(tmp_path):
    refused(run(write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))], drop_column="v(rbl1)")), "no column v(rbl1)")


def test_garbled_read_line(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))], extra_log=("pattern_read 0 x 1e-9",))
    refused(run(folder), "cannot be parsed")


def test_no_read_line(tmp_path):
    refused(run(write_run(tmp_path / "run", [])), "no pattern_read line")


def test_no_supply(tmp_path):
    refused(run(write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))], supply_lines=())), "0 supply lines")


def test_strobe_past_waves(tmp_path):
    folder = write_run(tmp_path / "run", [Read(0, 0b01, (1.0, 0.05))], time_end=4e-9)
    refused(run(folder), "outside the waveforms")
