#!/usr/bin/env python3
import re
import sys
from pathlib import Path

HEADER = "word,row,written,read"
LINE = re.compile(r"^(\d+),(\d+),([0-9a-f]{2}),([0-9a-f]{2})$")


class Failure(Exception):
    pass


def reads(path):
    """Each line of a words file as (line number, word, row, written, read)."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise Failure(f"{path}: cannot read it ({error.strerror})") from None
    if not lines:
        raise Failure(f"{path}: empty file")
    if lines[0] != HEADER:
        raise Failure(f"{path}: the header is '{lines[0]}', not '{HEADER}'")
    result = []
    for number, line in enumerate(lines[1:], 2):
        match = LINE.match(line)
        if not match:
            raise Failure(f"{path}: line {number} is not {HEADER} with two lower-case hex digits "
                          f"for each word: '{line}'")
        word, row, written, read = match.groups()
        result.append((number, int(word), int(row), written, read))
    if not result:
        raise Failure(f"{path}: no reads")
    return result


def compare(model, words, path):
    if len(words) != len(model):
        raise Failure(f"{path}: {len(words)} reads, where the pattern makes {len(model)}")
    for (_, word, row, written, expected), (number, *found, read) in zip(model, words):
        if found != [word, row, written]:
            raise Failure(f"{path}: line {number} holds word {found[0]} row {found[1]} written as {found[2]}, "
                          f"where the pattern writes word {word} row {row} as {written}")
        if read != expected:
            raise Failure(f"first word that differs is word {word} row {row}, read as {read} in {path} "
                          f"and as {expected} by the model")


def read_back(model, path):
    for _, word, row, written, read in model:
        if read != written:
            raise Failure(f"the model reads word {word} row {row} as {read} where {written} was written ({path})")


def main(arguments):
    if len(arguments) not in (1, 2) or not all(arguments):
        print("usage: model_words.py MODEL_WORDS [WORDS]")
        return 2
    try:
        model = reads(arguments[0])
        if len(arguments) == 2:
            compare(model, reads(arguments[1]), arguments[1])
        read_back(model, arguments[0])
    except Failure as failure:
        print(f"model check: {failure}")
        return 1
    if len(arguments) == 2:
        print(f"model check: the model agrees with all {len(model)} words of {arguments[1]} "
              f"and reads back what was written")
    else:
        print(f"model check: the model reads back all {len(model)} words of the pattern")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
