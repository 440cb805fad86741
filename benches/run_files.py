import os
from pathlib import Path


class Failure(Exception):
    pass


def run_folder(script, arguments):
    """The run folder of a post script, from its one argument or from SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise Failure(f"usage: {script} [RUN_FOLDER], or SIGNOFF_DIR set to the run folder")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise Failure("no run folder: give it as the argument or set SIGNOFF_DIR")
    if not Path(folder).is_dir():
        raise Failure(f"{folder}: no such run folder")
    return Path(folder)


def read_text(path):
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise Failure(f"{path}: cannot read it ({error.strerror})") from None
