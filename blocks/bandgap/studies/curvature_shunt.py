"""Bow of VREF by hand calculation, with a resistor from one diode group's top to VSS drawing VBE/R3.

The plan names a VBE/R current, from the same rppd array, as the bandgap's curvature correction.
This study puts it across the A group or across the B group of the core and reports the bow that
is left once the best straight line is taken out, at code 16 and tt. Runs outside CI:
python blocks/bandgap/studies/curvature_shunt.py
"""

import math
import sys

import numpy as np

from blocks.bandgap import hand

TEMPS_C = np.arange(0.0, 105.1, 5.0)
SLOPES_V_PER_K = np.linspace(-3e-4, 3e-4, 6001)
SHUNT_LENGTHS_UM = (40000.0, 20000.0, 12000.0)


def bow_mv(values):
    """Spread of VREF about the best straight line over temperature, in mV."""
    return 1e3 * min(np.ptp(values - slope * (TEMPS_C - 27)) for slope in SLOPES_V_PER_K)


def main() -> int:
    sizes = hand.design_sizes()
    hbt, rppd = hand.kit_cards()
    print("| R3 | across | VREF at 27 C, V | bow, mV |")
    print("|---|---|---|---|")
    cases = [(0.0, "none")] + [(length, group) for group in ("A", "B") for length in SHUNT_LENGTHS_UM]
    for length, group in cases:
        values = []
        for temp in TEMPS_C:
            shunt = rppd.ohm(length, hand.RATIO_WIDTH_UM, temp) if length else math.inf
            shunts = {"A": {"shunt_a_ohm": shunt}, "B": {"shunt_b_ohm": shunt}}.get(group, {})
            values.append(hand.core(sizes, hbt, rppd, temp_c=temp, **shunts)["vref"])
        values = np.array(values)
        label = f"rppd 1 x {length:g} um" if length else "none"
        print(f"| {label} | {group} | {float(np.interp(27, TEMPS_C, values)):.4f} | {bow_mv(values):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
