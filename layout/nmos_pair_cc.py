"""Common-centroid sg13_hv nmos differential pair test cell, ABBA/BAAB."""

import sys

from porcell.patterns import with_dummies
from porcell.primitives import differential_pair

CELL = "nmos_pair_cc"


def build(path=f"build/gds/{CELL}.gds"):
    pattern = with_dummies("ABBA/BAAB")
    cell = differential_pair(CELL, "nmos", pattern, finger_w=4.0, finger_l=2.0, bulk="VSS")
    return cell.write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
