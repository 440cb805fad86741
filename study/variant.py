#!/usr/bin/env python3
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import sweep
import yaml
from tables import Failure, corner_of, drawn_sizes, margin, read_limits, read_values, worst_point

ROOT = sweep.ROOT
sys.path.insert(0, str(ROOT / "checks"))
from signoff_config import ConfigurationError, load  # noqa: E402

LIMITS = ROOT / "signoff/sram.limits.toml"
RULES = ROOT / "magic/rules/ihp-sg13g2.tcl"
SIZES = ROOT / "magic/cells/sizes.tcl"
DRAW = ROOT / "magic/lib/draw.tcl"
# Sizes that the cells may leave out, with the size that each then follows
FOLLOWING = {"pullup_length": "length"}
CONFIGS = {False: "signoff/variant.toml", True: "signoff/variant_array.toml"}
CACE = ROOT / ".venv/bin/cace"
# A datasheet's paths under build/ follow the variant, and its templates, scripts and schematics stay
SHEET_PATHS = ("layout", "netlist", "runs")
# The benches of each bitcell, and the sizes that each is drawn with beside access_width and length
CELL_BENCHES = {
    "sram6t": ("read_6t",),
    "sram8t": ("hold_8t", "read_8t", "write_8t", "leakage_8t", "retention_8t", "rbl_8t"),
    "sram10t": ("hold_10t", "read_10t", "write_10t", "leakage_10t", "retention_10t"),
}
BITCELLS = tuple(CELL_BENCHES)
BITCELL_BENCHES = tuple(bench for benches in CELL_BENCHES.values() for bench in benches)
SHARED_SIZES = ("access_width", "length")
CELL_SIZES = {
    "sram6t": ("pulldown_width", "pullup_width", "pullup_length"),
    "sram8t": ("pulldown_width", "pullup_width", "pullup_length", "read_width"),
    "sram10t": ("st_pulldown_width", "st_feedback_width", "st_pullup_width"),
}
ARRAY_BENCHES = ("pattern_8x8",)
# Rough core seconds of one run, so that the long runs start first
COST = {"pattern_8x8": 150, "rbl_8t": 45, "retention_8t": 9}
NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.-]*$")
UNITS = {"V": ("mV", 1e3, 2), "A": ("pA", 1e12, 2), "um2": ("um2", 1, 3), "bits": ("bits", 1, 0)}


class BadInput(Exception):
    pass


class StepFailure(Exception):
    def __init__(self, step, message):
        super().__init__(f"the {step} step cannot run: {message}")


# INPUT

def rule_values(path):
    """The kit's grid, least device width and least gate length, from the rules file."""
    text = Path(path).read_text()
    values = {}
    for rule in ("grid", "Act.a", "Gat.a"):
        found = re.findall(rf"^\s*{re.escape(rule)}\s+([0-9.]+)", text, re.M)
        if len(found) != 1:
            raise Failure(f"{path} does not give {rule} once")
        values[rule] = float(found[0])
    return values


