#!/usr/bin/env python3
import argparse
import sys

from tables import Failure, least_corner, read_rows


def read(path, columns):
    rows = read_rows(path)
    missing = [column for column in ("corner", *columns) if column not in rows[0]]
    if missing:
        raise Failure(f"{path} has no column {', '.join(missing)}")
    points = []
    for number, row in enumerate(rows, start=2):
        try:
            points.append((row["corner"], float(row[columns[0]]), float(row[columns[1]])))
        except (TypeError, ValueError):
            raise Failure(f"{path}: row {number} holds no number in {columns[0]} or {columns[1]}")
    return points


def check(points, corner, rises):
    if corner == "worst":
        corner = least_corner((name, y) for name, _, y in points)
    series = sorted((x, y) for name, x, y in points if name == corner)
    if len(series) < 2:
        raise Failure(f"{len(series)} points at {corner}, a trend needs two or more")
    for (x_before, y_before), (x_after, y_after) in zip(series, series[1:]):
        if x_after == x_before:
            raise Failure(f"two points at {x_after:g} at {corner}")
        step = y_after - y_before
        if (step <= 0) if rises else (step >= 0):
            word = "rise" if rises else "fall"
            raise Failure(f"does not {word} at {corner} from {x_before:g} to {x_after:g}: "
                          f"{y_before:g} then {y_after:g}")
    return corner, series


def main(arguments):
    parser = argparse.ArgumentParser(prog="trend.py")
    parser.add_argument("csv")
    parser.add_argument("--x", required=True, help="the swept column")
    parser.add_argument("--y", required=True, help="the measured column")
    parser.add_argument("--corner", required=True, help="a corner, or worst for the corner of the least value")
    direction = parser.add_mutually_exclusive_group(required=True)
    direction.add_argument("--rises", action="store_true")
    direction.add_argument("--falls", action="store_true")
    parser.add_argument("--pending", help="the pending list, where a broken trend may stand under --key")
    parser.add_argument("--key", help="the key of this trend on the pending list")
    options = parser.parse_args(arguments)
    if bool(options.pending) != bool(options.key):
        parser.error("--pending and --key go together")
    listed = False
    if options.pending:
        try:
            keys = [line.split()[0] for line in open(options.pending) if line.strip() and not line.startswith("#")]
        except OSError as error:
            print(f"trend: cannot read {options.pending}: {error.strerror}")
            return 1
        listed = options.key in keys
    try:
        corner, series = check(read(options.csv, (options.x, options.y)), options.corner, options.rises)
    except Failure as error:
        if listed and "does not" in str(error):
            print(f"trend: {options.y} over {options.x}: {error}, open as {options.key} on the pending list")
            return 0
        print(f"trend: {options.y} over {options.x}: {error}")
        return 1
    word = "rises" if options.rises else "falls"
    print(f"trend: {options.y} {word} over {options.x} at {corner}, from {series[0][1]:g} to {series[-1][1]:g} "
          f"in {len(series)} points")
    if listed:
        print(f"trend: {options.key} stands on the pending list, but the trend holds, so remove the row")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
