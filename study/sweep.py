#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

from tables import TEN_T_ROWS, Failure, drawn_sizes, read_rows, role_ratio, role_width, worst_corners

ROOT = Path(__file__).resolve().parents[1]
# The parser of signoff sim's result lines lives with the check that reads them too
sys.path.insert(0, str(ROOT / "checks"))
from sim_output import results  # noqa: E402

CONFIG = "study/study.toml"
BUILD = ROOT / "build/study"
CELLS = ("sram6t", "sram8t", "sram10t")
# The ratio sweeps change sizes that only the 6T and the 8T are drawn with
RATIO_CELLS = ("sram6t", "sram8t")
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot",
           "sf_cold", "sf_hot", "fs_cold", "fs_hot")
RATIOS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)
SUPPLIES = tuple(round(0.4 + 0.1 * step, 1) for step in range(9))
HOLD_SUPPLIES = tuple(round(0.15 + 0.05 * step, 2) for step in range(22))
WORDLINES = tuple(round(0.1 * step, 1) for step in range(13))
TEMPERATURES = (-40, 27, 100, 125)
LIMITS = ROOT / "signoff/sram.limits.toml"
BITCELL_ROWS = ROOT / "signoff/bitcells.toml"
SIGNOFF_VALUES = "build/signoff/sram/spec/values.csv"
# The worst corner of each figure, read from the last sign-off run by main for the studies that need it
WORST = {}
NEEDS_WORST = {"supply", "temperature", "wordline", "mc", "retention", "retention_cells"}
# The commit that the run starts from, which every file it writes names
MADE_AT = "no commit"
STUDY_OUTPUTS = ("doc/study", "doc/study.md")
# The retention supply is stated for this array and yield, and holds where every cell keeps 30 mV
ARRAY_CELLS = 4096
ARRAY_YIELD = 0.99
HOLD_LIMIT_MV = 30.0
# The retention benches of each bitcell, and the study figure whose worst corner they run at
RETENTION = {"sram8t": ("retention_8t", "hold_8t", "leakage_8t", "drv"),
             "sram10t": ("retention_10t", "hold_10t", "leakage_10t", "drv_10t")}
STANDBY_TEMPERATURES = (27, 85)
CROSSINGS = (("slow_cold", "ss_cold", 1.2), ("slow_cold", "ss_cold", 0.4), ("fast_hot", "ff_hot", 0.4))

# VARIANTS

def run(command, log, env=None, timeout=3600):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **(env or {})}, timeout=timeout)
    return result.returncode, Path(log).read_text()


def copy_drawn(folder, cells):
    for kind in ("gds", "spice"):
        (folder / kind).mkdir(exist_ok=True)
        for cell in cells:
            shutil.copy(ROOT / "build" / kind / f"{cell}.{kind}", folder / kind)


def build_variant(name, overrides, folder=None, config=CONFIG, cells=CELLS, checks=("drc", "lvs"), cores=1,
                  drawn=()):
    """Draw the cells with the overrides, write their netlists and pass them through the checks.

    The cells of DRAWN are copied from the drawn build, for a configuration that lists them too."""
    folder = folder or BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not overrides:
        copy_drawn(folder, cells)
        return
    copy_drawn(folder, drawn)
    sizes = " ".join(f"{key} {value}" for key, value in overrides.items())
    for cell in cells:
        status, text = run(["magic", "-dnull", "-noconsole", "-norcfile", "magic/build.tcl"],
                           folder / f"{cell}.magic.log",
                           {"CELL": cell, "SIZES": sizes, "BUILD_DIR": str(folder)})
        if status or not (folder / "gds" / f"{cell}.gds").is_file():
            raise Failure(f"{name}: magic did not draw {cell}:\n{text[-2000:]}")
        # The array's netlist carries the sram8t subcircuit, so the size check reads that one
        checked = "sram8t" if cell == "array8x8" else cell
        status, text = run(["tclsh", "study/variant_netlist.tcl", f"build/spice/{cell}.spice",
                            str(folder / "spice" / f"{cell}.spice"), checked, sizes],
                           folder / f"{cell}.netlist.log")
        if status:
            raise Failure(f"{name}: netlist of {cell}: {text}")
    log = folder / f"{'_'.join(checks)}.log"
    status, text = run(["signoff", "run", config, "-D", f"variant={name}", "-j", str(cores), "--only",
                        ",".join(checks), "--out", str(folder / "signoff")], log)
    for check in checks:
        if not re.search(rf"^PASS\s+{check}\s", text, re.M):
            raise Failure(f"{name}: {check} does not pass, see {log}")


