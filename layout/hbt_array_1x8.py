"""npn13G2 1:8 array: one unit on the centre of a 3 x 3 core, a ring of 16 dummies."""

import sys

from porcell.patterns import centred_block, with_dummy_ring
from porcell.primitives import hbt_array

CELL = "hbt_array_1x8"


def build(path=f"build/gds/{CELL}.gds"):
    pattern = with_dummy_ring(centred_block(3, 3, 1, 1))
    return hbt_array(CELL, (1, 8), pattern).write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
