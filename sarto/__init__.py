"""Sarto: stick diagrams compacted into SKY130 standard cells on row templates."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BuildError(Exception):
    """A build input is wrong; the message names the file and line."""


def kit_file(relative, what, error=BuildError):
    """A file of the sky130A kit under $PDK_ROOT; raises error when it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    return path


def read_text(path, what, error):
    """The text of an input file; raises error naming the file, as "PATH: WHAT not found" or
    "PATH: cannot read the WHAT (reason)"."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: cannot read the {what} ({failure})") from None


def read_toml(path, what, error, shown=None):
    """The table of a TOML input file; raises error as read_text does, or as
    "PATH: WHAT is not valid TOML (reason)". shown, where given, names the file in place of path."""
    shown = shown or path
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{shown}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{shown}: cannot read the {what} ({failure})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{shown}: {what} is not valid TOML ({failure})") from None
