#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import yaml
from cace.common.spiceunits import spice_unit_convert

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
from signoff_config import ConfigurationError, load  # noqa: E402

CONFIGURATION = "signoff/sram.toml"
# Both consumers print ten digits, and the post scripts seven, so a figure of the same run agrees to
# far better than this. A wider gap means that the two ran different circuits or conditions.
RELATIVE_TOLERANCE = 1e-6
ABSOLUTE_TOLERANCE = 1e-15
SIGNOFF_UNITS = {"V": 1.0, "A": 1.0, "bits": 1.0, "um2": 1e-12}
SHOWN_UNITS = {"V": (1e-3, "mV"), "A": (1e-12, "pA"), "bits": (1.0, "bits"), "um2": (1e-12, "um2")}
STATUS = re.compile(r"^(Pass|Fail)\b")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
MAGIC_BOX = re.compile(r"^microns:\s+([0-9.]+)\s*x\s*([0-9.]+)\s+.*\s+([0-9.]+)\s*$")


class Failure(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Failure(f"{what} holds {text!r}, not a number") from None
    if not math.isfinite(value):
        raise Failure(f"{what} holds {text!r}, not a finite number")
    return value


# SIGN-OFF ROWS

class Row:
    def __init__(self, entry, corners):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.source, self.quantity = self.figure.split(".", 1)
        self.unit = entry.get("unit", "")
        if self.unit not in SIGNOFF_UNITS:
            raise Failure(f"the row {self.name} is in {self.unit!r}, which this datasheet cannot scale")
        self.scale = SIGNOFF_UNITS[self.unit]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.stretch = entry.get("stretch", False)
        self.about = entry.get("about", "")
        self.samples = entry.get("samples", 0)
        self.statistic = entry.get("statistic", "worst")
        self.at = entry.get("at", {})
        names = entry.get("corners") or list(corners)
        # The sign-off draws samples at its first corner of typical process unless the row names others
        if self.samples and not entry.get("corners"):
            names = [next(name for name, corner in corners.items() if corner["process"] == "tt")]
        self.corners = [corners[name] for name in names]

    def is_size(self):
        return self.quantity == "area_um2"

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {shown(self.minimum * self.scale, self.unit)}")
        if self.maximum is not None:
            parts.append(f"at most {shown(self.maximum * self.scale, self.unit)}")
        return ", ".join(parts)

    def holds(self, value):
        """Whether a figure in SI units meets the row, as the sign-off judges it."""
        value /= self.scale
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)

    def margin(self, value):
        value /= self.scale
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def points(self):
        """Each point of the row as (where the sign-off names it, the CACE conditions there)."""
        if self.is_size():
            return [(f"the bounding box of {self.source}", None)]
        at = {name.lower(): value if isinstance(value, list) else [value] for name, value in sorted(self.at.items())}
        found = []
        for corner in self.corners:
            for values in itertools.product(*at.values()):
                changes = dict(zip(at, values))
                where = " ".join([corner["name"], *(f"{name}={value}" for name, value in changes.items())])
                if self.samples:
                    where = f"{where}, {self.statistic} of {self.samples} samples"
                conditions = {"corner": f"mos_{corner['process']}" + "_mismatch" * bool(self.samples),
                              "temperature": float(changes.get("temp", corner["temp"])),
                              "vdd": float(changes.get("vdd", corner["vdd"]))}
                found.append((where, conditions))
        return found


def signoff_rows(path, cell):
    try:
        configuration = load(path, ROOT)
    except ConfigurationError as error:
        raise Failure(str(error)) from None
    corners = {corner["name"]: corner for corner in configuration.get("corner", [])}
    # A figure CELL.area_um2 may name any cell of the library, with or without a [[cell]] entry
    cells = {entry["name"] for entry in configuration.get("cell", [])} | set(configuration.get("library", {}).get("cells", []))
    rows = []
    for entry in configuration.get("spec", []):
        source = entry.get("figure", ".").split(".", 1)[0]
        if entry.get("cell", source if source in cells else None) == cell:
            rows.append(Row(entry, corners))
    if not rows:
        raise Failure(f"{path} holds no row for {cell}")
    return rows


