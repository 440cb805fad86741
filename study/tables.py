import csv
import re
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
    """The widths and the length in um that magic/cells/sizes.tcl gives every cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    sizes = {name: float(value) for name, value in re.findall(r"^\s*(\w+_width|length)\s+([0-9.]+)", text, re.M)}
    if "access_width" not in sizes:
        raise Failure(f"{path} gives no access_width")
    return sizes
