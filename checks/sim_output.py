import re

# A result line of signoff sim: the bench, the corner and any settings, then its figures
RESULT = re.compile(r"^(\w+) (\S+)((?: \S+=\S+| mismatch)*): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+)")


def results(lines):
    """Each result line as (bench, where, figures, text); figures is None for a run that printed none."""
    found = []
    for line in lines:
        match = RESULT.match(line)
        if not match:
            continue
        where = " ".join([match.group(2), *match.group(3).split()])
        pairs = match.group(4).split(", ")
        figures = None
        if all(PAIR.fullmatch(pair) for pair in pairs):
            figures = dict(pair.split("=", 1) for pair in pairs)
        found.append((match.group(1), where, figures, line))
    return found


def figure(path, bench, name, where=None):
    """The figure NAME from the one result line of BENCH, at WHERE if given, in the output of signoff sim."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    found = [result for result in results(lines) if result[0] == bench and where in (None, result[1])]
    at = f" at {where}" if where is not None else ""
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} result lines of {bench}{at}, not one")
    _, _, figures, line = found[0]
    if figures is None:
        raise ValueError(f"{path}: {bench} gave no figures: {line}")
    if name not in figures:
        raise ValueError(f"{path}: {bench} printed no {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise ValueError(f"{path}: {name} holds {figures[name]!r}, not a number")