def largest_size(path=DRAW):
    """The largest size in um that the builder draws, from the drawing library."""
    found = re.findall(r"^\s*variable largest\s+([0-9.]+)\s*$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise Failure(f"{path} does not give the largest size once")
    return float(found[0])


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def parse_sizes(text, drawn, rules, largest):
    """The overrides of SIZES as {name: um}, or BadInput with the reason."""
    words = text.split()
    if not words:
        raise BadInput("SIZES is empty; give one or more pairs such as SIZES=\"pulldown_width 0.60\"")
    if len(words) % 2:
        raise BadInput(f"SIZES '{text}' holds a name without a value")
    grid = rules["grid"]
    known = set(drawn) | set(FOLLOWING)
    sizes = {}
    for key, word in zip(words[::2], words[1::2]):
        if key not in known:
            raise BadInput(f"unknown size name '{key}'; the sizes are {', '.join(sorted(known))}")
        if key in sizes:
            raise BadInput(f"SIZES gives {key} twice")
        try:
            value = float(word)
        except ValueError:
            raise BadInput(f"{key} '{word}' is not a number in um")
        if not math.isfinite(value):
            raise BadInput(f"{key} '{word}' is not a finite number in um")
        if value > largest:
            raise BadInput(f"{key} {word} um is above the largest size of {largest:g} um that the builder draws")
        if not on_grid(value, grid):
            raise BadInput(f"{key} {word} um is off the {round(grid * 1000)} nm grid")
        if key.endswith("length"):
            if value < rules["Gat.a"] - 1e-9:
                raise BadInput(f"{key} {word} um is below the least gate length of {rules['Gat.a']:g} um (Gat.a)")
        elif value < rules["Act.a"] - 1e-9:
            raise BadInput(f"{key} {word} um is below the kit's least device width of {rules['Act.a']:g} um (Act.a)")
        # The access device and every gate are centred on a contact, so they need twice the grid
        if key in ("length", "access_width") and not on_grid(value, 2 * grid):
            raise BadInput(f"{key} {word} um is off the {round(2 * grid * 1000)} nm grid that centring on a "
                           f"contact needs")
        sizes[key] = round(value, 3)
    # The pull-up gate widens the track, so it is never shorter than the other gates
    merged = {**drawn, **sizes}
    for key, followed in FOLLOWING.items():
        if key in merged and merged[key] < merged[followed] - 1e-9:
            raise BadInput(f"{key} {merged[key]:g} um is below the length of {merged[followed]:g} um of the other "
                           f"devices, and the builder draws the pull-up gate as the track widened")
    return sizes


def check_name(name):
    if not name:
        raise BadInput("NAME is empty")
    if "/" in name or "\\" in name or name in (".", ".."):
        raise BadInput(f"NAME '{name}' holds a path; give a plain name such as pd060")
    if any(character.isspace() for character in name):
        raise BadInput(f"NAME '{name}' holds a space")
    if not NAME.match(name):
        raise BadInput(f"NAME '{name}' may hold only letters, digits, '_', '-' and '.', and starts with a "
                       f"letter or digit")


def configuration_rows(config):
    """The [[spec]] rows of a sign-off configuration with its included files, by name."""
    try:
        configuration = load(ROOT / config, ROOT)
    except ConfigurationError as error:
        raise Failure(str(error))
    rows = {row.get("name"): row for row in configuration.get("spec", [])}
    if not rows or None in rows:
        raise Failure(f"{config} holds no named [[spec]] rows")
    return rows


def parse_cells(text, array):
    """The bitcells that a variant draws, all of them by default."""
    if text is None:
        return list(BITCELLS)
    cells = text.replace(",", " ").split()
    if not cells:
        raise BadInput(f"CELLS is empty; give one or more of {', '.join(BITCELLS)}")
    unknown = [cell for cell in cells if cell not in BITCELLS]
    if unknown:
        raise BadInput(f"unknown cell '{unknown[0]}'; the bitcells are {', '.join(BITCELLS)}")
    if len(set(cells)) != len(cells):
        raise BadInput(f"CELLS '{text}' names a cell twice")
    if array and "sram8t" not in cells:
        raise BadInput("ARRAY=1 tiles sram8t, so CELLS must hold sram8t")
    return [cell for cell in BITCELLS if cell in cells]


def check_sizes_drawn(overrides, cells):
    """Each override must be a size that one of the chosen cells is drawn with."""
    for key in overrides:
        owners = [cell for cell in BITCELLS if key in SHARED_SIZES or key in CELL_SIZES[cell]]
        if not owners:
            raise Failure(f"no bitcell is known to be drawn with {key}")
        if not set(owners) & set(cells):
            raise BadInput(f"{key} sizes only {', '.join(owners)}, which CELLS leaves out")


def table_rows(rows, spec_rows):
    """The rows of the margins table: the specification's, and the 10T's rows of our own under their names."""
    return {**spec_rows, **{name: row for name, row in rows.items() if name not in spec_rows
                            and row_cell(row) == "sram10t" and not name.startswith("supply_")}}


def row_cell(row):
    """The cell that a row judges, from its cell key or the cell of an area figure."""
    return row.get("cell") or row["figure"].split(".")[0]


# SIMULATION

def jobs_of(benches, rows, corners, samples):
    """One signoff sim run per bench and corner, at the corners that the rows of that bench name."""
    jobs = []
    for bench in benches:
        wanted = set()
        for row in rows.values():
            if row["figure"].split(".")[0] == bench:
                wanted |= set(row.get("corners", sweep.CORNERS))
        for corner in sweep.CORNERS:
            if corner in wanted and (corners is None or corner in corners):
                jobs.append((bench, corner))
    if not jobs:
        raise Failure("no bench has a row at the corners asked for")
    # A row with samples runs them at its corners, which one job each carries
    sampled = {(row["figure"].split(".")[0], corner) for row in rows.values() if row.get("samples")
               for corner in row.get("corners", ["tt"])}
    return sorted(((bench, corner, samples if (bench, corner) in sampled else 0) for bench, corner in jobs),
                  key=lambda job: (-COST.get(job[0], 2) - (40 if job[2] != 0 else 0), job[0], job[1]))


def simulate(options, job):
    bench, corner, samples = job
    out = options.out / "sim" / bench / corner
    command = ["signoff", "sim", options.config, "-D", f"variant={options.name}", "-j", "1", "--out", str(out),
               "--corner", corner, bench]
    # Without --samples each row with samples takes its own count
    if samples is not None:
        command += ["--samples", str(samples)]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{corner}.log"
    start = time.monotonic()
    status, text = sweep.run(command, log)
    if status > 1:
        raise StepFailure(f"simulation of {bench} at {corner}", f"signoff sim ended with {status}, see {log}")
    values = read_values(out / "spec" / "values.csv")
    return job, values, time.monotonic() - start


def simulate_all(options, jobs):
    found = []
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(simulate, options, job) for job in jobs]
        left = len(futures)
        try:
            for future in as_completed(futures):
                (bench, corner, samples), values, seconds = future.result()
                left -= 1
                extra = {None: " with its rows' samples", 0: ""}.get(samples, f" with {samples} samples")
                print(f"variant {options.name}: {bench} at {corner}{extra} done in {seconds:.0f} s, {left} left",
                      flush=True)
                found.append(((bench, corner, samples), values))
                options.core_seconds += seconds
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return found


