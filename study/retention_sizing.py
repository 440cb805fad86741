#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
import time
from pathlib import Path

import sweep
from tables import Failure, margin, read_limits, read_values, worst_point

ROOT = sweep.ROOT
LIMITS = ROOT / "signoff/sram.limits.toml"
CONFIG = "signoff/variant.toml"
BUILD = ROOT / "build/retention_sizing"
VARIANTS_DIR = ROOT / "build/variants"
# Pull-up width and length in um; the first is the drawn cell, which the others are held against
VARIANTS = ((0.15, 0.13), (0.20, 0.13), (0.25, 0.13), (0.30, 0.13), (0.15, 0.18), (0.20, 0.18))
DRAWN = VARIANTS[0]
SAMPLES = 40
WRITE_FLOOR_MV = 280.0
POWER_ALLOWANCE = 1.05
NOMINAL_SUPPLY = 1.2
TEMPERATURES = (27, 85)
# The pattern needs the tiled array, which a bitcell variant does not draw
ARRAY_BENCHES = ("pattern_8x8",)
HEADER = ["pullup_width_um", "pullup_length_um", "variant", "binding_rows", "write_margin_mv", "write_corner",
          "drv_worst_mv", "drv_worst_corner", "drv_second_mv", "drv_second_corner", "mc_worst_mean_mv",
          "mc_worst_sigma_mv", "mc_worst_supply_mv", "mc_second_mean_mv", "mc_second_sigma_mv",
          "mc_second_supply_mv", "retention_supply_mv", "retention_corner", "standby_nominal_27c_pa",
          "standby_nominal_85c_pa", "standby_retention_27c_pa", "standby_retention_85c_pa", "power_27c_pw",
          "power_85c_pw", "verdict"]


# VARIANTS

def name_of(width, length):
    return f"sizing_pu{round(width * 100):03d}_l{round(length * 100):03d}"


def sizes_of(width, length):
    return f"pullup_width {width:g}" + ("" if abs(length - 0.13) < 1e-9 else f" pullup_length {length:g}")


def variant_run(name, sizes, jobs):
    """Draw, check, extract and measure a variant with every bench at every corner."""
    status, _ = sweep.run([sys.executable, "study/variant.py", "--name", name, "--sizes", sizes,
                           "--cells", "sram6t,sram8t", "--jobs", str(jobs)], BUILD / f"{name}.variant.log", timeout=7200)
    if status:
        raise Failure(f"{name}: the variant run ended with {status}, see {BUILD / f'{name}.variant.log'}")


def mismatch_run(name, corners, jobs):
    out = BUILD / name / "mismatch"
    command = ["signoff", "sim", CONFIG, "-D", f"variant={name}", "-j", str(jobs), "--out", str(out), "--corner",
               ",".join(corners), "retention_8t", "--samples", str(SAMPLES)]
    status, _ = sweep.run(command, BUILD / name / "mismatch.log", timeout=3600 + 60 * SAMPLES * len(corners) / jobs)
    if status > 1:
        raise Failure(f"{name}: signoff sim of the samples ended with {status}, see {BUILD / name / 'mismatch.log'}")
    return out


def leakage_run(name, supply_mv, jobs):
    command = ["signoff", "sim", CONFIG, "-D", f"variant={name}", "-j", str(jobs), "--out",
               str(BUILD / name / "leakage"), "--corner", "tt", "leakage_8t", "--samples", "0",
               "--at", f"vdd={NOMINAL_SUPPLY},{supply_mv / 1e3:g}", "--at", "temp=" + ",".join(map(str, TEMPERATURES))]
    log = BUILD / name / "leakage.log"
    status, _ = sweep.run(command, log, timeout=1800)
    if status > 1:
        raise Failure(f"{name}: signoff sim of leakage_8t ended with {status}, see {log}")
    return log


# FIGURES

