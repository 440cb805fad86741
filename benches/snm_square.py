#!/usr/bin/env python3
import re
import sys

import numpy as np

from run_files import Failure, read_text, run_folder

# The following node may rise this much, in V, above its running minimum, and the sweep down may lie this
# much above the sweep up, before a file is refused
RISE_TOLERANCE = 1e-3
MINIMUM_POINTS = 10
GRID_POINTS = 20001
# Candidates per block of the crossing search
BLOCK = 256
SNM_LINE = re.compile(r"^\s*snm\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# INPUTS

def branches(path, forced, following):
    """Read the two wrdata sweeps of one forced node, and give its up and its down branch as V(Q) and V(QB)
    in rising order of the forced node."""
    text = read_text(path)
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise Failure(f"{path}: empty file")
    header = [name.lower() for name in rows[0][1]]
    for name in (forced, following):
        if name not in header:
            raise Failure(f"{path}: no column {name} in the header line '{' '.join(rows[0][1])}'")

    # SWEEPS
    # wrdata repeats the header line above each sweep that it appends
    sweeps = []
    for number, fields in rows:
        if [field.lower() for field in fields] == header:
            sweeps.append(([], []))
            continue
        if len(fields) != len(header):
            raise Failure(f"{path}: line {number} holds {len(fields)} values for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Failure(f"{path}: line {number} holds a value that is not a number") from None
        sweeps[-1][0].append(number)
        sweeps[-1][1].append(values)
    if len(sweeps) != 2:
        raise Failure(f"{path}: {len(sweeps)} sweep{'' if len(sweeps) == 1 else 's'} under header lines, "
                      f"where the butterfly needs one up and one down")
    found = {}
    for lines, values in sweeps:
        direction, columns = branch(path, forced, following, header, lines, values)
        if direction in found:
            raise Failure(f"{path}: both sweeps run {direction}, where the butterfly needs one up and one down")
        found[direction] = columns
    loop_sense(path, forced, following, found["up"], found["down"])
    return {direction: (columns["v(q)"], columns["v(qb)"]) for direction, columns in found.items()}


def branch(path, forced, following, header, lines, values):
    """Check one sweep and give its direction and its columns in rising order of the forced node."""
    if len(values) < MINIMUM_POINTS:
        raise Failure(f"{path}: a sweep of {len(values)} points, fewer than the {MINIMUM_POINTS} "
                      f"a butterfly curve needs")
    table = np.array(values)
    if not np.isfinite(table).all():
        line = lines[int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0])]
        raise Failure(f"{path}: line {line} holds a value that is not finite")
    lines = np.array(lines)
    driven = table[:, header.index(forced)]
    direction = "up" if driven[-1] > driven[0] else "down"
    if direction == "down":
        table, lines = table[::-1], lines[::-1]
    columns = {name: table[:, header.index(name)] for name in (forced, following)}

    # MONOTONIC CURVE
    driven, follower = columns[forced], columns[following]
    steps = np.flatnonzero(np.diff(driven) <= 0)
    if steps.size:
        point = steps[0] + 1
        raise Failure(f"{path}: {forced} turns back at line {lines[point]} in the sweep {direction} "
                      f"({driven[point]:.6g} V beside {driven[point - 1]:.6g} V)")
    rise = follower - np.minimum.accumulate(follower)
    rising = np.flatnonzero(rise > RISE_TOLERANCE)
    if rising.size:
        point = rising[0]
        raise Failure(f"{path}: {following} rises {rise[point] * 1e3:.2f} mV above its running minimum along "
                      f"rising {forced} at line {lines[point]} ({forced} = {driven[point]:.6g} V), more than the "
                      f"{RISE_TOLERANCE * 1e3:g} mV allowed")
    return direction, columns


