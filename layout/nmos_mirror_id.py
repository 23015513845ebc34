"""Interdigitated sg13_hv nmos 1:4 mirror test cell."""

import sys

from porcell.patterns import interdigitated, with_dummies
from porcell.primitives import current_mirror

CELL = "nmos_mirror_id"


def build(path=f"build/gds/{CELL}.gds"):
    pattern = with_dummies(interdigitated((1, 4)))
    cell = current_mirror(CELL, "nmos", (1, 4), pattern, finger_w=6.0, finger_l=4.0, rail="VSS")
    return cell.write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
