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
