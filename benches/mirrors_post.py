"""Worst pmos output of the mirrors bench, sign kept."""

import os
import sys
from pathlib import Path

from porcell.figures import FigureError, read, worst_signed


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        values = read(log.read_text(), ["pmos_out1_error_pct", "pmos_out2_error_pct"])
    except (OSError, FigureError) as error:
        print(f"mirrors_post: {error}", file=sys.stderr)
        return 1
    print(f"pmos_ratio_error_pct = {worst_signed(values.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
