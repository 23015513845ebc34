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


def searched_code(values: dict, target: float) -> int:
    """The code nearest the target from a search that evaluated only some codes.

    The codes must run without a gap and VREF must move one way over them, so that the nearest
    of them is the nearest of all codes once both its neighbours were evaluated or it lies at an
    end of the range. Ties go as in nearest_code.
    """
    if not values:
        raise TrimError("the search evaluated no code")
    codes = sorted(values)
    for code in codes:
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise TrimError(f"the search evaluated code {code!r}, outside 0 to {CODES - 1}")
        if not math.isfinite(values[code]):
            raise TrimError(f"VREF at code {code} is {values[code]}")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise TrimError(f"the searched codes {codes} leave a gap")
    steps = [values[code + 1] - values[code] for code in codes[:-1]]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TrimError(f"VREF does not move one way over codes {codes[0]} to {codes[-1]}")
    chosen = min(codes, key=lambda code: (abs(values[code] - target), abs(code - CENTRE), code))
    for neighbour in (chosen - 1, chosen + 1):
        if 0 <= neighbour < CODES and neighbour not in values:
            raise TrimError(f"code {chosen} lies nearest the target, but the search did not evaluate code {neighbour}")
    return chosen
