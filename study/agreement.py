#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

from tables import Failure, bench_figures, drawn_sizes, read_rows, role_ratio

TOLERANCE_MV = 2.0
ROOT = Path(__file__).resolve().parents[1]
# Each sweep, its ratio column and the sizes that set the drawn ratio, its figure and the bench
# and printed name of the same figure in the sign-off
SWEEPS = (
    ("cell_ratio", "pulldown_width", "read_snm_mv", "read_6t", "snm"),
    ("pullup_ratio", "pullup_width", "write_margin_mv", "write_8t", "margin"),
)


def drawn_ratio(sizes_file, key):
    sizes = drawn_sizes(sizes_file)
    if key not in sizes:
        raise Failure(f"{sizes_file} gives no {key}")
    return role_ratio(sizes, key)


def study_figure(folder, sweep, ratio, column, corner):
    path = Path(folder) / f"{sweep}.csv"
    found = []
    for row in read_rows(path):
        try:
            if row["corner"] == corner and abs(float(row[sweep]) - ratio) < 1e-6:
                found.append(float(row[column]))
        except (KeyError, TypeError, ValueError):
            raise Failure(f"{path}: a row without a number in {sweep} or {column}")
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} rows at ratio {ratio:g} and {corner}, not one")
    return found[0]


def signoff_figure(folder, bench, name, corner):
    return bench_figures(folder, bench, name, [corner])[0][1] * 1e3


def main(arguments):
    parser = argparse.ArgumentParser(prog="agreement.py")
    parser.add_argument("study", help="folder of the study's CSV files")
    parser.add_argument("signoff", help="the spec folder of a sign-off run")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--sizes", default=str(ROOT / "magic/cells/sizes.tcl"))
    options = parser.parse_args(arguments)
    failed = False
    try:
        for sweep, key, column, bench, name in SWEEPS:
            ratio = drawn_ratio(options.sizes, key)
            for corner in options.corners.split(","):
                ours = study_figure(options.study, sweep, ratio, column, corner)
                theirs = signoff_figure(options.signoff, bench, name, corner)
                difference = abs(ours - theirs)
                verdict = "agree" if difference <= TOLERANCE_MV else "disagree"
                failed |= verdict != "agree"
                print(f"agreement: {sweep} {ratio:g} at {corner}: study {ours:.2f} mV, sign-off {bench}.{name} "
                      f"{theirs:.2f} mV, {difference:.2f} mV apart, {verdict}")
    except Failure as error:
        print(f"agreement: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