def loop_sense(path, forced, following, up, down):
    """Refuse a down branch above the up branch, which no static cell gives.

    A half with hysteresis holds its output high further on the way up than on the way down. Both
    branches are polylines, so their greatest gap lies on a vertex of one of them.
    """
    vertices = np.union1d(up[forced], down[forced])
    vertices = vertices[(vertices >= max(up[forced][0], down[forced][0]))
                        & (vertices <= min(up[forced][-1], down[forced][-1]))]
    gap = np.interp(vertices, down[forced], down[following]) - np.interp(vertices, up[forced], up[following])
    if vertices.size and gap.max() > RISE_TOLERANCE:
        point = int(np.argmax(gap))
        raise Failure(f"{path}: the sweep down lies {gap[point] * 1e3:.2f} mV above the sweep up at "
                      f"{forced} = {vertices[point]:.6g} V, more than the {RISE_TOLERANCE * 1e3:g} mV allowed, "
                      f"so the loop runs the wrong way round")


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


def lobe_runs(q_curve, qb_curve):
    """Runs of the diagonals x - y = c on which the QB-forced curve lies to the upper right of the Q-forced one
    (sign 1, the Q-high side) or to its lower left (sign -1), each as its sign, the largest square side in it,
    and its first and last c. None where the curves share no diagonal."""
    q_diagonal = q_curve[0] - q_curve[1]
    qb_diagonal = qb_curve[0] - qb_curve[1]
    low = max(q_diagonal.min(), qb_diagonal.min())
    high = min(q_diagonal.max(), qb_diagonal.max())
    if low > high:
        return None
    targets = np.concatenate([q_diagonal, qb_diagonal, np.linspace(low, high, GRID_POINTS)])
    targets = np.unique(targets[(targets >= low) & (targets <= high)])
    q_least, q_greatest = crossings(*q_curve, targets)
    qb_least, qb_greatest = crossings(*qb_curve, targets)
    high_side = qb_least - q_greatest
    low_side = q_least - qb_greatest
    sign = np.where(high_side > 0, 1, np.where(low_side > 0, -1, 0))
    side = np.where(sign > 0, high_side, np.where(sign < 0, low_side, 0.0))
    boundaries = np.flatnonzero(np.diff(sign) != 0) + 1
    starts = np.concatenate([[0], boundaries])
    ends = np.concatenate([boundaries, [sign.size]])
    return [(int(sign[start]), float(side[start:end].max()), float(targets[start]), float(targets[end - 1]))
            for start, end in zip(starts, ends) if sign[start] != 0]


def q_high_lobe(runs):
    """The Q-high lobe ends at the Q-high stable point, where Q exceeds QB, or at the end of the curves.

    Beyond a stable point the curves of a read part again into a sliver of the other sign, which is
    no part of the eye. The last run of sign 1 that ends where Q exceeds QB is the lobe, and a cell
    without one holds no Q-high state.
    """
    for sign, side, _, last in reversed(runs):
        if sign > 0:
            return side if last > 0 else 0.0
    return 0.0


def q_low_lobe(runs):
    for sign, side, first, _ in runs:
        if sign < 0:
            return side if first < 0 else 0.0
    return 0.0


def square_sides(q_branches, qb_branches):
    """Side of the largest square in the Q-high and in the Q-low lobe of the eye.

    Each lobe is bounded by the branches that the cell follows while it holds that state, the Q-forced
    curve swept from Q's level in the state and the QB-forced curve swept from QB's. A half with
    hysteresis keeps its output longer on those branches, so they give the larger lobe.
    """
    high_runs = lobe_runs(q_branches["down"], qb_branches["up"])
    low_runs = lobe_runs(q_branches["up"], qb_branches["down"])
    if high_runs is None or low_runs is None:
        return None, None
    return q_high_lobe(high_runs), q_low_lobe(low_runs)


# MAIN

def main(arguments):
    folder = run_folder("snm_square.py", arguments)
    q_path = folder / "butterfly_q.txt"
    qb_path = folder / "butterfly_qb.txt"
    q_branches = branches(q_path, "v(q)", "v(qb)")
    qb_branches = branches(qb_path, "v(qb)", "v(q)")
    q_high, q_low = square_sides(q_branches, qb_branches)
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
