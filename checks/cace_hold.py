#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import yaml

from signoff_config import ConfigurationError, load
from sim_output import figure

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.001
CELL = "sram8t"
BENCH = "hold_8t"
FIGURE = "snm"
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
TOKEN = re.compile(r"CACE[\[{]")


class Failure(Exception):
    pass


# CONDITIONS

def conditions_of(configuration, corner, supply):
    """The CACE conditions of a sign-off corner at the given supply."""
    try:
        corners = load(configuration, ROOT).get("corner", [])
    except ConfigurationError as error:
        raise Failure(str(error)) from None
    found = [entry for entry in corners if entry.get("name") == corner]
    if len(found) != 1:
        raise Failure(f"{configuration} holds {len(found)} corners named {corner}, not one")
    return {"corner": f"mos_{found[0]['process']}", "temperature": found[0]["temp"], "vdd": supply}


def same(value, wanted):
    try:
        return math.isclose(float(value), float(wanted), rel_tol=0, abs_tol=1e-9)
    except (TypeError, ValueError):
        return str(value) == str(wanted)


def run_at(parameter, wanted):
    """The one run folder of the parameter whose conditions are the wanted ones."""
    found = []
    for folder in sorted(Path(parameter).glob("run_*")):
        try:
            conditions = yaml.safe_load((folder / "conditions.yaml").read_text())
        except (OSError, yaml.YAMLError) as error:
            raise Failure(f"{folder}: cannot read conditions.yaml ({error})") from None
        if not isinstance(conditions, dict):
            raise Failure(f"{folder}/conditions.yaml holds no conditions")
        if all(name in conditions and same(conditions[name], value) for name, value in wanted.items()):
            found.append((folder, conditions))
    if len(found) != 1:
        described = ", ".join(f"{name} {value}" for name, value in wanted.items())
        raise Failure(f"{parameter}: {len(found)} runs at {described}, not one")
    return found[0]


# CACE FIGURE

def variables_of(datasheet, parameter):
    try:
        sheet = yaml.safe_load(Path(datasheet).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise Failure(f"cannot read {datasheet}: {error}") from None
    try:
        return sheet["parameters"][parameter]["tool"]["ngspice"]["variables"]
    except (KeyError, TypeError):
        raise Failure(f"{datasheet}: no ngspice variables for the parameter {parameter}") from None


def cace_figure(folder, conditions, variables):
    data = folder / f"{conditions.get('filename', BENCH)}_{conditions.get('N')}.data"
    try:
        rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Failure(f"cannot read {data}: {error.strerror}") from None
    if len(rows) != 1:
        raise Failure(f"{data}: {len(rows)} rows, where a run writes one")
    if len(rows[0]) != len(variables):
        raise Failure(f"{data}: {len(rows[0])} values for the {len(variables)} variables {' '.join(variables)}")
    text = rows[0][variables.index(FIGURE)]
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{data}: {FIGURE} holds {text!r}, not a number") from None
    if not math.isfinite(value):
        raise Failure(f"{data}: {FIGURE} holds {text!r}, not a finite number")
    return value


# SIGN-OFF FIGURE

def signoff_figure(path, where):
    try:
        return figure(path, BENCH, FIGURE, where)
    except ValueError as error:
        raise Failure(str(error)) from None


# NETLIST

def resolve(text, base):
    text = re.sub(r"\$\{?ROOT\}?", lambda _: os.environ.get("ROOT", "$ROOT"), text)
    path = Path(text)
    return path if path.is_absolute() else base / path


def definitions(path, seen=()):
    """Each definition of the cell in the netlist and the files it includes, as (file, line number)."""
    if path in seen:
        raise Failure(f"{path} includes itself")
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    found = []
    for number, line in enumerate(lines, 1):
        if TOKEN.search(line):
            raise Failure(f"{path}: line {number} still holds a CACE token: {line.strip()}")
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() == CELL:
            found.append((path, number))
        include = INCLUDE.match(line)
        if include:
            found += definitions(resolve(include.group(1), path.parent), (*seen, path))
    return found


def check_netlist(folder, conditions):
    netlist = folder / f"{conditions.get('filename', BENCH)}.spice"
    found = definitions(netlist)
    places = ", ".join(f"{place} line {number}" for place, number in found)
    if len(found) != 1:
        raise Failure(f"{netlist}: {len(found)} definitions of {CELL}, where the run needs the extracted one alone"
                      + f" ({places})" * bool(found))
    extracted = resolve(str(conditions.get("DUT_path", "")), folder)
    if found[0][0].resolve() != extracted.resolve():
        raise Failure(f"{netlist}: {CELL} is defined in {found[0][0]}, not in the extracted netlist {extracted}")


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(prog="cace_hold.py")
    parser.add_argument("--datasheet", required=True)
    parser.add_argument("--parameter", required=True, help="the parameter's folder in the CACE run")
    parser.add_argument("--signoff", required=True, help="the output of signoff sim")
    parser.add_argument("--configuration", required=True, help="the sign-off configuration, for the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", required=True, type=float)
    options = parser.parse_args(arguments)
    where = f"{options.corner} vdd={options.vdd:g}"
    try:
        wanted = conditions_of(options.configuration, options.corner, options.vdd)
        folder, conditions = run_at(options.parameter, wanted)
        check_netlist(folder, conditions)
        cace = cace_figure(folder, conditions, variables_of(options.datasheet, Path(options.parameter).name))
        signoff = signoff_figure(options.signoff, where)
    except Failure as failure:
        print(f"cace hold: {failure}")
        return 1
    difference = abs(cace - signoff)
    verdict = "agree" if difference <= TOLERANCE else "disagree"
    print(f"cace hold: CACE {cace * 1e3:.2f} mV and signoff sim {signoff * 1e3:.2f} mV at {where} {verdict}, "
          f"{difference * 1e3:.2f} mV apart against {TOLERANCE * 1e3:.0f} mV, on the one definition of {CELL} "
          f"in {conditions.get('DUT_path')}")
    return 0 if verdict == "agree" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
