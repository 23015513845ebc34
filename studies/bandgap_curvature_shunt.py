"""Bow of VREF by hand with a resistor from one diode group's top to VSS, drawing VBE/R3.

The plan names a VBE/R current, from the same rppd array, as the bandgap's curvature correction.
This study puts it across the A group or across the B group of the core and reports the bow that
is left once the best straight line is taken out, at code 16 and tt. Runs outside CI:
python studies/bandgap_curvature_shunt.py
"""

import math
import sys

import numpy as np

from porcell import bandgap_hand as hand

TEMPS_C = np.arange(0.0, 105.1, 5.0)
SLOPES_V_PER_K = np.linspace(-3e-4, 3e-4, 6001)
SHUNT_LENGTHS_UM = (40000.0, 20000.0, 12000.0)
CODE = 16


def bisect(function, low, high, steps=200):
    """Root of an increasing function between low and high, on a log scale."""
    if function(low) >= 0 or function(high) <= 0:
        raise ValueError(f"no root between {low:.3g} and {high:.3g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def vref(sizes, hbt, rppd, temp_c, shunt_um, across):
    """VREF with R3 across the A group or the B group; the amplifier holds NA and NB equal, so
    both R2 carry one current."""
    r1 = rppd.ohm(sizes["r1_l"], hand.RATIO_WIDTH_UM, temp_c)
    r2 = rppd.ohm(sizes["r2_l"], hand.RATIO_WIDTH_UM, temp_c)
    top = rppd.ohm(sizes["rtop_l"], hand.RATIO_WIDTH_UM, temp_c)
    bottom = rppd.ohm(sizes["rbot_l"], hand.RATIO_WIDTH_UM, temp_c)
    common = hand.trim_ohm(sizes, rppd, CODE, temp_c)
    r3 = rppd.ohm(shunt_um, hand.RATIO_WIDTH_UM, temp_c) if shunt_um else math.inf

    def group_current(branch, units):
        # The group's own current, once R3 has taken VBE/R3 of the branch current
        if math.isinf(r3):
            return branch
        return bisect(lambda own: own + hand.vbe(hbt, own, units, temp_c) / r3 - branch, 1e-15, branch)

    def excess(branch):
        current_a = group_current(branch, hand.A_UNITS) if across == "A" else branch
        current_b = group_current(branch, hand.B_UNITS) if across == "B" else branch
        return (hand.vbe(hbt, current_a, hand.A_UNITS, temp_c) - hand.vbe(hbt, current_b, hand.B_UNITS, temp_c)
                - branch * r1)

    # The branch current carries the A group's share with R3 across it, so it starts above VBE/R3
    low = 1.05 * 0.8 / r3 if across == "A" and not math.isinf(r3) else 1e-7
    branch = bisect(lambda current: -excess(current), low, 9e-6)
    current_a = group_current(branch, hand.A_UNITS) if across == "A" else branch
    node_c = hand.vbe(hbt, current_a, hand.A_UNITS, temp_c) + branch * r2 + 2 * branch * common
    return node_c + top * (node_c / bottom + 2 * branch)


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
        try:
            values = np.array([vref(sizes, hbt, rppd, temp, length, group) for temp in TEMPS_C])
        except ValueError as error:
            print(f"| {length:g} um | {group} | no operating point: {error} | |")
            continue
        label = "none" if not length else f"rppd 1 x {length:g} um"
        print(f"| {label} | {group} | {float(np.interp(27, TEMPS_C, values)):.4f} | {bow_mv(values):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
