"""cap_cmim 1:2:4 common-centroid array test cell."""

import sys

from porcell.passives import cmim_array

CELL = "cmim_array"


def build(path=f"build/gds/{CELL}.gds"):
    cell = cmim_array(CELL, ratio=(1, 2, 4), w=10.0, l=10.0)
    return cell.write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
