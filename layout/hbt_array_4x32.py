"""npn13G2 4:32 array for the bandgap: four units on the centre of a 6 x 6 core, a ring of 28 dummies."""

import sys

from porcell.patterns import centred_block, with_dummy_ring
from porcell.primitives import hbt_array

CELL = "hbt_array_4x32"


def build(path=f"build/gds/{CELL}.gds"):
    pattern = with_dummy_ring(centred_block(6, 6, 2, 2))
    return hbt_array(CELL, (4, 32), pattern).write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