def expected_rows(bench, corner, samples, rows):
    """The rows that a run of a bench at a corner must give a figure of."""
    return [name for name, row in rows.items() if row["figure"].split(".")[0] == bench
            and corner in row.get("corners", sweep.CORNERS) and (not row.get("samples") or samples != 0)]


def merge(found, rows):
    """Each row's figures over the jobs, at the row's own corners; a run without one of them fails."""
    merged = {}
    for (bench, corner, samples), values in found:
        for name in expected_rows(bench, corner, samples, rows):
            if not any(corner_of(where) == corner for where, _ in values.get(name, [])):
                raise Failure(f"the run of {bench} at {corner} gave no figure of row {name}, see "
                              f"sim/{bench}/{corner}.log")
        for name, points in values.items():
            row = rows.get(name)
            if row is None or row["figure"].split(".")[0] != bench:
                continue
            if corner not in row.get("corners", sweep.CORNERS):
                continue
            merged.setdefault(name, []).extend((where, value, f"sim/{bench}/{corner}") for where, value in points
                                               if corner_of(where) == corner)
    return merged


def area_points(rows, figures, cells):
    """The area rows of the built cells, from the build's report, named as the sign-off names them."""
    points = {}
    for name, row in rows.items():
        cell, printed = row["figure"].split(".", 1)
        if printed != "area_um2" or cell not in cells:
            continue
        if row["figure"] not in figures:
            raise Failure(f"the build's report gives no {row['figure']}")
        points[name] = [(f"the bounding box of {cell}", figures[row["figure"]], "signoff")]
    return points


def write_values(path, merged, rows):
    lines = ["row,where,value,unit,netlist"]
    for name in rows:
        for where, value, _ in merged.get(name, []):
            quoted = f'"{where}"' if "," in where else where
            lines.append(f"{name},{quoted},{value!r},{rows[name].get('unit', '')},layout")
    path.write_text("\n".join(lines) + "\n")


