"""Figures that an ngspice run printed as 'name = number' lines."""
import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def number(name, word):
    """A printed figure as a float; a word that is no number, or an infinite or missing value, fails."""
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{name} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {word}")
    return value


def read_values(text, names):
    """The value of each name; a name missing, printed twice with different values, or not a number fails."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        value = number(name, word)
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found
