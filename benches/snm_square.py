#!/usr/bin/env python3
import re
import sys

import numpy as np

from run_files import Failure, read_text, run_folder

# The following node may rise this much, in V, above its running minimum before a sweep is refused
RISE_TOLERANCE = 1e-3
MINIMUM_POINTS = 10
GRID_POINTS = 20001
# Candidates per block of the crossing search
BLOCK = 256
SNM_LINE = re.compile(r"^\s*snm\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# INPUTS

def sweep(path, forced, following):
    """Read one wrdata sweep and give V(Q) and V(QB) after checking that it is monotonic."""
    text = read_text(path)
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise Failure(f"{path}: empty file")
    header = [name.lower() for name in rows[0][1]]
    for name in (forced, following):
        if name not in header:
            raise Failure(f"{path}: no column {name} in the header line '{' '.join(rows[0][1])}'")
    lines = [number for number, _ in rows[1:]]
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise Failure(f"{path}: line {number} holds {len(fields)} values for {len(header)} columns")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise Failure(f"{path}: line {number} holds a value that is not a number") from None
    if len(values) < MINIMUM_POINTS:
        raise Failure(f"{path}: {len(values)} points, fewer than the {MINIMUM_POINTS} a butterfly curve needs")
    table = np.array(values)
    if not np.isfinite(table).all():
        line = lines[int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0])]
        raise Failure(f"{path}: line {line} holds a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in (forced, following)}

    # MONOTONIC CURVE
    driven, follower = columns[forced], columns[following]
    steps = np.flatnonzero(np.diff(driven) <= 0)
    if steps.size:
        point = steps[0] + 1
        raise Failure(f"{path}: {forced} does not rise at line {lines[point]} "
                      f"({driven[point]:.6g} V after {driven[point - 1]:.6g} V)")
    rise = follower - np.minimum.accumulate(follower)
    rising = np.flatnonzero(rise > RISE_TOLERANCE)
    if rising.size:
        point = rising[0]
        raise Failure(f"{path}: {following} rises {rise[point] * 1e3:.2f} mV above its running minimum at line "
                      f"{lines[point]} ({forced} = {driven[point]:.6g} V), more than the "
                      f"{RISE_TOLERANCE * 1e3:g} mV allowed")
    return columns["v(q)"], columns["v(qb)"]


def rotated_snm(path):
    text = read_text(path)
    values = [match.group(1) for match in map(SNM_LINE.match, text.splitlines()) if match]
    if not values:
        raise Failure(f"{path}: no line 'snm = <number>'")
    return float(values[-1])


# SQUARE SEARCH

def crossings(x, y, targets):
    """Least and greatest x at which the polyline meets each diagonal x - y = target."""
    diagonal = x - y
    start, end = diagonal[:-1], diagonal[1:]
    low, high = np.minimum(start, end), np.maximum(start, end)
    least = np.empty(targets.size)
    greatest = np.empty(targets.size)
    # Sort the targets so that each block meets only the few segments that span its range
    order = np.argsort(targets)
    for first in range(0, targets.size, BLOCK):
        block = order[first:first + BLOCK]
        target = targets[block, None]
        segment = np.flatnonzero((high >= target[0, 0]) & (low <= target[-1, 0]))
        begin, span = start[segment], end[segment] - start[segment]
        left, right = x[segment], x[segment + 1]
        meets = (target >= low[segment]) & (target <= high[segment])
        level = span == 0
        fraction = np.clip((target - begin) / np.where(level, 1.0, span), 0.0, 1.0)
        # Interpolate as a weighted sum so that a crossing at a raw point gives that point exactly
        near = (1 - fraction) * left + fraction * right
        far = np.where(level, right, near)
        near = np.where(level, left, near)
        least[block] = np.where(meets, np.minimum(near, far), np.inf).min(axis=1)
        greatest[block] = np.where(meets, np.maximum(near, far), -np.inf).max(axis=1)
    return least, greatest


def square_sides(q_curve, qb_curve):
    """Side of the largest square in the Q-high and in the Q-low lobe of the eye, taken along the diagonals x - y = c."""
    q_diagonal = q_curve[0] - q_curve[1]
    qb_diagonal = qb_curve[0] - qb_curve[1]
    low = max(q_diagonal.min(), qb_diagonal.min())
    high = min(q_diagonal.max(), qb_diagonal.max())
    if low > high:
        return None, None
    targets = np.concatenate([q_diagonal, qb_diagonal, np.linspace(low, high, GRID_POINTS)])
    targets = np.unique(targets[(targets >= low) & (targets <= high)])
    q_least, q_greatest = crossings(*q_curve, targets)
    qb_least, qb_greatest = crossings(*qb_curve, targets)
    # The QB-forced curve lies to the upper right of the Q-forced one in the Q-high lobe
    high_side = qb_least - q_greatest
    low_side = q_least - qb_greatest
    sign = np.where(high_side > 0, 1, np.where(low_side > 0, -1, 0))
    side = np.where(sign > 0, high_side, np.where(sign < 0, low_side, 0.0))

    # EYE LOBES
    # The eye is the Q-low region and the Q-high region on either side of the metastable crossing,
    # each up to the next crossing, so that no sliver beyond a stable point counts as a lobe
    boundaries = np.flatnonzero(np.diff(sign) != 0) + 1
    starts = np.concatenate([[0], boundaries])
    ends = np.concatenate([boundaries, [sign.size]])
    runs = [(int(sign[start]), float(side[start:end].max())) for start, end in zip(starts, ends) if sign[start] != 0]
    best = (0.0, 0.0)
    for (first_sign, first_side), (second_sign, second_side) in zip(runs, runs[1:]):
        if (first_sign, second_sign) == (-1, 1) and min(first_side, second_side) > min(best):
            best = (second_side, first_side)
    return best


# MAIN

def main(arguments):
    folder = run_folder("snm_square.py", arguments)
    q_path = folder / "butterfly_q.txt"
    qb_path = folder / "butterfly_qb.txt"
    q_curve = sweep(q_path, "v(q)", "v(qb)")
    qb_curve = sweep(qb_path, "v(qb)", "v(q)")
    q_high, q_low = square_sides(q_curve, qb_curve)
    if q_high is None:
        raise Failure(f"{q_path}, {qb_path}: the two curves share no diagonal x - y")
    if not min(q_high, q_low) > 0:
        raise Failure(f"{q_path}, {qb_path}: the curves form no eye of a Q-low and a Q-high lobe, "
                      f"so the cell is monostable or its curves touch")
    snm = rotated_snm(folder / "run.log")
    print(f"snm_square: square side {q_high:.6e} V in the Q-high lobe, {q_low:.6e} V in the Q-low lobe",
          file=sys.stderr)
    side = min(q_high, q_low)
    print(f"snm_square = {side:.6e}")
    print(f"method_delta = {abs(side - snm):.6e}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"snm_square: {failure}", file=sys.stderr)
        sys.exit(1)