def own_rows_text(merged, rows, spec_rows):
    """A sentence on the rows of our own, which check that each bench ran as it should."""
    own = [name for name in rows if name not in spec_rows and name.startswith("supply_") and name in merged]
    missed = []
    for name in own:
        where, value = worst_point([(where, value) for where, value, _ in merged[name]], rows[name])
        if margin(value, rows[name]) < 0:
            missed.append(f"{name} reads {shown(value, rows[name].get('unit', ''))} "
                          f"{UNITS.get(rows[name].get('unit', ''), ('',))[0]} at {where}")
    if not missed:
        return f"The {count(len(own), 'row')} of our own, which hold each bench's supply at the cell's pin, are all met."
    return (f"Of the {count(len(own), 'row')} of our own, which hold each bench's supply at the cell's pin, "
            f"{len(missed)} missed, so the figures of those benches are not to be trusted: {'; '.join(missed)}.")


# MARGINS

def report_figures(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise Failure(f"{path} is not JSON: {error}")
    figures = report.get("figures", {})
    if not isinstance(figures, dict) or not all(isinstance(value, (int, float)) for value in figures.values()):
        raise Failure(f"{path} holds no table of figures")
    return figures, report.get("verdict")


def pitch(log):
    found = re.findall(r"^build: (\w+) ([0-9.]+) x ([0-9.]+) um$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise Failure(f"{log} does not give the cell's pitch once")
    return float(found[0][1]), float(found[0][2])


def run_folder(spec, bench, where):
    """The run folder of a place in values.csv, such as tt_vdd_0.45 for 'tt vdd=0.45'."""
    if "samples" in where:
        return f"{spec}/{bench}/{corner_of(where)}_sample_*"
    return f"{spec}/{bench}/" + where.replace("=", "_").replace(" ", "_")


def shown(value, unit):
    name, scale, digits = UNITS.get(unit, (unit, 1, 4))
    return f"{value * scale:.{digits}f}"


def change(difference, unit):
    text = shown(difference, unit)
    if float(text) == 0:
        text = shown(0.0, unit)
    return text if text.startswith("-") else "+" + text


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {shown(row['min'], unit)}")
    if "max" in row:
        parts.append(f"<= {shown(row['max'], unit)}")
    return " and ".join(parts)


def shorter(path):
    """A path inside the project relative to its root."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def margins(options, merged, rows):
    signoff = Path(options.signoff_spec)
    drawn_values = read_values(signoff / "values.csv")
    drawn_figures, _ = report_figures(signoff.parent / "report.json")
    variant_figures, _ = report_figures(options.out / "signoff" / "report.json")
    relative = shorter(options.out)
    signoff_shown = shorter(signoff)
    table = []
    for name, row in rows.items():
        figure = row["figure"]
        bench, printed = figure.split(".", 1)
        unit = row.get("unit", "")
        label = f"{name}{' (stretch)' if row.get('stretch') else ''}"
        if bench in ARRAY_BENCHES and not options.array:
            table.append([label, UNITS.get(unit, (unit,))[0], limit_text(row), "not run on a bitcell variant", "", "",
                          "", "", "", ""])
            continue
        if row_cell(row) not in options.cells and bench not in ARRAY_BENCHES:
            table.append([label, UNITS.get(unit, (unit,))[0], limit_text(row),
                          f"not run, CELLS leaves out {row_cell(row)}", "", "", "", "", "", ""])
            continue
        if printed == "area_um2":
            if figure not in variant_figures or figure not in drawn_figures:
                raise StepFailure("margins", f"no figure {figure} in the reports of the build and the sign-off")
            ours = ("bounding box", variant_figures[figure], f"{relative}/signoff/report.json")
            theirs = ("bounding box", drawn_figures[figure], f"{signoff_shown.parent}/report.json")
        else:
            if name not in merged:
                raise StepFailure("margins", f"the runs gave no figure of row {name}")
            where, value = worst_point([(where, value) for where, value, _ in merged[name]], row)
            folder = next(folder for place, number, folder in merged[name] if (place, number) == (where, value))
            ours = (where, value, run_folder(f"{relative}/{folder}/spec", bench, where))
            if name not in drawn_values:
                raise StepFailure("margins", f"the sign-off run in {signoff} has no figure of row {name}")
            drawn_where, drawn_value = worst_point(drawn_values[name], row)
            theirs = (drawn_where, drawn_value, run_folder(str(signoff_shown), bench, drawn_where))
        verdict = "pass" if margin(ours[1], row) >= 0 else "fail"
        table.append([label, UNITS.get(unit, (unit,))[0], limit_text(row), shown(ours[1], unit), ours[0],
                      shown(theirs[1], unit), theirs[0], change(ours[1] - theirs[1], unit), verdict, f"`{ours[2]}`, `{theirs[2]}`"])
    return table


def described(overrides):
    return ", ".join(f"{key} {value:g} um" for key, value in overrides.items())


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return "\n".join(lines)


def write_margins(options, table, overrides, seconds, runs, own_text):
    variant_figures, _ = report_figures(options.out / "signoff" / "report.json")
    drawn_figures, _ = report_figures(Path(options.signoff_spec).parent / "report.json")
    cells = []
    for cell in options.cells:
        ours = pitch(options.out / f"{cell}.magic.log")
        theirs = pitch(ROOT / "build/log" / f"{cell}.magic.log")
        cells.append([cell, f"{ours[0]:g} x {ours[1]:g}", f"{variant_figures[f'{cell}.area_um2']:g}",
                      f"{theirs[0]:g} x {theirs[1]:g}", f"{drawn_figures[f'{cell}.area_um2']:g}"])
    sizes = described(overrides)
    left_out = [cell for cell in BITCELLS if cell not in options.cells]
    copied = (f" The configuration lists {' and '.join(left_out)} too, so the drawn layout of each is copied in, "
              f"checked and extracted with the rest, and none of its benches is run.") if left_out else ""
    corners = "each row's own corners" if options.corners is None else "only " + ", ".join(options.corners)
    samples = "each row's own samples" if options.samples is None else f"{options.samples} mismatch samples"
    text = f"""# Margins of the variant {options.name}

The variant draws {' and '.join(options.cells)} with {sizes}, and the other sizes as drawn.{copied} `make variant` passed the cells through DRC, LVS and R+C extraction and ran {runs} simulations of the specification's benches, at {corners} and with {samples}, in {seconds:.0f} s on {count(options.jobs, 'core')}. The drawn figures come from {options.signoff_run}, in `{shorter(options.signoff_spec)}`. Each figure is the worst over its row's corners, and a row passes when that figure meets the limit of `signoff/sram.limits.toml`, or for the 10T the same limit under the row's own name in `signoff/bitcells.toml`.

{markdown(["Row", "Unit", "Limit", "Variant", "Where", "Drawn", "Where", "Change", "Verdict",
           "Runs, variant and drawn"], table)}

{own_text}

The pitch is the cell's abutment box from the builder, and the box area is the sign-off's bounding box of the layout. The drawn pitch comes from the builder's log of `make views`.

{markdown(["Cell", "Variant pitch (um)", "Variant box area (um2)", "Drawn pitch (um)", "Drawn box area (um2)"], cells)}
"""
    (options.out / "margins.md").write_text(text)
    return text


# DATASHEETS

def variant_sheet(source, folder):
    """A copy of a CACE datasheet whose paths under build/ point at the same places in the variant's folder."""
    try:
        sheet = yaml.safe_load(Path(source).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise Failure(f"cannot read {source}: {error}")
    paths = sheet.get("paths") if isinstance(sheet, dict) else None
    if not isinstance(paths, dict) or not {"root", *SHEET_PATHS} <= set(paths):
        raise Failure(f"{source} gives no paths for root, {', '.join(SHEET_PATHS)}")
    for key in SHEET_PATHS:
        if not str(paths[key]).startswith("build/"):
            raise Failure(f"{source}: the {key} path {paths[key]} lies outside build/")
    paths["root"] = str(ROOT)
    below = Path(folder).relative_to(ROOT)
    for key, value in paths.items():
        if key != "root" and str(value).startswith("build/"):
            paths[key] = str(below / str(value).removeprefix("build/"))
    return sheet


def datasheets(options, cells, overrides):
    """A CACE datasheet of each cell of the variant, whose every figure must agree with the variant's runs."""
    folder = options.out / "cace"
    if folder.exists():
        shutil.rmtree(folder)
    (options.out / "datasheets").mkdir(exist_ok=True)
    sizes = described(overrides)
    command = (f'make variant NAME={options.name} SIZES="{options.sizes_text}" DATASHEET=1'
               + " ARRAY=1" * options.array)
    written = []
    for cell in cells:
        sheet = folder / f"{cell}.yaml"
        (folder / "netlist/rcx").mkdir(parents=True, exist_ok=True)
        sheet.write_text(yaml.safe_dump(variant_sheet(ROOT / "cace" / f"{cell}.yaml", options.out),
                                        sort_keys=False, allow_unicode=True))
        # CACE takes the build's R+C netlist when it is newer than the layout, so copy it after the GDS
        shutil.copy(options.out / "signoff/netlists" / f"{cell}.spice", folder / "netlist/rcx" / f"{cell}.spice")
        runs = folder / "runs" / cell
        log = folder / f"{cell}.cace.log"
        start = time.monotonic()
        status, text = sweep.run([str(CACE), str(sheet), "-s", "rcx", "--no-progress-bar", "-j", str(options.jobs),
                                  "--parallel-parameters", str(options.jobs), "--run-path", str(runs)], log,
                                 env={"ROOT": str(ROOT)})
        # CACE ends with 2 when a row misses, which the datasheet then prints as a result
        if status not in (0, 2):
            raise StepFailure(f"datasheet of {cell}", f"CACE ended with {status}, see {shorter(log)}")
        out = options.out / "datasheets" / f"{cell}.md"
        status, text = sweep.run([sys.executable, str(ROOT / "cace/datasheet.py"), "--cell", cell,
                                  "--datasheet", str(sheet), "--configuration", str(ROOT / options.config),
                                  "--runs", str(runs), "--values", str(options.out / "values.csv"),
                                  "--gds", str(options.out / "gds" / f"{cell}.gds"), "--out", str(out),
                                  "--command", command, "--variant", options.name, sizes, options.config],
                                 folder / f"{cell}.datasheet.log")
        if status:
            raise StepFailure(f"datasheet of {cell}", text.strip().splitlines()[-1] if text.strip() else
                              f"cace/datasheet.py ended with {status}")
        print(f"variant {options.name}: datasheet of {cell} in {time.monotonic() - start:.0f} s, "
              f"{text.strip().splitlines()[-1]}", flush=True)
        written.append(out)
    return written


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(prog="variant.py")
    parser.add_argument("--name", required=True)
    parser.add_argument("--sizes", default=None, help="overrides as \"NAME VALUE ...\", in um")
    parser.add_argument("--drawn-sizes", action="store_true", help="give every drawn size as an override")
    parser.add_argument("--cells", default=None, help="the bitcells to draw, with commas; all by default")
    parser.add_argument("--array", action="store_true", help="tile the variant's 8x8 array and run the pattern")
    parser.add_argument("--datasheet", action="store_true")
    # A run with fewer benches, corners or samples than the rows name writes no margins table
    parser.add_argument("--benches", default=None, help="these benches only, with commas")
    parser.add_argument("--corners", default=None, help="these corners only, with commas")
    parser.add_argument("--samples", type=int, default=None, help="mismatch samples; each row's own by default")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--check-input", action="store_true", help="check the input and stop")
    parser.add_argument("--signoff-spec", default="build/signoff/sram/spec")
    parser.add_argument("--signoff-run", default="the last local sign-off run")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    options.core_seconds = 0.0
    try:
        check_name(options.name)
        drawn = drawn_sizes(SIZES)
        if options.drawn_sizes:
            if options.sizes:
                raise BadInput("give SIZES or the drawn sizes, not both")
            overrides = {key: round(value, 3) for key, value in drawn.items()}
        else:
            overrides = parse_sizes(options.sizes or "", drawn, rule_values(RULES), largest_size())
        options.cells = parse_cells(options.cells, options.array)
        if not options.drawn_sizes:
            check_sizes_drawn(overrides, options.cells)
        if options.corners is not None:
            options.corners = options.corners.split(",")
            unknown = set(options.corners) - set(sweep.CORNERS)
            if unknown:
                raise BadInput(f"unknown corners {', '.join(sorted(unknown))}")
        benches = [bench for cell in options.cells for bench in CELL_BENCHES[cell]] + \
            (list(ARRAY_BENCHES) if options.array else [])
        if options.benches is not None:
            unknown = set(options.benches.split(",")) - set(benches)
            if unknown:
                raise BadInput(f"unknown benches {', '.join(sorted(unknown))}")
            benches = options.benches.split(",")
        options.full = options.benches is None and options.corners is None and options.samples is None
        # A datasheet compares every point of every row, so it needs the whole run
        if options.datasheet and not options.full:
            raise BadInput("DATASHEET=1 needs every bench at every corner with each row's samples")
        spec = ROOT / options.signoff_spec
        if options.full and not ((spec / "values.csv").is_file() and (spec.parent / "report.json").is_file()):
            raise BadInput(f"no sign-off run to compare with: {options.signoff_spec} has no values.csv beside a "
                           f"report.json; run the sign-off first or give SIGNOFF_SPEC")
    except (BadInput, Failure) as error:
        print(f"variant: {error}", file=sys.stderr)
        return 2
    if options.check_input:
        return 0
    options.out = ROOT / "build/variants" / options.name
    options.config = CONFIGS[options.array]
    options.signoff_spec = str(spec)
    options.sizes_text = " ".join(options.sizes.split()) if options.sizes else ""
    try:
        spec_rows = read_limits(LIMITS)
        rows = configuration_rows(options.config)
        spec_rows = table_rows(rows, spec_rows)
    except Failure as error:
        print(f"variant: {error}", file=sys.stderr)
        return 2
    try:
        cells = options.cells + (["array8x8"] if options.array else [])
        # The configuration lists every bitcell, so the ones left out are copied as drawn
        drawn_copies = [cell for cell in BITCELLS if cell not in options.cells]
        try:
            sweep.derive_decks()
            sweep.build_variant(options.name, overrides, folder=options.out, config=options.config, cells=cells,
                                checks=("drc", "lvs", "pex"), cores=min(options.jobs, len(cells) + len(drawn_copies)),
                                drawn=drawn_copies)
        except (Failure, subprocess.TimeoutExpired, OSError) as error:
            raise StepFailure("build", str(error))
        print(f"variant {options.name}: drawn, DRC, LVS and extraction pass in {options.out.relative_to(ROOT)}",
              flush=True)
        try:
            jobs = jobs_of(benches, rows, options.corners, options.samples)
            print(f"variant {options.name}: {count(len(jobs), 'simulation')} on {count(options.jobs, 'core')}",
                  flush=True)
            found = simulate_all(options, jobs)
        except (Failure, subprocess.TimeoutExpired, OSError) as error:
            raise StepFailure("simulation", str(error))
        try:
            merged = merge(found, rows)
        except Failure as error:
            raise StepFailure("simulation", str(error))
        try:
            variant_figures, _ = report_figures(options.out / "signoff" / "report.json")
            merged.update(area_points(rows, variant_figures, cells))
        except Failure as error:
            raise StepFailure("margins", str(error))
        write_values(options.out / "values.csv", merged, rows)
        seconds = time.monotonic() - start
        if options.full:
            try:
                table = margins(options, merged, spec_rows)
                text = write_margins(options, table, overrides, seconds, len(jobs),
                                     own_rows_text(merged, rows, spec_rows))
            except (Failure, OSError, KeyError) as error:
                raise StepFailure("margins", str(error))
            print(text)
        if options.datasheet:
            try:
                written = datasheets(options, cells, overrides)
            except (Failure, OSError, subprocess.TimeoutExpired) as error:
                raise StepFailure("datasheet", str(error))
            listed = ", ".join(f"`{shorter(path)}`" for path in written)
            with open(options.out / "margins.md", "a") as handle:
                handle.write(f"\nCACE ran every row of each cell again for its datasheet, {listed}, and every "
                             f"figure and verdict there agrees with the runs above.\n")
            print(f"variant {options.name}: wrote {listed}", flush=True)
    except StepFailure as error:
        print(f"variant {options.name}: {error}", file=sys.stderr)
        return 1
    print(f"variant {options.name}: wall time {time.monotonic() - start:.0f} s on {count(options.jobs, 'core')}, "
          f"and the simulations took {options.core_seconds:.0f} core-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
