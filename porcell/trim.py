"""A binary trim: the code a tester would choose from a sweep of every code, and its margin."""

import math

CODES = 32
CENTRE = 16


class TrimError(ValueError):
    pass


def read_sweep(text: str) -> list:
    """VREF at codes 0 to 31 from a wrdata table of the code sweep (a header, then code and VREF a row)."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TrimError("the code sweep wrote nothing")
    header, rows = lines[0], lines[1:]
    if len(header) != 2:
        raise TrimError(f"the code sweep's header is not two columns: {' '.join(header)!r}")
    if len(rows) != CODES:
        raise TrimError(f"the code sweep has {len(rows)} rows, not {CODES}")
    values = []
    for expected, row in enumerate(rows):
        if len(row) != 2:
            raise TrimError(f"row {expected} of the code sweep is not two columns: {' '.join(row)!r}")
        try:
            code, vref = float(row[0]), float(row[1])
        except ValueError:
            raise TrimError(f"row {expected} of the code sweep is not numbers: {' '.join(row)!r}") from None
        if not math.isfinite(vref):
            raise TrimError(f"VREF at code {expected} is {vref}")
        if abs(code - expected) > 1e-6:
            raise TrimError(f"row {expected} of the code sweep is at code {row[0]}")
        values.append(vref)
    return values


def nearest_code(values, target: float) -> int:
    """The code whose VREF lies nearest the target.

    A tie goes to the code nearer the centre, which leaves more range for drift; between two codes
    equally near the centre, to the lower one.
    """
    values = list(values)
    if len(values) != CODES:
        raise TrimError(f"{len(values)} values of VREF, not {CODES}")
    for code, value in enumerate(values):
        if not math.isfinite(value):
            raise TrimError(f"VREF at code {code} is {value}")
    return min(range(CODES), key=lambda code: (abs(values[code] - target), abs(code - CENTRE), code))


def margin(code: int) -> int:
    """Steps between the code and the nearer end of the range."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return min(code, CODES - 1 - code)
