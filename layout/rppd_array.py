"""rppd 1:4:4 interleaved array test cell."""

import sys

from porcell.passives import rppd_array

CELL = "rppd_array"


def build(path=f"build/gds/{CELL}.gds"):
    cell = rppd_array(CELL, ratio=(1, 4, 4), w=1.0, l=10.0)
    return cell.write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