def binding_misses(values, rows):
    """The binding rows that a variant's values miss, each with its worst figure; a row with no figure fails."""
    misses = []
    for name, row in rows.items():
        if row.get("stretch") or row["figure"].split(".")[0] in ARRAY_BENCHES or row["figure"].endswith(".area_um2"):
            continue
        if name not in values:
            raise Failure(f"the run gives no figure of binding row {name}")
        where, value = worst_point(values[name], row)
        if margin(value, row) < 0:
            misses.append(f"{name} {value:.4g} at {where}")
    return misses


def corner_points(values, name, corners):
    """A row's figures at the plain corners, as (corner, value); a corner without one fails."""
    if name not in values:
        raise Failure(f"the run gives no figure of row {name}")
    points = dict((where, value) for where, value in values[name] if where in corners)
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise Failure(f"the run gives no figure of row {name} at {', '.join(missing)}")
    return list(points.items())


def two_worst_drv(values):
    """The two corners of the greatest DRV, greatest first; equal figures go to the first by name."""
    points = corner_points(values, "retention_drv", sweep.CORNERS)
    ranked = sorted(points, key=lambda point: (-point[1], point[0]))
    return ranked[:2]


def least_write(values):
    points = corner_points(values, "write_margin", sweep.CORNERS)
    corner, value = min(points, key=lambda point: (point[1], point[0]))
    return corner, value


def standby(log, supply_mv):
    """The standby current in A of leakage_8t at tt at the nominal and the retention supply, by temperature."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {log}: {error.strerror}")
    found = {(bench, where): (figures, line) for bench, where, figures, line in sweep.results(lines)}
    currents = {}
    for level in (NOMINAL_SUPPLY, supply_mv / 1e3):
        for temp in TEMPERATURES:
            currents[(level, temp)] = sweep.number(found, "leakage_8t", sweep.where_of("tt", f"{level:g}", temp),
                                                   "standby")
    return currents


def measure(width, length, rows, jobs, reuse):
    """Every figure of one variant, as a dict of the CSV's columns and the samples of its two corners."""
    name = name_of(width, length)
    if not reuse:
        (BUILD / name).mkdir(parents=True, exist_ok=True)
        variant_run(name, sizes_of(width, length), jobs)
    values = read_values(VARIANTS_DIR / name / "values.csv")
    misses = binding_misses(values, rows)
    write_corner, write = least_write(values)
    worst, second = two_worst_drv(values)
    corners = [worst[0], second[0]]
    out = BUILD / name / "mismatch" if reuse else mismatch_run(name, corners, jobs)
    samples, stats = {}, {}
    for corner in corners:
        samples[corner] = [value * 1e3 for value in sweep.sample_values(out, "retention_8t", corner, "drv", SAMPLES)]
        mean, sigma = sweep.statistics(samples[corner])
        stats[corner] = (mean, sigma, sweep.retention_supply(mean, sigma)[0])
    supply_corner = max(corners, key=lambda corner: (stats[corner][2], -corners.index(corner)))
    supply_mv = stats[supply_corner][2]
    log = BUILD / name / "leakage.log" if reuse else leakage_run(name, supply_mv, jobs)
    current = standby(log, supply_mv)
    figures = {
        "pullup_width_um": width, "pullup_length_um": length, "variant": name,
        "misses": misses, "binding_rows": "all met" if not misses else "misses " + "; ".join(misses),
        "write_margin_mv": write * 1e3, "write_corner": write_corner,
        "drv_worst_mv": worst[1] * 1e3, "drv_worst_corner": worst[0],
        "drv_second_mv": second[1] * 1e3, "drv_second_corner": second[0],
        "mc_worst_mean_mv": stats[worst[0]][0], "mc_worst_sigma_mv": stats[worst[0]][1],
        "mc_worst_supply_mv": stats[worst[0]][2], "mc_second_mean_mv": stats[second[0]][0],
        "mc_second_sigma_mv": stats[second[0]][1], "mc_second_supply_mv": stats[second[0]][2],
        "retention_supply_mv": supply_mv, "retention_corner": supply_corner,
    }
    for temp in TEMPERATURES:
        figures[f"standby_nominal_{temp}c_pa"] = current[(NOMINAL_SUPPLY, temp)] * 1e12
        figures[f"standby_retention_{temp}c_pa"] = current[(supply_mv / 1e3, temp)] * 1e12
        figures[f"power_{temp}c_pw"] = supply_mv / 1e3 * current[(supply_mv / 1e3, temp)] * 1e12
    return figures, samples


