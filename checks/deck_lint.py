#!/usr/bin/env python3
import re
import sys

CACE_TOKEN = re.compile(r"CACE(\{[^}\s]{0,40}\}?|\[[^\]\s]{0,40}\]?)")
# Strip from a semicolon anywhere or from a dollar standing alone, as ngspice does, and no more,
# so that $ROOT and $&name in .control stay whole
INLINE_COMMENT = re.compile(r";|(?:^|[\s,])\$(?=\s|$)")
BRACED = r"\{(?:[^{}]|\{[^{}]*\})*\}"
QUOTED = re.compile(BRACED + r"|'[^']*'|\"[^\"]*\"")
SOURCE_TOKEN = re.compile(BRACED + r"|'[^']*'|[(),=]|[^\s(),={}']+(?:" + BRACED + ")?")
NAME_TOKEN = re.compile(r"[(),=]|[^\s(),=]+")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)[a-z]*", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(" + BRACED + r"|'[^']*'|[^\s,]+)")
WORD = re.compile(r"[A-Za-z_]\w*")
KEYWORD = re.compile(r"([^\s=(]*)(.*)", re.DOTALL)
QUOTE_LIMIT = 60

OPTION_CARDS = {".option", ".options", ".opt"}
OPTION_COMMANDS = {"option", "options", "opt", "set"}
# Positions of the voltage levels among each waveform's arguments; PWL takes every second value
LEVELS = {"pulse": slice(0, 2), "pwl": slice(1, None, 2), "sin": slice(0, 2), "sine": slice(0, 2),
          "exp": slice(0, 2)}


def brief(text):
    text = " ".join(text.split())
    return text if len(text) <= QUOTE_LIMIT else text[:QUOTE_LIMIT - 3] + "..."


def is_zero(text):
    match = NUMBER.fullmatch(text.strip())
    return bool(match) and float(match.group(1)) == 0


def is_value(token):
    return token[0] in "{'" or bool(NUMBER.fullmatch(token))


def names(text, assigned):
    """Names that a parameter, option or set line defines, outside braces, quotes and parentheses."""
    tokens = NAME_TOKEN.findall(QUOTED.sub(" ", text))
    found = set()
    depth = 0
    for index, token in enumerate(tokens):
        if token == "(":
            depth += 1
        elif token == ")":
            depth = max(depth - 1, 0)
        elif token not in ",=" and depth == 0:
            after = tokens[index + 1] if index + 1 < len(tokens) else ""
            before = tokens[index - 1] if index else ""
            if before != "=" and (after == "=" or not assigned):
                found.add(token.lower())
    return found


