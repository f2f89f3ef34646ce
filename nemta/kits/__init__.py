import os
import tomllib
from pathlib import Path

HERE = Path(__file__).parent


class KitError(ValueError):
    pass


def load(name):
    path = HERE / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in HERE.glob("*.toml")))
        raise KitError(f"no kit named {name!r} (known: {known})")
    with path.open("rb") as stream:
        kit = tomllib.load(stream)
    return kit


def expand(text):
    return os.path.expandvars(text)
