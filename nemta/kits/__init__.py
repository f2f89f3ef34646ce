import copy
import functools
import os
import tomllib
from pathlib import Path

HERE = Path(__file__).parent


class KitError(ValueError):
    pass


@functools.lru_cache(maxsize=16)
def _read(path, stamp):
    with path.open("rb") as stream:
        return tomllib.load(stream)


def load(name):
    path = HERE / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in HERE.glob("*.toml")))
        raise KitError(f"no kit named {name!r} (known: {known})")
    return copy.deepcopy(_read(path, path.stat().st_mtime_ns))


def expand(text):
    return os.path.expandvars(text)
