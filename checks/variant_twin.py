#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
from tables import Failure, read_values  # noqa: E402

TOLERANCE = 0.001
ROW = "hold_snm"


def hold_snm(path, corner):
    found = [value for where, value in read_values(path).get(ROW, []) if where == corner]
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} figures of {ROW} at {corner}, not one")
    return found[0]


def main(arguments):
    if len(arguments) not in (3, 4):
        print("usage: variant_twin.py DRAWN_VALUES VARIANT_VALUES VARIANT_NAME [CORNER]")
        return 2
    drawn_path, variant_path, name = arguments[:3]
    corner = arguments[3] if len(arguments) == 4 else "tt"
    try:
        drawn, variant = hold_snm(drawn_path, corner), hold_snm(variant_path, corner)
    except Failure as error:
        print(f"twin: {error}")
        return 1
    difference = abs(variant - drawn)
    figures = f"{variant * 1e3:.2f} mV against {drawn * 1e3:.2f} mV, {difference * 1e3:.2f} mV apart"
    if difference <= TOLERANCE:
        print(f"twin: {name}'s hold SNM equals the drawn cell's at {corner}, {figures}, so its sizes were not drawn")
        return 1
    print(f"twin: {name}'s hold SNM differs from the drawn cell's at {corner}, {figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
