"""Sarto: stick diagrams compacted into SKY130 standard cells on row templates."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BuildError(Exception):
    """A build input is wrong; the message names the file and line."""
