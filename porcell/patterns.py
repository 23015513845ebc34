"""Placement patterns: rows of unit letters, 'D' for a dummy, '/' between rows."""

import math
import numbers
from collections import Counter
from fractions import Fraction

DUMMY = "D"
# Group letters in the order of a ratio's parts; the dummy's letter is no group's
GROUP_LETTERS = [chr(code) for code in range(ord("A"), ord("Z") + 1) if chr(code) != DUMMY]


class PatternError(ValueError):
    pass


def _is_whole(value) -> bool:
    return (not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)
            and int(value) == value)


def _whole(value, what: str) -> int:
    if not _is_whole(value):
        raise PatternError(f"{what} is {value!r}, not a whole number")
    return int(value)


def _check_parts(ratio) -> tuple:
    """The ratio's parts, each a positive whole number."""
    parts = tuple(ratio) if isinstance(ratio, (tuple, list)) else ()
    if not parts or not all(_is_whole(part) and part >= 1 for part in parts):
        raise PatternError(f"ratio {ratio!r} must be positive whole numbers")
    return tuple(int(part) for part in parts)


def parse(pattern: str) -> list:
    """Split a pattern into rows of letters, refusing anything irregular."""
    if not isinstance(pattern, str) or not pattern.strip():
        raise PatternError("empty placement pattern")
    rows = [row.strip() for row in pattern.split("/")]
    for row in rows:
        if not row:
            raise PatternError(f"pattern {pattern!r} has an empty row")
        bad = [letter for letter in row if not ("A" <= letter <= "Z")]
        if bad:
            raise PatternError(f"pattern {pattern!r} holds {''.join(bad)!r}; use capital letters")
    if len({len(row) for row in rows}) != 1:
        raise PatternError(f"rows of pattern {pattern!r} differ in length")
    return rows


def groups(pattern: str) -> list:
    """Device letters in order of first appearance, dummies left out."""
    seen = []
    for letter in "".join(parse(pattern)):
        if letter != DUMMY and letter not in seen:
            seen.append(letter)
    return seen


def counts(pattern: str) -> Counter:
    return Counter(letter for letter in "".join(parse(pattern)) if letter != DUMMY)


def centroid(pattern: str, letter: str) -> tuple:
    """Centroid of a group in slot units, as exact fractions (column, row)."""
    places = [(column, row)
              for row, text in enumerate(parse(pattern))
              for column, found in enumerate(text) if found == letter]
    if not places:
        raise PatternError(f"group {letter} is not in pattern {pattern!r}")
    return (Fraction(sum(c for c, _ in places), len(places)),
            Fraction(sum(r for _, r in places), len(places)))


def centre(pattern: str) -> tuple:
    rows = parse(pattern)
    return Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2)


def check_ratio(pattern: str, ratio) -> None:
    """The pattern holds the groups A, B, ... in exactly the given unit ratio."""
    ratio = _check_parts(ratio)
    found = counts(pattern)
    letters = GROUP_LETTERS[:len(ratio)]
    if set(found) != set(letters):
        raise PatternError(f"pattern {pattern!r} holds groups {sorted(found)}, expected {letters}")
    scale = Fraction(found["A"], ratio[0])
    for letter, part in zip(letters, ratio):
        if Fraction(found[letter], part) != scale:
            raise PatternError(f"pattern {pattern!r} cannot hold the ratio {':'.join(map(str, ratio))}")


def check_centroid(pattern: str) -> None:
    """Every group, dummies included, is centred on the array."""
    middle = centre(pattern)
    for letter in groups(pattern) + ([DUMMY] if DUMMY in pattern else []):
        if centroid(pattern, letter) != middle:
            raise PatternError(f"group {letter} of pattern {pattern!r} is off the array centre")


def with_dummies(pattern: str, count: int = 1) -> str:
    count = _whole(count, "dummy count")
    if count < 0:
        raise PatternError("dummy count must not be negative")
    return "/".join(DUMMY * count + row + DUMMY * count for row in parse(pattern))


def _letters(ratio) -> list:
    if len(ratio) > len(GROUP_LETTERS):
        raise PatternError("too many groups")
    return GROUP_LETTERS[:len(ratio)]


def _spread(units: dict, length: int) -> str:
    """Place units along a row so that each group is spread evenly."""
    slots = []
    for letter, number in units.items():
        for index in range(number):
            slots.append(((index + 0.5) / number, letter))
    slots.sort()
    text = "".join(letter for _, letter in slots)
    assert len(text) == length
    return text


def interdigitated(ratio) -> str:
    """One mirror-symmetric row; at most one group may have an odd unit count."""
    ratio = _check_parts(ratio)
    letters = _letters(ratio)
    odd = [letter for letter, part in zip(letters, ratio) if part % 2]
    if len(odd) > 1:
        raise PatternError(f"ratio {ratio} has several odd groups, which no symmetric row can centre")
    half = {letter: part // 2 for letter, part in zip(letters, ratio) if part // 2}
    left = _spread(half, sum(half.values())) if half else ""
    row = left[::-1] + "".join(odd) + left
    check_ratio(row, ratio)
    check_centroid(row)
    return row


def common_centroid(ratio, rows: int = 2) -> str:
    """Two rows, the second the first turned by 180 degrees about the array centre."""
    if _whole(rows, "rows") != 2:
        raise PatternError(f"common-centroid patterns are made in two rows, not {rows}")
    ratio = _check_parts(ratio)
    letters = _letters(ratio)
    if any(part % 2 for part in ratio):
        raise PatternError(f"ratio {ratio} needs an even unit count in every group for two rows")
    first = _spread({letter: part // 2 for letter, part in zip(letters, ratio)}, sum(ratio) // 2)
    pattern = f"{first}/{first[::-1]}"
    check_ratio(pattern, ratio)
    check_centroid(pattern)
    return pattern


def centred_block(rows: int, columns: int, inner_rows: int, inner_columns: int) -> str:
    """A core of B units with a block of A units on its centre."""
    rows, columns = _whole(rows, "rows"), _whole(columns, "columns")
    inner_rows, inner_columns = _whole(inner_rows, "inner_rows"), _whole(inner_columns, "inner_columns")
    if inner_rows > rows or inner_columns > columns or min(rows, columns, inner_rows, inner_columns) < 1:
        raise PatternError(f"an {inner_rows} x {inner_columns} block does not fit a {rows} x {columns} core")
    if (rows - inner_rows) % 2 or (columns - inner_columns) % 2:
        raise PatternError(f"an {inner_rows} x {inner_columns} block cannot sit on the centre "
                           f"of a {rows} x {columns} core")
    top, left = (rows - inner_rows) // 2, (columns - inner_columns) // 2
    lines = []
    for row in range(rows):
        lines.append("".join(
            "A" if top <= row < top + inner_rows and left <= column < left + inner_columns else "B"
            for column in range(columns)))
    return "/".join(lines)


def with_dummy_ring(pattern: str) -> str:
    """The pattern inside a ring of dummy units."""
    rows = parse(pattern)
    edge = DUMMY * (len(rows[0]) + 2)
    return "/".join([edge] + [DUMMY + row + DUMMY for row in rows] + [edge])
