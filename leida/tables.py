"""Commented CSV tables."""

import math
from pathlib import Path


def rows(path, error, missing):
    """Numbered field lists of every line that is neither blank nor a comment."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as reason:
        raise error(f"{path}: not a text table ({reason.reason})") from None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text and not text.startswith("#"):
            yield number, text, [field.strip() for field in text.split(",")]


def finite(path, number, name, field, error):
    """One field as a finite float."""
    try:
        value = float(field)
    except ValueError:
        raise error(f"{path}:{number}: {name} {field!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{path}:{number}: {name} {field!r} is not finite")
    return value
