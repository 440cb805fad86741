import tomllib
from pathlib import Path


class ConfigurationError(Exception):
    pass


def read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigurationError(f"cannot read {path}: {error}") from None


def load(path, root):
    """A sign-off configuration with the files that it includes, whose lists add up as the sign-off reads them."""
    top = read(path)
    includes = top.pop("include", [])
    merged = {}
    for part in [includes] if isinstance(includes, str) else includes:
        merge(merged, read(Path(root) / part), part)
    merge(merged, top, path)
    return merged


def merge(into, part, source):
    for key, value in part.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        else:
            raise ConfigurationError(f"{source}: {key} is set a second time")