def cards(lines):
    """Join continuation lines and give each card as [first line number, text, inside .control]."""
    result = []
    control = False
    for number, line in enumerate(lines[1:], 2):
        comment = INLINE_COMMENT.search(line)
        text = (line[:comment.start()] if comment else line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if result:
                result[-1][1] += " " + text[1:].strip()
            continue
        keyword = text.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        else:
            result.append([number, text, control])
    return result


def derived_from_vdd(deck_cards):
    """Parameters whose expressions lead back to vdd."""
    expressions = {}
    for _, text, control in deck_cards:
        keyword, rest = KEYWORD.match(text).groups()
        if not control and keyword.lower() == ".param":
            for name, expression in ASSIGNMENT.findall(rest):
                expressions[name.lower()] = {word.lower() for word in WORD.findall(expression)}
    derived = {"vdd"}
    grown = True
    while grown:
        grown = False
        for name, words in expressions.items():
            if name not in derived and words & derived:
                derived.add(name)
                grown = True
    return derived


def arguments(tokens, start):
    """The arguments of a waveform, in parentheses or bare, without name=value settings."""
    if start < len(tokens) and tokens[start] == "(":
        depth = 0
        inner = []
        end = start
        while end < len(tokens):
            token = tokens[end]
            end += 1
            depth += (token == "(") - (token == ")")
            if depth == 0:
                break
            if token not in "(),":
                inner.append(token)
        values = []
        index = 0
        while index < len(inner):
            if index + 1 < len(inner) and inner[index + 1] == "=":
                index += 3
                continue
            values.append(inner[index])
            index += 1
        return values, end
    end = start
    while end < len(tokens) and (tokens[end] == "," or is_value(tokens[end])):
        end += 1
    return [token for token in tokens[start:end] if token != ","], end


def source_levels(tokens):
    """The voltage levels of a source as (level, waveform or None for the DC value)."""
    levels = []
    index = 0
    keyword_seen = False
    while index < len(tokens):
        token = tokens[index]
        key = token.lower()
        index += 1
        if key == "dc":
            keyword_seen = True
            if index < len(tokens) and tokens[index] == "=":
                index += 1
            if index < len(tokens) and is_value(tokens[index]):
                levels.append((tokens[index], None))
                index += 1
        elif key in LEVELS:
            keyword_seen = True
            values, index = arguments(tokens, index)
            levels.extend((value, token.upper()) for value in values[LEVELS[key]])
        elif is_value(token):
            if not keyword_seen:
                levels.append((token, None))
                keyword_seen = True
        elif token not in "(),=":
            keyword_seen = True
    return levels


def check_source(text, derived):
    fields = text.split(None, 3)
    if len(fields) < 4:
        return None
    name = fields[0]
    bad = []
    for level, waveform in source_levels(SOURCE_TOKEN.findall(fields[3])):
        where = f" in {waveform}" if waveform else ""
        if CACE_TOKEN.search(level):
            continue
        if level[0] in "{'":
            body = level[1:-1]
            if is_zero(body) or {word.lower() for word in WORD.findall(body)} & derived:
                continue
            bad.append(f"holds {brief(level)}{where}, an expression without vdd, instead of {{vdd}}")
        elif not is_value(level):
            bad.append(f"holds {brief(level)}{where} instead of {{vdd}}")
        elif not is_zero(level):
            bad.append(f"holds the literal value {brief(level)}{where} instead of {{vdd}}")
    if not bad:
        return None
    more = f", {len(bad)} levels in all" if len(bad) > 1 else ""
    return f"source {name} {bad[0]}{more}"


def check_card(text, control, derived):
    keyword, rest = KEYWORD.match(text).groups()
    keyword = keyword.lower()
    quote = f'"{brief(text)}"'
    inside = " in .control" if control else ""
    if keyword == ".temp":
        return f"forbidden {quote}{inside}, the sign-off sets the temperature"
    if keyword == ".lib":
        return f"forbidden {quote}{inside}, the sign-off supplies the corner models"
    if keyword == ".param" and "vdd" in names(rest, assigned=True):
        return f"forbidden {quote}{inside}, the sign-off supplies .param vdd"
    if keyword in OPTION_CARDS and "temp" in names(rest, assigned=False):
        return f"forbidden {quote}{inside}, the sign-off sets the temperature"
    if control and keyword in OPTION_COMMANDS and "temp" in names(rest, assigned=False):
        return f"forbidden {quote} in .control, the sign-off sets the temperature"
    if control and keyword == "alterparam" and "vdd" in names(rest, assigned=True):
        return f"forbidden {quote} in .control, the sign-off supplies .param vdd"
    if not control and keyword.startswith("v"):
        return check_source(text, derived)
    return None


def lint(path):
    try:
        with open(path, "rb") as deck:
            data = deck.read()
    except OSError as error:
        return [(0, f"cannot read the deck: {error.strerror or error}")]
    if not data:
        return [(1, "no title line, the deck is empty")]
    lines = [line.rstrip("\r") for line in data.decode("utf-8", errors="replace").split("\n")]
    findings = []
    if not lines[0].strip():
        findings.append((1, "no title line, line 1 is blank"))

    # CACE TOKENS, comments and title included
    for number, line in enumerate(lines, 1):
        for token in CACE_TOKEN.finditer(line):
            findings.append((number, f'forbidden CACE token "{token.group()}", the deck must be plain ngspice'))

    # CARDS
    deck_cards = cards(lines)
    derived = derived_from_vdd(deck_cards)
    for number, text, control in deck_cards:
        message = check_card(text, control, derived)
        if message:
            findings.append((number, message))
    return sorted(findings, key=lambda finding: finding[0])


def main(paths):
    if not paths:
        print("usage: deck_lint.py DECK...", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        findings = lint(path)
        for number, message in findings:
            print(f"{path}:{number}: {message}")
        if not findings:
            print(f"deck lint: {path} clean")
        failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