# SIMULATION

def simulate(variant, benches, corners, tag, at=(), samples=0, cores=1):
    """Run benches through signoff sim and return one dict of figures per run, keyed by bench and where."""
    out = BUILD / variant / f"sim_{tag}"
    command = ["signoff", "sim", CONFIG, "-D", f"variant={variant}", "-j", str(cores), "--out", str(out),
               "--corner", ",".join(corners), *benches]
    for setting in at:
        command += ["--at", setting]
    # Leave the mismatch rows out of every run but make mc, or each corner runs their samples
    command += ["--samples", str(samples)]
    (BUILD / variant).mkdir(parents=True, exist_ok=True)
    # Give each run 30 s beyond the hour, since a retention search takes about 9 s on an idle core
    # and a thousand samples of it outlast a fixed hour on a busy machine
    runs = len(benches) * len(corners) * (samples + 1)
    status, text = run(command, BUILD / variant / f"sim_{tag}.log", timeout=3600 + 30 * runs / cores)
    if status > 1:
        raise Failure(f"{variant}: signoff sim ended with {status}:\n{text[-2000:]}")
    found = {(bench, where): (figures, line) for bench, where, figures, line in results(text.splitlines())
             if bench in benches}
    return found, out


def number(found, bench, where, name, void_ok=False):
    """A figure in V or A; a voided run gives None where void_ok, as a failed write at a crossing does."""
    if (bench, where) not in found:
        raise Failure(f"{bench} printed nothing at {where}")
    figures, line = found[(bench, where)]
    if figures is None:
        if void_ok:
            return None
        raise Failure(f"{bench} at {where} gave no figures: {line}")
    if name not in figures:
        raise Failure(f"{bench} at {where} printed no {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise Failure(f"{bench} at {where}: {name} holds {figures[name]!r}")


def where_of(corner, supply=None, temp=None, wordline=None):
    parts = [corner]
    if temp is not None:
        parts.append(f"temp={float(temp)}")
    if supply is not None:
        parts.append(f"vdd={supply}")
    if wordline is not None:
        parts.append(f"wordline={wordline}")
    return " ".join(parts)


# OUTPUT

def commit():
    """The commit of the sources; the study's own outputs, which make study rewrites step by step, do not count."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            *(f":(exclude){path}" for path in STUDY_OUTPUTS)], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "no commit"
    return head.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def write_csv(path, header, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by study/sweep.py, '{command}', at commit {MADE_AT}. Edit the script, not this "
                     f"file.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow(["" if value is None else (f"{value:.6g}" if isinstance(value, float) else value)
                             for value in row])
    print(f"study: wrote {path.relative_to(ROOT)}")


def millivolts(value):
    return None if value is None else value * 1e3


def in_parallel(jobs, function, items):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


# STUDIES

def ratio_sweep(options, sweep, key, bench, figures):
    """Redraw the cell at each ratio of KEY against the access width and measure FIGURES with BENCH."""
    sizes = drawn_sizes(ROOT / "magic/cells/sizes.tcl")
    drawn = role_ratio(sizes, key)
    ratios = sorted({drawn, *RATIOS}) if sweep == "pullup_ratio" else RATIOS

    def point(ratio):
        name = f"{sweep}_{round(ratio * 100):03d}"
        size = role_width(ratio, sizes, key)
        build_variant(name, {key: size}, cells=RATIO_CELLS, drawn=sorted(set(CELLS) - set(RATIO_CELLS)))
        found, _ = simulate(name, [bench], options.corners, sweep)
        return [[ratio, size, corner, *(millivolts(number(found, bench, corner, figure)) for figure in figures)]
                for corner in options.corners]

    rows = [row for rows in in_parallel(options.jobs, point, ratios) for row in rows]
    return rows


def cell_ratio(options, command):
    rows = ratio_sweep(options, "cell_ratio", "pulldown_width", "read_6t", ["snm"])
    write_csv(options.out / "cell_ratio.csv", ["cell_ratio", "pulldown_width_um", "corner", "read_snm_mv"],
              rows, command)


def pullup_ratio(options, command):
    rows = ratio_sweep(options, "pullup_ratio", "pullup_width", "write_8t_overdrive",
                       ["margin_write_zero", "margin_write_one", "margin"])
    write_csv(options.out / "pullup_ratio.csv",
              ["pullup_ratio", "pullup_width_um", "corner", "margin_write_zero_mv", "margin_write_one_mv",
               "write_margin_mv"], rows, command)


def drawn_variant():
    build_variant("drawn", {})


LONG_HEADER = ["figure", "corner", "temp_c", "supply_v", "value", "unit"]
FIGURES = {
    "hold": ("hold_8t", "snm", "mV"),
    "read": ("read_6t", "snm", "mV"),
    "write": ("write_8t_overdrive", "margin", "mV"),
    "drv": ("retention_8t", "drv", "mV"),
    "leakage": ("leakage_8t", "standby", "pA"),
}


def scaled(value, unit):
    if value is None:
        return None
    return value * (1e12 if unit == "pA" else 1e3)


def corner_temperature(corner):
    return {"cold": -40, "hot": 125}.get(corner.rsplit("_", 1)[-1], 27)


def supply(options, command):
    drawn_variant()
    at = "vdd=" + ",".join(map(str, SUPPLIES))
    jobs = []
    for figure in ("hold", "read", "write", "leakage"):
        for corner in sorted({"tt", WORST[figure]}):
            jobs.append((figure, corner, None))
    jobs += [("leakage", "tt", 85), ("leakage", WORST["leakage"], 85)]

    def point(job):
        figure, corner, temp = job
        bench, name, unit = FIGURES[figure]
        settings = [at] + ([f"temp={temp}"] if temp is not None else [])
        tag = f"supply_{figure}_{corner}_{temp or 'corner'}"
        found, _ = simulate("drawn", [bench], [corner], tag, settings)
        rows = []
        for level in SUPPLIES:
            value = number(found, bench, where_of(corner, level, temp), name)
            rows.append([figure, corner, temp if temp is not None else corner_temperature(corner), level,
                         scaled(value, unit), unit])
        return rows

    rows = [row for rows in in_parallel(options.jobs, point, jobs) for row in rows]
    found, _ = simulate("drawn", ["retention_8t"], sorted({"tt", WORST["drv"]}), "supply_drv")
    for corner in sorted({"tt", WORST["drv"]}):
        rows.append(["drv", corner, corner_temperature(corner), "",
                     scaled(number(found, "retention_8t", corner, "drv"), "mV"), "mV"])
    write_csv(options.out / "supply.csv", LONG_HEADER, rows, command)


def temperature(options, command):
    drawn_variant()
    at = "temp=" + ",".join(map(str, TEMPERATURES))
    jobs = [(figure, corner) for figure in FIGURES for corner in sorted({"tt", WORST[figure]})]

    def point(job):
        figure, corner = job
        bench, name, unit = FIGURES[figure]
        found, _ = simulate("drawn", [bench], [corner], f"temperature_{figure}_{corner}", [at])
        return [[figure, corner, temp, 1.2, scaled(number(found, bench, where_of(corner, temp=temp), name), unit),
                 unit] for temp in TEMPERATURES]

    rows = [row for rows in in_parallel(options.jobs, point, jobs) for row in rows]
    write_csv(options.out / "temperature.csv", LONG_HEADER, rows, command)


def wordline(options, command):
    drawn_variant()
    rows = []
    for corner in sorted({"tt", WORST["read"]}):
        found, _ = simulate("drawn", ["read_6t_wordline"], [corner], f"wordline_{corner}",
                              ["wordline=" + ",".join(map(str, WORDLINES))])
        for level in WORDLINES:
            snm = number(found, "read_6t_wordline", where_of(corner, wordline=level), "snm")
            rows.append([corner, level, millivolts(snm)])
    write_csv(options.out / "wordline.csv", ["corner", "wordline_v", "read_snm_mv"], rows, command)


def sample_values(out, bench, where, name, samples):
    """The figure NAME of each mismatch sample of a bench at one place, in V."""
    values = []
    for sample in range(1, samples + 1):
        log = out / "spec" / bench / f"{where}_sample_{sample}" / "run.log"
        found = re.findall(rf"^{name} = (\S+)$", log.read_text() if log.is_file() else "", re.M)
        if len(found) != 1:
            raise Failure(f"{bench}: sample {sample} at {where} printed {len(found)} {name} lines, see {log}")
        values.append(float(found[0]))
    return values


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def retention_supply(mean, sigma, array_yield=ARRAY_YIELD, cells=ARRAY_CELLS):
    """The supply at which an array of CELLS keeps its data with ARRAY_YIELD, and its z, in mV."""
    z = NormalDist().inv_cdf(1 - (1 - array_yield) / cells)
    # Round up to the 1 mV that the hold bench is set to
    return math.ceil(mean + z * sigma - 1e-9), z


def mismatch(options, command):
    drawn_variant()
    summary = []
    for bench, tag in (("read_6t", "mc_read"), ("hold_8t", "mc_hold"), ("read_10t", "mc_read_10t"),
                       ("hold_10t", "mc_hold_10t")):
        _, out = simulate("drawn", [bench], ["tt"], tag, samples=options.samples, cores=options.jobs)
        values = [value * 1e3 for value in sample_values(out, bench, "tt", "snm", options.samples)]
        write_csv(options.out / f"mc_{bench}.csv", ["sample", "snm_mv"],
                  [[index + 1, value] for index, value in enumerate(values)], command)
        mean, sigma = statistics(values)
        summary.append([bench, len(values), mean, sigma, mean - 3 * sigma, mean - 4 * sigma, min(values)])
    write_csv(options.out / "mc_summary.csv",
              ["bench", "samples", "mean_mv", "sigma_mv", "mean_minus_3sigma_mv", "mean_minus_4sigma_mv",
               "least_mv"], summary, command)
    retention(options, command, drawn=True)


def retention(options, command, drawn=False):
    """The DRV of each bitcell over the samples at tt and its worst corner, and its hold SNM at the array's supply."""
    if not drawn:
        drawn_variant()
    rows = []
    for bench, hold_bench, _, key in RETENTION.values():
        rows += retention_of(options, command, bench, hold_bench, WORST[key])
    write_csv(options.out / "mc_retention.csv",
              ["bench", "corner", "samples", "mean_mv", "sigma_mv", "mean_plus_3sigma_mv", "mean_plus_4sigma_mv",
               "greatest_mv", "array_cells", "array_yield", "z", "supply_mv", "hold_samples",
               "hold_below_30mv", "hold_least_mv"], rows, command)


def retention_of(options, command, bench, hold_bench, worst):
    corners = ["tt"] if worst == "tt" else ["tt", worst]
    suffix = bench.split("_")[-1]
    drv = {}
    for corner in corners:
        _, out = simulate("drawn", [bench], [corner], f"mc_{bench}_{corner}", samples=options.samples,
                          cores=options.jobs)
        drv[corner] = [value * 1e3 for value in sample_values(out, bench, corner, "drv", options.samples)]
    write_csv(options.out / f"mc_{bench}.csv", ["sample", *(f"drv_{corner}_mv" for corner in corners)],
              [[index + 1, *(drv[corner][index] for corner in corners)] for index in range(options.samples)],
              command)
    supply_mv, z = retention_supply(*statistics(drv[worst]))
    _, out = simulate("drawn", [hold_bench], [worst], f"mc_{bench}_hold", at=[f"vdd={supply_mv / 1e3:g}"],
                      samples=options.samples, cores=options.jobs)
    where = f"{worst}_vdd_{supply_mv / 1e3:g}"
    hold = [value * 1e3 for value in sample_values(out, hold_bench, where, "snm", options.samples)]
    write_csv(options.out / f"mc_retention_hold_{suffix}.csv", ["sample", "snm_mv"],
              [[index + 1, value] for index, value in enumerate(hold)], command)
    rows = []
    for corner in corners:
        mean, sigma = statistics(drv[corner])
        supply, _ = retention_supply(mean, sigma)
        confirmed = [len(hold), sum(value < HOLD_LIMIT_MV for value in hold), min(hold)] if corner == worst \
            else ["", "", ""]
        rows.append([bench, corner, len(drv[corner]), mean, sigma, mean + 3 * sigma, mean + 4 * sigma,
                     max(drv[corner]), ARRAY_CELLS, ARRAY_YIELD, z, supply, *confirmed])
    return rows


def retention_supplies(folder):
    """The 99% supply of each retention bench in mV, from the row of mc_retention.csv that confirms it."""
    supplies = {}
    for row in read_rows(folder / "mc_retention.csv"):
        if row["hold_samples"] not in ("", None):
            if row["bench"] in supplies:
                raise Failure(f"mc_retention.csv confirms {row['bench']} at two corners")
            try:
                supplies[row["bench"]] = int(float(row["supply_mv"]))
            except ValueError:
                raise Failure(f"mc_retention.csv: the supply of {row['bench']} is {row['supply_mv']!r}, not a number")
    missing = [bench for bench, *_ in RETENTION.values() if bench not in supplies]
    if missing:
        raise Failure(f"mc_retention.csv confirms no supply of {', '.join(missing)}; run make mc first")
    return supplies


def retention_cells(options, command):
    """The 10T against the 8T in retention: hold SNM against supply, the DRV at each corner and the standby."""
    drawn_variant()
    supplies = retention_supplies(options.out)
    at = "vdd=" + ",".join(map(str, HOLD_SUPPLIES))
    jobs = [("hold", cell, corner) for cell, (*_, key) in RETENTION.items() for corner in sorted({"tt", WORST[key]})]
    jobs += [("drv", cell, None) for cell in RETENTION]
    jobs += [("standby", cell, temp) for cell in RETENTION for temp in STANDBY_TEMPERATURES]

    def point(job):
        kind, cell, where = job
        bench, hold_bench, leakage_bench, _ = RETENTION[cell]
        if kind == "hold":
            found, _ = simulate("drawn", [hold_bench], [where], f"cells_hold_{cell}_{where}", [at])
            return kind, [[cell, where, level, millivolts(number(found, hold_bench, where_of(where, level), "snm"))]
                          for level in HOLD_SUPPLIES]
        if kind == "drv":
            found, _ = simulate("drawn", [bench], list(CORNERS), f"cells_drv_{cell}")
            return kind, [[cell, corner, corner_temperature(corner), millivolts(number(found, bench, corner, "drv"))]
                          for corner in CORNERS]
        levels = (1.2, supplies[bench] / 1e3)
        found, _ = simulate("drawn", [leakage_bench], ["tt"], f"cells_standby_{cell}_{where}",
                            ["vdd=" + ",".join(f"{level:g}" for level in levels), f"temp={where}"])
        rows = []
        for level, name in zip(levels, ("nominal", "retention")):
            current = number(found, leakage_bench, where_of("tt", f"{level:g}", where), "standby")
            rows.append([cell, name, level, where, current * 1e12, current * level * 1e12])
        return kind, rows

    results_by_kind = {"hold": [], "drv": [], "standby": []}
    for kind, rows in in_parallel(options.jobs, point, jobs):
        results_by_kind[kind] += rows
    write_csv(options.out / "retention_cells_hold.csv", ["cell", "corner", "supply_v", "hold_snm_mv"],
              results_by_kind["hold"], command)
    write_csv(options.out / "retention_cells_drv.csv", ["cell", "corner", "temp_c", "drv_mv"],
              results_by_kind["drv"], command)
    write_csv(options.out / "retention_cells_standby.csv",
              ["cell", "supply", "supply_v", "temp_c", "standby_pa", "power_pw"], results_by_kind["standby"], command)


def crossings(options, command):
    drawn_variant()
    rows = []
    for crossing, corner, level in CROSSINGS:
        tag = f"crossing_{crossing}_{str(level).replace('.', 'v')}"
        found, _ = simulate("drawn", ["hold_8t", "read_6t", "write_8t", "rbl_8t"], [corner], tag,
                              [f"vdd={level}"])
        where = where_of(corner, level)
        hold = number(found, "hold_8t", where, "snm", void_ok=True)
        read = number(found, "read_6t", where, "snm", void_ok=True)
        margin = number(found, "write_8t", where, "margin", void_ok=True)
        discharge = number(found, "rbl_8t", where, "discharge", void_ok=True)
        droop = number(found, "rbl_8t", where, "droop", void_ok=True)
        # A voided run counts as a failed function here, such as a write that does not flip by VDD
        rows += [
            [crossing, corner, level, "hold_8t", "snm_mv", millivolts(hold),
             "pass" if hold is not None and hold >= 0.030 else "fail"],
            [crossing, corner, level, "read_6t", "snm_mv", millivolts(read),
             "pass" if read is not None and read > 0 else "fail"],
            [crossing, corner, level, "write_8t", "margin_mv", millivolts(margin),
             "pass" if margin is not None else "fail"],
            [crossing, corner, level, "rbl_8t", "discharge_mv", millivolts(discharge),
             "pass" if discharge is not None and discharge > level / 2 else "fail"],
            [crossing, corner, level, "rbl_8t", "droop_mv", millivolts(droop),
             "pass" if droop is not None and droop < level / 2 else "fail"],
        ]
    write_csv(options.out / "crossings.csv",
              ["crossing", "corner", "supply_v", "bench", "figure", "value", "function"], rows, command)


def butterfly(options, command):
    drawn_variant()
    for bench in ("hold_8t", "read_6t"):
        _, out = simulate("drawn", [bench], ["tt"], f"butterfly_{bench}")
        folder = out / "spec" / bench / "tt"
        curves = []
        for forced in ("q", "qb"):
            path = folder / f"butterfly_{forced}.txt"
            if not path.is_file():
                raise Failure(f"{bench}: no {path}")
            lines = path.read_text().splitlines()
            if not lines:
                raise Failure(f"{bench}: {path} is empty")
            # Plot the sweep up, which ends where the header line of the sweep down repeats
            end = lines.index(lines[0], 1) if lines[0] in lines[1:] else len(lines)
            points = [line.split() for line in lines[1:end] if line.strip()]
            # Keep every fifth point of the 1 mV raw sweep, which is enough for a plot
            curves.append([(float(point[1]), float(point[2])) for point in points[::5]])
        rows = [["q_forced", q, qb] for q, qb in curves[0]] + [["qb_forced", q, qb] for q, qb in curves[1]]
        write_csv(options.out / f"butterfly_{bench}.csv", ["sweep", "q_v", "qb_v"], rows, command)


# DECKS

def derive_decks():
    """The study's two decks, each the built deck with one line changed."""
    folder = BUILD / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    changes = [
        ("write_8t", "write_8t_overdrive", "set wordline_top = $cell_supply", "set wordline_top = 1.5"),
        ("read_6t", "read_6t_wordline", "Vwl wl GND {vdd}", "Vwl wl GND {wordline}"),
    ]
    for source, target, old, new in changes:
        text = (ROOT / "build/benches" / f"{source}.spice").read_text()
        if text.count(old + "\n") != 1:
            raise Failure(f"build/benches/{source}.spice does not hold the line '{old}' once")
        (folder / f"{target}.spice").write_text(text.replace(old + "\n", new + "\n"))


STUDIES = {"cell_ratio": cell_ratio, "pullup_ratio": pullup_ratio, "supply": supply, "temperature": temperature,
           "wordline": wordline, "mc": mismatch, "retention": retention, "crossings": crossings, "butterfly": butterfly,
           "retention_cells": retention_cells}


def main(arguments):
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("studies", nargs="+", choices=sorted(STUDIES))
    parser.add_argument("--out", default="doc/study", help="folder for the CSV files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the ratio sweeps")
    parser.add_argument("--jobs", type=int, default=1, help="variants and sweeps at once, one core each")
    parser.add_argument("--samples", type=int, default=1000, help="mismatch samples of make mc")
    parser.add_argument("--signoff-values", default=SIGNOFF_VALUES,
                        help="values.csv of the sign-off run that gives the worst corners")
    options = parser.parse_args(arguments)
    options.out = ROOT / options.out
    options.corners = options.corners.split(",")
    unknown = set(options.corners) - set(CORNERS)
    if unknown:
        parser.error(f"unknown corners {sorted(unknown)}")
    command = "study/sweep.py " + " ".join(arguments)
    # Read the tree's state before the first file is written, since each file written changes it
    global MADE_AT
    MADE_AT = commit()
    try:
        if NEEDS_WORST & set(options.studies):
            WORST.update(worst_corners(ROOT / options.signoff_values, LIMITS, CORNERS))
            WORST.update(worst_corners(ROOT / options.signoff_values, BITCELL_ROWS, CORNERS, TEN_T_ROWS, leakage=None))
            print("study: worst corners of " + options.signoff_values + ": " +
                  ", ".join(f"{figure} {corner}" for figure, corner in WORST.items()))
        derive_decks()
        for study in options.studies:
            STUDIES[study](options, command)
    except (Failure, subprocess.TimeoutExpired, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
