#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import yaml

# CACE fills these itself, so no condition has to give them
RESERVED = {"filename", "templates", "root", "simpath", "DUT_name", "netlist_source", "jobs", "N", "DUT_path",
            "PDK_ROOT", "PDK", "include_DUT", "random"}
# A token as the sheet holds it, with its braces escaped
TOKEN = re.compile(r"CACE\\?\{([^\\}]*)\\?\}")
FIGURES_CALL = re.compile(r"^shell\s+\S+\s+\S*cace/figures\.py\s+(\S+)\s+\S+\s+(.+)$", re.MULTILINE)
VALUE_KEYS = {"enumerate", "minimum", "typical", "maximum", "step", "stepsize"}


def template_faults(path):
    """The faults of one template, and its tokens and the figures that it writes."""
    try:
        text = path.read_text()
    except OSError as error:
        return [f"{path}: cannot read it ({error.strerror})"], set(), None
    faults = []
    tokens = set()
    for number, line in enumerate(text.splitlines(), 1):
        for token in TOKEN.findall(line):
            if "=" in token:
                faults.append(f"{path}: line {number}: the token CACE{{{token}}} carries a default, which runs "
                              "silently where its condition is misnamed")
            tokens.add(token.split("=")[0].split("|")[0])
    calls = FIGURES_CALL.findall(text)
    if len(calls) != 1:
        faults.append(f"{path}: {len(calls)} calls of cace/figures.py, where a template writes its .data file with one")
        return faults, tokens, None
    bench, figures = calls[0]
    if bench != path.stem:
        faults.append(f"{path}: cace/figures.py writes the figures of {bench}, not of {path.stem}")
    return faults, tokens, figures.split()


def datasheet_faults(path, templates):
    try:
        sheet = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        return [f"{path}: cannot read it ({error})"]
    faults = []
    for name, condition in (sheet.get("default_conditions") or {}).items():
        if VALUE_KEYS & set(condition):
            faults.append(f"{path}: the default condition {name} has a value, which a parameter would take silently")
    for name, parameter in (sheet.get("parameters") or {}).items():
        tool = parameter.get("tool")
        if not isinstance(tool, dict) or "ngspice" not in tool:
            continue
        template = tool["ngspice"].get("template")
        if template not in templates:
            faults.append(f"{path}: {name} runs the template {template}, which cace/templates does not hold")
            continue
        tokens, figures = templates[template]
        given = set(parameter.get("conditions") or {})
        if missing := sorted(tokens - RESERVED - given):
            faults.append(f"{path}: {name} gives no value to {', '.join(missing)}, which {template} uses")
        if unused := sorted(given - tokens):
            faults.append(f"{path}: {name} sets {', '.join(unused)}, which {template} never uses")
        variables = tool["ngspice"].get("variables")
        if figures is not None and variables != figures:
            faults.append(f"{path}: {name} reads the columns {variables} from the .data file, where {template} "
                          f"writes {figures}")
    return faults


def main(arguments):
    if len(arguments) != 2:
        print("usage: cace_lint.py TEMPLATE_FOLDER DATASHEET_FOLDER")
        return 2
    template_folder, datasheet_folder = map(Path, arguments)
    faults = []
    templates = {}
    for path in sorted(template_folder.glob("*.sch")):
        found, tokens, figures = template_faults(path)
        faults += found
        templates[path.name] = (tokens, figures)
    datasheets = sorted(datasheet_folder.glob("*.yaml"))
    if not templates or not datasheets:
        faults.append(f"no templates under {template_folder} or no datasheets under {datasheet_folder}")
    for path in datasheets:
        faults += datasheet_faults(path, templates)
    for fault in faults:
        print(f"cace lint: {fault}")
    if faults:
        return 1
    print(f"cace lint: {len(templates)} templates and {len(datasheets)} datasheets clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
