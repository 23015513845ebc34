"""Figures printed by ngspice benches as 'name = number'."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
NAMED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=")


class FigureError(ValueError):
    pass


def read(text: str, names) -> dict:
    """The last value printed under each name; a missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        named = NAMED.match(line)
        match = LINE.match(line)
        if named and named.group(1) in names and not match:
            raise FigureError(f"{named.group(1)} is printed without a single value: {line.strip()!r}")
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FigureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise FigureError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"no value printed for {', '.join(missing)}")
    return found


def worst_signed(values) -> float:
    """The value of largest magnitude, sign kept; the first wins a tie."""
    values = list(values)
    if not values:
        raise FigureError("no values to pick a worst from")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst
