"""Worst group of each passive array in the passives bench, sign kept."""

import os
import sys
from pathlib import Path

from porcell.figures import FigureError, read, worst_signed

ARRAYS = {
    "rppd_ratio_error_pct": ["rppd_b_error_pct", "rppd_c_error_pct"],
    "cmim_ratio_error_pct": ["cmim_b_error_pct", "cmim_c_error_pct"],
}


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        values = read(log.read_text(), [name for names in ARRAYS.values() for name in names])
    except (OSError, FigureError) as error:
        print(f"passives_post: {error}", file=sys.stderr)
        return 1
    for figure, names in ARRAYS.items():
        print(f"{figure} = {worst_signed(values[name] for name in names):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
