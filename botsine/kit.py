"""Kit and sizes files."""

import os
import tomllib
from pathlib import Path

from . import KITS, ROOT, BotsineError


def load_kit(name):
    if name not in KITS:
        raise BotsineError(f"unknown kit {name!r}; this project serves {', '.join(KITS)}")
    path = ROOT / "kits" / f"{name}.toml"
    if not path.is_file():
        raise BotsineError(f"kit file {path} is missing")
    with open(path, "rb") as handle:
        try:
            kit = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise BotsineError(f"kit file {path} cannot be read: {error}") from None
    kit["models"]["library"] = os.path.expandvars(kit["models"]["library"])
    kit["spice"]["init"] = [os.path.expandvars(line) for line in kit["spice"]["init"]]
    return kit


def load_sizes(name, path=None):
    path = Path(path) if path else ROOT / "sizes" / f"{name}.toml"
    if not path.is_file():
        raise BotsineError(f"sizes file {path} is missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise BotsineError(f"sizes file {path} cannot be read: {error}") from None


def load_limits(kit):
    path = ROOT / kit["limits"]
    if not path.is_file():
        raise BotsineError(f"limits file {path} is missing")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corner_table(kit):
    """Corner name to its supply, temperature and bench parameters."""
    limits = load_limits(kit)
    return {corner["name"]: corner for corner in limits["corner"]}
