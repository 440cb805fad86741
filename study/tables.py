import csv
import math
import re
import tomllib
from pathlib import Path


class Failure(Exception):
    pass


def read_rows(path):
    """The rows of a study CSV file, past its comment lines."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    rows = list(csv.DictReader(lines))
    if not rows:
        raise Failure(f"{path} holds no rows")
    return rows


def least_corner(points):
    """The corner whose least value over a sweep is the least of all, from (corner, value) pairs."""
    least = {}
    for corner, value in points:
        least[corner] = min(value, least.get(corner, value))
    if not least:
        raise Failure("no corner to choose from")
    return min(least, key=lambda corner: (least[corner], corner))


def drawn_sizes(path):
    """The widths and lengths in um that magic/cells/sizes.tcl gives every cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    sizes = {name: float(value) for name, value in
             re.findall(r"^\s*(\w+_width|(?:\w+_)?length)\s+([0-9.]+)", text, re.M)}
    if "access_width" not in sizes:
        raise Failure(f"{path} gives no access_width")
    return sizes


def role_length(sizes, key):
    """The gate length of a sized role; the pull-up takes its own where the sizes give one."""
    if key == "pullup_width" and "pullup_length" in sizes:
        return sizes["pullup_length"]
    return sizes["length"]


def role_ratio(sizes, key):
    """(W/L) of a role over (W/L) of the access device, as the paper sets its ratios."""
    return round(sizes[key] / role_length(sizes, key) * sizes["length"] / sizes["access_width"], 3)


def role_width(ratio, sizes, key):
    """The width that sets a role's ratio against the access device, on the 5 nm grid."""
    width = ratio * sizes["access_width"] * role_length(sizes, key) / sizes["length"]
    return round(round(width / 0.005) * 0.005, 3)


# WORST CORNERS

def read_limits(path):
    """The [[spec]] rows of a limits file, by name."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            found = tomllib.load(handle)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} is not TOML: {error}")
    rows = {row.get("name"): row for row in found.get("spec", [])}
    if not rows or None in rows:
        raise Failure(f"{path} holds no named [[spec]] rows")
    return rows


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """The figures of a sign-off run's values.csv, as {row: [(where, value), ...]}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise Failure(f"cannot read the sign-off report {path}: {error.strerror}")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise Failure(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise Failure(f"{path}, line {number}: cannot read {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError:
            raise Failure(f"{path}, line {number}: {line[2]!r} is not a number")
        if not math.isfinite(value):
            raise Failure(f"{path}, line {number}: {line[2]!r} is not a finite number")
        values.setdefault(line[0], []).append((line[1], value))
    if not values:
        raise Failure(f"{path} holds no figures")
    return values


def corner_of(where):
    """The corner of a values.csv place such as 'tt vdd=0.45' or 'tt, 3sigma of 40 samples'."""
    return where.split()[0].rstrip(",")


def margin(value, row):
    """How far a value lies inside a row's limits, negative outside; the nearer limit counts."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise Failure(f"row {row.get('name')} has no limit")
    return min(sides)


def worst_point(points, row):
    """The (where, value) with the least margin to the row's limits; a tie goes to the first by name."""
    points = list(points)
    if not points:
        raise Failure(f"row {row.get('name')} has no figure")
    return min(points, key=lambda point: (margin(point[1], row), point[0]))


# The study's figures and the sign-off rows that give their worst corners
STUDY_ROWS = {"hold": "hold_snm", "read": "read_snm_6t", "write": "write_margin", "drv": "retention_drv"}
# standby_leakage is stated at tt only, so the worst leakage corner comes from the runs of its bench
LEAKAGE = ("standby_leakage", "leakage_8t", "standby")
# The 10T's rows stand in the bitcells' configuration, beside the locked limits
TEN_T_ROWS = {"drv_10t": "retention_drv_10t"}


def bench_figures(spec_folder, bench, name, corners):
    """A figure that a bench printed once in each corner's run folder, as (corner, value) pairs."""
    points = []
    for corner in corners:
        log = Path(spec_folder) / bench / corner / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise Failure(f"cannot read {log}: {error.strerror}")
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise Failure(f"{log}: {name} is printed {len(found)} times, not once")
        try:
            points.append((corner, float(found[0])))
        except ValueError:
            raise Failure(f"{log}: {name} holds {found[0]!r}, not a number")
    return points


def worst_corners(values_path, limits_path, corners, study_rows=STUDY_ROWS, leakage=LEAKAGE):
    """The worst corner of each study figure in a sign-off run, from its values.csv and run folders."""
    values = read_values(values_path)
    rows = read_limits(limits_path)
    worst = {}
    for figure, name in study_rows.items():
        if name not in rows:
            raise Failure(f"{limits_path} has no row {name}")
        points = [(where, value) for where, value in values.get(name, []) if where in corners]
        if not points:
            raise Failure(f"{values_path} has no figure of row {name} at a corner")
        missing = [corner for corner in corners if corner in rows[name].get("corners", corners)
                   and corner not in {where for where, _ in points}]
        if missing:
            raise Failure(f"{values_path} has no figure of row {name} at {', '.join(missing)}, so it is no whole run")
        worst[figure] = worst_point(points, rows[name])[0]
    if leakage is None:
        return worst
    row, bench, name = leakage
    if row not in rows:
        raise Failure(f"{limits_path} has no row {row}")
    spec_folder = Path(values_path).parent
    worst["leakage"] = worst_point(bench_figures(spec_folder, bench, name, corners), rows[row])[0]
    return worst
