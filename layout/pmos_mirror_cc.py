"""Common-centroid sg13_hv pmos 1:1:2 mirror test cell in two rows."""

import sys

from porcell.patterns import common_centroid, with_dummies
from porcell.primitives import current_mirror

CELL = "pmos_mirror_cc"


def build(path=f"build/gds/{CELL}.gds"):
    pattern = with_dummies(common_centroid((2, 2, 4)))
    cell = current_mirror(CELL, "pmos", (1, 1, 2), pattern, finger_w=4.0, finger_l=2.0, rail="VDD")
    return cell.write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