def signoff_values(path):
    """{row: {where: [values as the sign-off gives them]}} from a values.csv in the sign-off's format."""
    path = Path(path)
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise Failure(f"{path}: no header with row, where and value")
            for line, entry in enumerate(reader, 2):
                value = number(entry["value"], f"{path} line {line}")
                found.setdefault(entry["row"], {}).setdefault(entry["where"], []).append(value)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    return found


# CACE DATASHEET

def cace_entries(sheet):
    """{row: [(parameter, result, spec entry)]} from the displays of the spec entries."""
    found = {}
    for name, parameter in sheet.get("parameters", {}).items():
        for result, entry in parameter.get("spec", {}).items():
            if "display" not in entry:
                raise Failure(f"the spec entry {result} of {name} names no row as its display")
            found.setdefault(entry["display"], []).append((name, result, entry))
    return found


def cace_limit(entry, side):
    if side not in entry:
        return None
    return float(spice_unit_convert((str(entry.get("unit", "")), str(entry[side]["value"]))))


def check_limits(rows, entries):
    names = {row.name for row in rows}
    if missing := sorted(names - set(entries)):
        raise Failure(f"the CACE datasheet carries no entry for the rows {', '.join(missing)}")
    if extra := sorted(set(entries) - names):
        raise Failure(f"the CACE datasheet names rows that the specification does not hold: {', '.join(extra)}")
    for row in rows:
        for parameter, result, entry in entries[row.name]:
            for side, bound in (("minimum", row.minimum), ("maximum", row.maximum)):
                limit = cace_limit(entry, side)
                wanted = None if bound is None else bound * row.scale
                if limit is None and wanted is None or limit is not None and wanted is not None and close(limit, wanted):
                    continue
                given = f"no {side}" if limit is None else f"the {side} {entry[side]['value']} {entry.get('unit', '')}"
                raise Failure(f"{parameter}.{result} carries {given.strip()} for the row {row.name}, "
                              f"whose limit is {row.limit_text()}")


# CACE RUN

def run_folder(runs):
    found = sorted(Path(runs).glob("RUN_*"))
    if len(found) != 1:
        raise Failure(f"{runs}: {len(found)} CACE runs, where the datasheet is made from one")
    return found[0]


def statuses(run):
    """{(row, result): [Pass or Fail]} from the summary of the CACE run."""
    path = run / "summary.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        cells = [cell.strip().strip("\u200b").strip() for cell in line.split("|")]
        if len(cells) != 12 or cells[1] in ("Parameter", "") or set(cells[1]) <= set(":-"):
            continue
        status = STATUS.match(cells[10])
        if not status:
            raise Failure(f"{path}: the row {cells[1]} ({cells[3]}) ends with the status {cells[10]!r}")
        found.setdefault((cells[1], cells[3]), []).append(status.group(1))
    return found


def data_row(folder, conditions, variables):
    path = folder / f"{conditions['filename']}_{conditions['N']}.data"
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    if len(rows) != 1 or len(rows[0]) != len(variables):
        raise Failure(f"{path}: one row of {len(variables)} values expected")
    values = dict(zip(variables, (number(text, f"{path}") for text in rows[0])))
    log = folder / "ngspice_stdout.out"
    try:
        temperatures = {float(text) for text in TEMPERATURE.findall(log.read_text(errors="replace"))}
    except OSError as error:
        raise Failure(f"cannot read {log}: {error.strerror}") from None
    if temperatures != {float(conditions["temperature"])}:
        raise Failure(f"{log}: ngspice ran at {sorted(temperatures)} C, not at the condition's {conditions['temperature']} C")
    return values


def conditions_of(folder):
    path = folder / "conditions.yaml"
    try:
        conditions = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise Failure(f"cannot read {path}: {error}") from None
    if not isinstance(conditions, dict):
        raise Failure(f"{path} holds no conditions")
    return conditions


def key_of(conditions):
    return (str(conditions["corner"]), float(conditions["temperature"]), float(conditions["vdd"]))


def script_of(sheet, name):
    path = ROOT / sheet["paths"]["scripts"] / name
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    return module.postprocess


