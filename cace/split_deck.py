#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
OPTION = re.compile(r"^\s*(?:option|options|opt)\b(.*)$", re.IGNORECASE)
COMMENT = re.compile(r"^\s*(?:\*.*)?$")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.IGNORECASE)


class Failure(Exception):
    pass


def check_include(name, number):
    """Refuse a file that the control block includes if it holds an option command, which no card can stand for."""
    path = Path(re.sub(r"\$\{?ROOT\}?", lambda _: os.environ.get("ROOT", str(ROOT)), name))
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise Failure(f"line {number}: cannot read the included {path} ({error.strerror})") from None
    for place, line in enumerate(lines, 1):
        if OPTION.match(line):
            raise Failure(f"line {number}: the included {path} holds an option command on its line {place}")


def split(text, cells):
    """The circuit of a built deck without the cells' own definitions, and its control block."""
    circuit, control, dropped = [], [], []
    depth = 0
    inside_control = False
    for number, line in enumerate(text.splitlines(), 1):
        if inside_control:
            if CONTROL.match(line):
                raise Failure(f"line {number}: a .control block opens inside another")
            # ngspice drops an option command from a sourced script, so it moves onto the circuit as
            # a card, which is the same only before the script's first command
            option = OPTION.match(line)
            if option and any(not COMMENT.match(earlier) for earlier in control[1:]):
                raise Failure(f"line {number}: an option command after the first command of the control block")
            if option:
                circuit.append(f".option{option.group(1)}")
                continue
            include = INCLUDE.match(line)
            if include:
                check_include(include.group(1), number)
            control.append(line)
            inside_control = not ENDC.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and (depth or subckt.group(1).lower() in cells):
            depth += 1
            if depth == 1:
                dropped.append(subckt.group(1))
            continue
        if depth:
            depth -= bool(ENDS.match(line))
            continue
        if CONTROL.match(line):
            if control:
                raise Failure(f"line {number}: a second .control block, where a deck holds one")
            control.append(line)
            inside_control = True
        elif ENDC.match(line):
            raise Failure(f"line {number}: .endc without .control")
        elif not END.match(line):
            circuit.append(line)
    if depth:
        raise Failure(f"the definition of {dropped[-1]} has no .ends")
    if inside_control:
        raise Failure("the .control block has no .endc")
    if not control:
        raise Failure("no .control block")
    return circuit, control, dropped


def main(arguments):
    if len(arguments) < 4:
        print("usage: split_deck.py DECK CIRCUIT CONTROL CELL...")
        return 2
    deck, circuit_path, control_path = map(Path, arguments[:3])
    cells = {cell.lower() for cell in arguments[3:]}
    try:
        try:
            text = deck.read_text()
        except OSError as error:
            raise Failure(f"cannot read it: {error.strerror}") from None
        circuit, control, dropped = split(text, cells)
    except Failure as failure:
        print(f"split_deck: {deck}: {failure}")
        return 1
    circuit_path.write_text("\n".join(circuit) + "\n")
    # A script that starts with *ng_script runs on the circuit already loaded
    control_path.write_text("\n".join(["*ng_script", *control]) + "\n")
    print(f"split_deck: {deck}: dropped {', '.join(dropped) or 'no cell'}, wrote {circuit_path} and {control_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
