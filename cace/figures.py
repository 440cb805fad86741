#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
from signoff_config import ConfigurationError, load  # noqa: E402

CONFIGURATION = ROOT / "signoff/sram.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN_LOG = "run.log"
POST_LOG = "post.log"


class Failure(Exception):
    pass


def post_command(bench):
    """The post script that the sign-off runs after each run of the bench, or None."""
    try:
        benches = load(CONFIGURATION, ROOT).get("bench", [])
    except ConfigurationError as error:
        raise Failure(str(error)) from None
    found = [entry for entry in benches if entry.get("name") == bench]
    if len(found) != 1:
        raise Failure(f"{CONFIGURATION} holds {len(found)} benches named {bench}, not one")
    return found[0].get("post")


def run_post(command, folder):
    """Run the post script as the sign-off does, from the project's root with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / POST_LOG).write_text(done.stdout)
    if done.returncode != 0:
        raise Failure(f"the post script '{command}' exited with status {done.returncode}, see {folder / POST_LOG}")


def printed(paths):
    """Every 'name = value' line of the logs, as {name: [(value as printed, log)]}."""
    found = {}
    for path in paths:
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise Failure(f"{path}: cannot read it ({error.strerror})") from None
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found.setdefault(match.group(1).lower(), []).append((match.group(2), path.name))
    return found


def figure(found, name, logs):
    entries = found.get(name.lower())
    if not entries:
        raise Failure(f"no line '{name} = number' in {' or '.join(logs)}")
    values = {value for value, _ in entries}
    if len(values) > 1:
        raise Failure(f"{name} printed {len(entries)} times with different values, where the .data file holds one")
    value, log = entries[0]
    if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
        raise Failure(f"{name} holds {value!r} in {log}, not a finite number")
    return value


def main(arguments):
    if len(arguments) < 3:
        print("usage: figures.py BENCH DATA_FILE NAME...", file=sys.stderr)
        return 2
    bench, data, names = arguments[0], Path(arguments[1]), arguments[2:]
    folder = Path.cwd()
    try:
        logs = [folder / RUN_LOG]
        command = post_command(bench)
        if command:
            run_post(command, folder)
            logs.append(folder / POST_LOG)
        found = printed(logs)
        values = [figure(found, name, [log.name for log in logs]) for name in names]
    except Failure as failure:
        print(f"figures: {bench}: {failure}", file=sys.stderr)
        return 1
    data.write_text(" ".join(values) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