# CHOICE

def pick(variants, drawn):
    """The variant with the lowest retention supply among those that meet every bar, and each one's verdict.

    A variant qualifies when it meets every binding row, keeps WRITE_FLOOR_MV of write margin and draws no
    more than POWER_ALLOWANCE times the drawn cell's retention power at each temperature. Equal supplies go
    to the lower power at 27 C, then to the narrower and shorter pull-up.
    """
    base = [variant for variant in variants if variant["variant"] == drawn]
    if len(base) != 1:
        raise Failure(f"the drawn cell {drawn} is among the variants {len(base)} times, not once")
    base = base[0]
    verdicts = {}
    for variant in variants:
        reasons = []
        if variant["misses"]:
            reasons.append("misses " + "; ".join(variant["misses"]))
        if variant["write_margin_mv"] < WRITE_FLOOR_MV:
            reasons.append(f"write margin {variant['write_margin_mv']:.1f} mV below {WRITE_FLOOR_MV:g} mV")
        for temp in TEMPERATURES:
            allowed = POWER_ALLOWANCE * base[f"power_{temp}c_pw"]
            if variant[f"power_{temp}c_pw"] > allowed:
                reasons.append(f"power {variant[f'power_{temp}c_pw']:.3g} pW at {temp} C above {allowed:.3g} pW")
        verdicts[variant["variant"]] = "; ".join(reasons)
    qualified = [variant for variant in variants if not verdicts[variant["variant"]]]
    if not qualified:
        raise Failure("no variant meets every bar, the drawn cell included")
    chosen = min(qualified, key=lambda variant: (variant["retention_supply_mv"], variant["power_27c_pw"],
                                                 variant["pullup_width_um"], variant["pullup_length_um"]))
    for variant in qualified:
        verdicts[variant["variant"]] = "chosen" if variant is chosen else \
            f"qualifies, supply {variant['retention_supply_mv']:g} mV"
    return chosen, verdicts


# OUTPUT

def written(path, header, body, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by study/retention_sizing.py at commit {note}. Edit the script, not this file.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in body:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    print(f"retention sizing: wrote {path.relative_to(ROOT)}", flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(prog="retention_sizing.py")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="doc/study")
    parser.add_argument("--reuse", action="store_true", help="read the runs of an earlier call and run nothing")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    made_at = sweep.commit()
    try:
        rows = read_limits(LIMITS)
        variants, samples = [], {}
        for width, length in VARIANTS:
            figures, drawn = measure(width, length, rows, options.jobs, options.reuse)
            variants.append(figures)
            samples[figures["variant"]] = drawn
            print(f"retention sizing: {figures['variant']} needs {figures['retention_supply_mv']:g} mV at "
                  f"{figures['retention_corner']}, {figures['power_27c_pw']:.3g} pW at 27 C", flush=True)
        chosen, verdicts = pick(variants, name_of(*DRAWN))
    except (Failure, OSError, subprocess.TimeoutExpired) as error:
        print(f"retention sizing: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    note = f"{made_at}, {'from the runs of an earlier call' if options.reuse else f'{seconds:.0f} s on {options.jobs} cores'}"
    out = ROOT / options.out
    written(out / "retention_sizing.csv", HEADER,
            [[variant[column] if column != "verdict" else verdicts[variant["variant"]] for column in HEADER]
             for variant in variants], note)
    written(out / "retention_sizing_mc.csv", ["variant", "corner", "sample", "drv_mv"],
            [[name, corner, index + 1, value] for name, drawn in samples.items() for corner, values in drawn.items()
             for index, value in enumerate(values)], note)
    print(f"retention sizing: chose pull-up {chosen['pullup_width_um']:g} um at {chosen['pullup_length_um']:g} um "
          f"({chosen['variant']}), {chosen['retention_supply_mv']:g} mV; wall time {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
