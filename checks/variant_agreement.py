#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
from tables import Failure, corner_of, read_limits, read_values  # noqa: E402

VOLTS = 0.001
LEAKAGE_SHARE = 0.01
# A whole run of the sign-off ends PASS or OPEN; a run with --only ends PARTIAL
WHOLE = ("PASS", "OPEN")


def read_report(spec):
    """The figures of a whole sign-off run, from the values.csv of its spec folder."""
    spec = Path(spec)
    report = spec.parent / "report.json"
    try:
        verdict = json.loads(report.read_text()).get("verdict")
    except OSError as error:
        raise Failure(f"no sign-off report to compare with: cannot read {report}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise Failure(f"{report} is not JSON: {error}")
    if verdict not in WHOLE:
        raise Failure(f"{report} is no whole sign-off run: its verdict is {verdict}")
    return read_values(spec / "values.csv")


def compared_rows(limits):
    """The rows that a bitcell variant without samples measures, by name."""
    return {name: row for name, row in limits.items()
            if not row.get("samples") and row.get("cell") not in ("array8x8", None)}


def compare(variant, signoff, rows, corner):
    """Each figure at the corner as (text, agrees); a figure on one side only fails."""
    def at_corner(values):
        return {(name, where): value for name, points in values.items() if name in rows
                for where, value in points if corner_of(where) == corner}

    ours, theirs = at_corner(variant), at_corner(signoff)
    if not ours:
        raise Failure(f"the variant has no figure at {corner}")
    lines = []
    for key in sorted(set(ours) | set(theirs)):
        name, where = key
        if key not in ours or key not in theirs:
            lines.append((f"{name} at {where}: only the {'sign-off' if key in theirs else 'variant'} has it", False))
            continue
        unit = rows[name].get("unit")
        difference = ours[key] - theirs[key]
        if unit == "V":
            agrees = abs(difference) <= VOLTS
            text = (f"{ours[key] * 1e3:.3f} mV against {theirs[key] * 1e3:.3f} mV, "
                    f"{abs(difference) * 1e3:.2f} mV apart")
        elif unit == "A":
            if theirs[key] <= 0:
                lines.append((f"{name} at {where}: the sign-off's leakage {theirs[key]:g} A is not positive", False))
                continue
            share = abs(difference) / theirs[key]
            agrees = share <= LEAKAGE_SHARE
            text = f"{ours[key] * 1e12:.4f} pA against {theirs[key] * 1e12:.4f} pA, {share * 100:.2f}% apart"
        else:
            lines.append((f"{name} at {where}: no tolerance for the unit {unit}", False))
            continue
        lines.append((f"{name} at {where}: {text}, {'agree' if agrees else 'disagree'}", agrees))
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="variant_agreement.py")
    parser.add_argument("signoff", help="the spec folder of a whole sign-off run")
    parser.add_argument("variant", nargs="?", help="values.csv of a variant; without it only the report is read")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=str(ROOT / "signoff/sram.limits.toml"))
    options = parser.parse_args(arguments)
    try:
        signoff = read_report(options.signoff)
        if options.variant is None:
            print(f"variant agreement: {options.signoff} holds a whole sign-off run")
            return 0
        lines = compare(read_values(options.variant), signoff, compared_rows(read_limits(options.limits)),
                        options.corner)
    except Failure as error:
        print(f"variant agreement: {error}")
        return 1
    for text, _ in lines:
        print(f"variant agreement: {text}")
    failed = sum(not agrees for _, agrees in lines)
    print(f"variant agreement: {len(lines) - failed} of {len(lines)} figures at {options.corner} agree with the "
          f"sign-off")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
