#!/usr/bin/env python3
import sys

from sim_output import figure

TOLERANCE = 0.002


def main(arguments):
    if len(arguments) != 2:
        print("usage: retention_grid.py RETENTION_OUTPUT HOLD_OUTPUT")
        return 2
    try:
        search = figure(arguments[0], "retention_8t", "snm_450mv")
        hold = figure(arguments[1], "hold_8t", "snm")
    except ValueError as error:
        print(f"retention grid: {error}")
        return 1
    difference = abs(search - hold)
    verdict = "agree" if difference <= TOLERANCE else "disagree"
    print(f"retention grid: search {search * 1e3:.2f} mV and hold_8t {hold * 1e3:.2f} mV at 0.45 V "
          f"{verdict}, {difference * 1e3:.2f} mV apart against {TOLERANCE * 1e3:.0f} mV")
    return 0 if verdict == "agree" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