def ngspice_results(sheet, run, name, parameter):
    """{conditions key: {result: [values]}} of one ngspice parameter, read from its .data files."""
    tool = parameter["tool"]["ngspice"]
    variables = tool["variables"]
    folder = run / "parameters" / name
    runs = sorted(folder.glob("run_*"))
    if not runs:
        raise Failure(f"{folder}: no runs")
    found = {}
    for place in runs:
        # A collated set keeps each sample in a folder of its own, with its own conditions
        samples = sorted(place.glob("run_*")) if tool.get("collate") else [place]
        if not samples:
            raise Failure(f"{place}: no samples")
        sample_conditions = [conditions_of(sample) for sample in samples]
        conditions = sample_conditions[0]
        if len({key_of(each) for each in sample_conditions}) != 1:
            raise Failure(f"{place}: the samples of one set ran at different conditions")
        collated = {variable: [] for variable in variables}
        for sample, each in zip(samples, sample_conditions):
            for variable, value in data_row(sample, each, variables).items():
                collated[variable].append(value)
        if tool.get("script"):
            condition_set = dict(conditions, **{tool["collate"]: [each[tool["collate"]] for each in sample_conditions]})
            collated.update(script_of(sheet, tool["script"])(collated, condition_set))
        key = key_of(conditions)
        if key in found:
            raise Failure(f"{folder}: two runs at {key}")
        found[key] = collated
    return found


def magic_results(run, name):
    path = run / "parameters" / name / "magic_stdout.out"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    boxes = [MAGIC_BOX.match(line) for line in lines]
    boxes = [box for box in boxes if box]
    if len(boxes) != 1:
        raise Failure(f"{path}: {len(boxes)} lines of the box in microns, not one")
    return {None: {"area": [float(boxes[0].group(3)) * 1e-12]}}


def gds_area(cell, gds):
    """The bounding box of the cell's GDS in m2, which is what the sign-off measures."""
    import klayout.db as db
    path = Path(gds)
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}") from None
    tops = [top for top in layout.top_cells() if top.name == cell]
    if len(tops) != 1:
        raise Failure(f"{path} holds no top cell {cell}")
    box = tops[0].dbbox()
    return box.width() * box.height() * 1e-12


def cace_results(sheet, run, cell, gds):
    """{parameter: ({conditions key: {result: [values]}}, path)}, and CACE's drawn areas by parameter."""
    found = {}
    drawn = {}
    for name, parameter in sheet["parameters"].items():
        tool = parameter["tool"]
        if isinstance(tool, dict) and "ngspice" in tool:
            found[name] = (ngspice_results(sheet, run, name, parameter), f"CACE, ngspice on {tool['ngspice']['template']}")
        elif tool == "magic_area":
            # Take the figure from the GDS, because Magic's GDS writer grows the pSD of the edge ties past
            # the drawn box that magic_area measures, and the sign-off measures the GDS
            drawn[name] = magic_results(run, name)[None]["area"][0]
            found[name] = ({None: {"area": [gds_area(cell, gds)]}}, "KLayout, GDS bounding box")
        else:
            raise Failure(f"the parameter {name} runs {tool}, which this datasheet cannot read")
    return found, drawn


# COMPARISON

def close(first, second):
    return math.isclose(first, second, rel_tol=RELATIVE_TOLERANCE, abs_tol=ABSOLUTE_TOLERANCE)


def compare(rows, entries, results, status, signoff):
    """For each row: its points with CACE's and the sign-off's figures, both verdicts and its paths."""
    report = []
    for row in rows:
        points = row.points()
        used = {}
        for parameter, result, _ in entries[row.name]:
            for key, values in results[parameter][0].items():
                if result not in values:
                    raise Failure(f"{parameter} gave no {result}")
                used.setdefault(key, []).extend(values[result])
        expected = {None if conditions is None else key_of(conditions): where for where, conditions in points}
        if extra := sorted(set(used) - set(expected), key=str):
            raise Failure(f"the row {row.name} runs under CACE at {extra}, which the specification does not name")
        lines = []
        for key, where in expected.items():
            if key not in used:
                raise Failure(f"the row {row.name} has no CACE run at {where}")
            theirs = signoff.get(row.name, {}).get(where)
            if not theirs:
                raise Failure(f"the sign-off gives no value of {row.name} at {where}")
            ours = sorted(used[key])
            theirs = sorted(value * row.scale for value in theirs)
            if len(ours) != len(theirs) or not all(map(close, ours, theirs)):
                raise Failure(f"{row.name} at {where}: CACE gives {ours} and the sign-off {theirs}")
            lines.append((where, ours, theirs))
        if extra := sorted(set(signoff.get(row.name, {})) - set(expected.values())):
            raise Failure(f"the sign-off gives {row.name} at {', '.join(extra)}, where CACE has no run")
        results_of_row = sorted({result for _, result, _ in entries[row.name]})
        verdicts = [verdict for result in results_of_row for verdict in status.get((row.name, result), [])]
        if len(verdicts) != len(entries[row.name]):
            raise Failure(f"the CACE summary gives {len(verdicts)} statuses of {row.name}, for its {len(entries[row.name])} entries")
        cace_met = all(verdict == "Pass" for verdict in verdicts)
        signoff_met = all(row.holds(value) for _, _, theirs in lines for value in theirs)
        if cace_met != signoff_met:
            raise Failure(f"the row {row.name} is {'met' if cace_met else 'missed'} under CACE and "
                          f"{'met' if signoff_met else 'missed'} in the sign-off")
        paths = sorted({results[parameter][1] for parameter, _, _ in entries[row.name]})
        report.append((row, lines, cace_met, paths))
    return report


