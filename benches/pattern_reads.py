#!/usr/bin/env python3
import re
import sys

import numpy as np

from run_files import Failure, read_text, run_folder

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUPPLY_LINE = re.compile(rf"^\s*supply\s*=\s*({NUMBER})\s*$")
READ_LINE = re.compile(r"^pattern_read\b(.*)$")
READ_FIELDS = re.compile(rf"^\s+(\d+)\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s+([0-9a-fA-F]{{2}})\s*$")
WAVES = "pattern_waves.txt"
WORDS = "pattern_words.csv"


# INPUTS

def schedule(path):
    """The supply and every read that the deck announced, as (word, row, start, strobe, written)."""
    supplies = []
    reads = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = SUPPLY_LINE.match(line)
        if match:
            supplies.append(float(match.group(1)))
            continue
        match = READ_LINE.match(line)
        if not match:
            continue
        fields = READ_FIELDS.match(match.group(1))
        if not fields:
            raise Failure(f"{path}: line {number} is a pattern_read line that cannot be parsed: '{line.strip()}'")
        word, row, start, strobe, written = fields.groups()
        reads.append((int(word), int(row), float(start), float(strobe), int(written, 16)))
    if len(supplies) != 1:
        raise Failure(f"{path}: {len(supplies)} supply lines, where the deck prints one")
    if not reads:
        raise Failure(f"{path}: no pattern_read line")
    for earlier, later in zip(reads, reads[1:]):
        if later[3] <= earlier[3]:
            raise Failure(f"{path}: the strobe of word {later[0]} row {later[1]} does not follow the one before it")
    return supplies[0], reads


def waves(path):
    """The columns of the wrdata file by name, each as a numpy array over the time column."""
    rows = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not rows:
        raise Failure(f"{path}: empty file")
    header = [name.lower() for name in rows[0][1]]
    if header[0] != "time":
        raise Failure(f"{path}: the first column is '{rows[0][1][0]}', not time")
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise Failure(f"{path}: line {number} holds {len(fields)} values for {len(header)} columns")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise Failure(f"{path}: line {number} holds a value that is not a number") from None
    if len(values) < 2:
        raise Failure(f"{path}: {len(values)} time points")
    table = np.array(values)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise Failure(f"{path}: time does not rise from line to line")
    return dict(zip(header, table.T))


def column(table, name, path):
    if name not in table:
        raise Failure(f"{path}: no column {name}")
    return table[name]


# MEASUREMENT

def rising(time, values, level, start, end):
    """The first time in [start, end] at which values rise through level, or None."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size == 0:
        return None
    first = max(inside[0] - 1, 0)
    segment = slice(first, inside[-1] + 1)
    t = time[segment]
    v = values[segment] - level
    crossings = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    for index in crossings:
        at = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
        if start <= at <= end:
            return at
    return None


def measure(supply, reads, table, path):
    time = table["time"]
    if reads[0][2] < time[0] or reads[-1][3] > time[-1]:
        raise Failure(f"{path}: the reads run from {reads[0][2]:.4g} to {reads[-1][3]:.4g} s, "
                      f"outside the waveforms' {time[0]:.4g} to {time[-1]:.4g} s")
    columns = sorted(int(name[7:-1]) for name in table if re.fullmatch(r"v\(sense\d+\)", name))
    if not columns or columns != list(range(len(columns))):
        raise Failure(f"{path}: the sense columns are {columns}, not 0 to N - 1")
    threshold = column(table, "v(sense_threshold)", path)
    half = supply / 2
    errors = 0
    margin = None
    delay = None
    words = []
    for word, row, start, strobe, written in reads:
        if written >> len(columns):
            raise Failure(f"{path}: word {word} row {row} writes {written:02x}, wider than {len(columns)} columns")
        rwl = column(table, f"v(rwl{row})", path)
        opened = rising(time, rwl, half, start, strobe)
        if opened is None:
            raise Failure(f"{path}: RWL{row} does not rise through half the supply before the strobe "
                          f"of word {word} row {row}")
        switching = np.interp(strobe, time, threshold)
        value = 0
        for index in columns:
            expected = written >> index & 1
            bitline = np.interp(strobe, time, column(table, f"v(rbl{index})", path))
            sense = column(table, f"v(sense{index})", path)
            bit = int(np.interp(strobe, time, sense) < half)
            value |= bit << index
            errors += bit != expected
            distance = (bitline - switching) if expected else (switching - bitline)
            margin = distance if margin is None else min(margin, distance)
            if not expected and bit == expected:
                switched = rising(time, sense, half, opened, strobe)
                if switched is None:
                    raise Failure(f"{path}: sense{index} reads 0 at the strobe of word {word} row {row} "
                                  f"without rising through half the supply after RWL{row}")
                delay = switched - opened if delay is None else max(delay, switched - opened)
        words.append((word, row, written, value))
    return errors, margin, delay, words


def main(arguments):
    folder = run_folder("pattern_reads.py", arguments)
    supply, reads = schedule(folder / "run.log")
    table = waves(folder / WAVES)
    errors, margin, delay, words = measure(supply, reads, table, folder / WAVES)
    lines = ["word,row,written,read"] + [f"{word},{row},{written:02x},{value:02x}" for word, row, written, value in words]
    (folder / WORDS).write_text("\n".join(lines) + "\n")
    print(f"reads = {len(reads)}")
    print(f"errors = {errors}")
    print(f"read_margin = {margin:.6e}")
    if delay is None:
        print("pattern_reads: no read of 0 came out right, so there is no read delay")
    else:
        print(f"read_delay = {delay:.6e}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as failure:
        print(f"pattern_reads: {failure}", file=sys.stderr)
        sys.exit(1)