# DATASHEET

def shown(value, unit):
    scale, name = SHOWN_UNITS[unit]
    return f"{value / scale:.5g} {name}"


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/datasheets")
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"git cannot name the commit: {error}") from None
    return head + " with uncommitted changes" * bool(changed)


def worst(row, lines):
    """The figure nearest the row's limit, and where it is, the first such point on a tie."""
    candidates = [(row.margin(value), order, where, value) for order, (where, ours, _) in enumerate(lines) for value in ours]
    _, _, where, value = min(candidates)
    return where, value


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_table(rows):
    used = {}
    for row in rows:
        for corner in row.corners:
            used.setdefault(corner["name"], corner)
    text = ["| Corner | MOS corner | Temperature | Supply |", "|---|---|---|---|"]
    for name, corner in used.items():
        text.append(f"| {name} | mos_{corner['process']} | {corner['temp']} C | {corner['vdd']} V |")
    return text


def origin(cell, datasheet, command, made_on, variant):
    """The title and the opening paragraph, for a drawn cell or for a variant."""
    if variant is None:
        return cell, (f"`{command}` generated this datasheet on commit {made_on}, and a new run of the command "
                      f"replaces it. CACE 2.13.0 ran every row of the specification for {cell} from "
                      f"`{shown_path(datasheet)}` on the netlist that the sign-off extracts with R and C "
                      "(`signoff extract`, then `cace -s rcx`). Every figure and every verdict below agrees with "
                      "`signoff run signoff/sram.toml --only spec` on the same tree.")
    name, sizes, configuration, values = variant
    return f"{cell}, variant {name}", (
        f"`{command}` generated this datasheet of the variant {name} on commit {made_on}, and a new run of the "
        f"command replaces it. The variant draws {cell} with {sizes}, and the other sizes as drawn. CACE 2.13.0 ran "
        f"every row of the specification for {cell} from `{shown_path(datasheet)}`, a copy of `cace/{cell}.yaml` "
        f"whose paths point at the variant's folder, on the netlist that `signoff run --only drc,lvs,pex` of "
        f"`{configuration}` extracted with R and C (`cace -s rcx`). Every figure and every verdict below agrees "
        f"with the variant's runs of `signoff sim`, gathered in `{shown_path(values)}`.")


def write(path, cell, datasheet, sheet, report, command, made_on, drawn, variant=None):
    rows = [row for row, _, _, _ in report]
    paths = sorted({one for _, _, _, found in report for one in found})
    title, opening = origin(cell, datasheet, command, made_on, variant)
    text = [f"# {title}", ""]
    text += [opening + " The area row takes its figure from the GDS, as the paths at the end say." * bool(drawn), ""]
    text += ["## Design", "", f"{sheet['description'][0].upper()}{sheet['description'][1:]}.", ""]
    text += ["| Pin | Type | Direction | Description |", "|---|---|---|---|"]
    for pin, entry in sheet.get("pins", {}).items():
        text.append(f"| {pin} | {entry.get('type', '')} | {entry.get('direction', '')} | {entry.get('description', '')} |")
    text += ["", "## Conditions", ""]
    text += ["The rows run at the corners below, each with its MOS corner, temperature and supply, unless the "
             "point that a row names sets another supply or temperature.", ""]
    text += corner_table(rows)
    text += ["", "## Results", ""]
    text += ["Each row gives its worst figure, the one nearest its limit over the points that the row names. "
             "A stretch row is printed and gates nothing.", ""]
    text += ["| Row | Figure | Limit | Worst | Where | Status | Path |", "|---|---|---|---|---|---|---|"]
    for row, lines, met, found in report:
        where, value = worst(row, lines)
        name = f"{row.name} (stretch)" if row.stretch else row.name
        text.append(f"| {name} | {row.figure} | {row.limit_text()} | {shown(value, row.unit)} | {where} | "
                    f"{'met' if met else 'missed'} | {'; '.join(found)} |")
    text += ["", "The rows measure the following.", ""]
    text += [f"- {row.name}: {row.about}." for row in rows]
    text += ["", "## Every point", ""]
    against = "the sign-off" if variant is None else "the variant's runs"
    text += ["Each figure at every point that its row names, beside the largest difference from the figure of "
             f"{against} at the same point.", ""]
    text += [f"| Row | Where | Figure | Difference from {against} |", "|---|---|---|---|"]
    for row, lines, _, _ in report:
        for where, ours, theirs in lines:
            figure = ", ".join(shown(value, row.unit) for value in ours)
            difference = max(abs(mine - other) for mine, other in zip(ours, theirs))
            text.append(f"| {row.name} | {where} | {figure} | {shown(difference, row.unit)} |")
    text += ["", "## Paths", ""]
    described = {"KLayout, GDS bounding box":
                 "CACE's magic_area tool measured the drawn cell in Magic at "
                 + ", ".join(f"{area * 1e12:.5g} um2" for area in drawn.values())
                 + ". The sign-off measures the bounding box of the GDS that Magic writes, where the pSD of the edge "
                 "ties grows past the drawn box, so the area row takes its figure from that GDS, measured with "
                 "KLayout, and its verdict from CACE."}
    text += ["Every bench ran under CACE, through ngspice on its template under `cace/templates/`, which includes "
             "the built deck of the bench and runs its control script."
             + "".join(f" {described[one]}" for one in paths if one in described)
             + " No bench needed the plain-ngspice fallback.", ""]
    Path(path).write_text("\n".join(text))


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--datasheet", help="the CACE datasheet, cace/CELL.yaml by default")
    parser.add_argument("--configuration", default=str(ROOT / CONFIGURATION))
    parser.add_argument("--runs", required=True, help="the folder of the cell's CACE run")
    compared = parser.add_mutually_exclusive_group(required=True)
    compared.add_argument("--signoff", help="the output folder of the sign-off run")
    compared.add_argument("--values", help="a values.csv in the sign-off's format, such as a variant's")
    parser.add_argument("--variant", nargs=3, metavar=("NAME", "SIZES", "CONFIGURATION"),
                        help="write the datasheet of a variant, which --values then holds the figures of")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="the command that makes the datasheets")
    parser.add_argument("--gds", help="the cell's GDS, build/gds/CELL.gds by default")
    options = parser.parse_args(arguments)
    datasheet = Path(options.datasheet or ROOT / "cace" / f"{options.cell}.yaml")
    try:
        try:
            sheet = yaml.safe_load(datasheet.read_text())
        except (OSError, yaml.YAMLError) as error:
            raise Failure(f"cannot read {datasheet}: {error}") from None
        rows = signoff_rows(options.configuration, options.cell)
        entries = cace_entries(sheet)
        check_limits(rows, entries)
        run = run_folder(options.runs)
        results, drawn = cace_results(sheet, run, options.cell, options.gds or ROOT / "build" / "gds" / f"{options.cell}.gds")
        values = Path(options.values) if options.values else Path(options.signoff) / "spec/values.csv"
        report = compare(rows, entries, results, statuses(run), signoff_values(values))
        variant = None if options.variant is None else (*options.variant, values)
        write(options.out, options.cell, datasheet, sheet, report, options.command, commit(), drawn, variant)
    except Failure as failure:
        print(f"datasheet {options.cell}: {failure}")
        return 1
    against = "the sign-off" if options.variant is None else "the variant's runs"
    print(f"datasheet {options.cell}: {sum(len(lines) for _, lines, _, _ in report)} points of {len(report)} rows "
          f"agree with {against}, wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
