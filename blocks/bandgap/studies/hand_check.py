"""Hand figures of the bandgap beside the schematic's simulation, as a table for the design note.

Runs outside CI: python blocks/bandgap/studies/hand_check.py. tests/test_bandgap_hand.py holds the
same comparisons to their tolerances.
"""

import sys
import tempfile
from pathlib import Path

from blocks.bandgap import hand

ROOT = Path(__file__).resolve().parents[3]
RUNS = ROOT / "build" / "studies" / "bandgap_hand_check"
PMOS_THRESHOLD_V_UM = 4.5e-3
NMOS_THRESHOLD_V_UM = 7e-3
# Load referred to the input with gm of the load equal to that of the input device, its upper bound in weak inversion
LOAD_TO_INPUT_GM = 1.0
CORNERS = {"tt": (("tt",), 27), "slow_cold": (("ss", "wcs", "wcs", "wcs"), 0), "fast_hot": (("ff", "bcs", "bcs", "bcs"), 105)}
DIVIDER_VC_V = 0.7


def main() -> int:
    RUNS.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=RUNS))
    sizes = hand.design_sizes()
    hbt, rppd = hand.kit_cards()
    rows = []

    point = hand.simulate(folder, "tt")
    offset = point["v(xdut.na)"] - point["v(xdut.nb)"]
    core = hand.core(sizes, hbt, rppd, offset_v=offset)
    rows += [("VBE of the A group, mV", core["vbe_a"] * 1e3, point["v(xdut.na)"] * 1e3),
             ("delta VBE, mV", core["delta_vbe"] * 1e3, (point["v(xdut.na)"] - point["v(xdut.xcore.nq)"]) * 1e3),
             ("core node VC, V", core["node_c"], point["v(xdut.xcore.vc)"]),
             ("VREF at code 16, V", core["vref"], point["v(vref)"])]
    rows += [("R2/R1", core["r2"] / core["r1"], None), ("divider gain", core["gain"], None)]

    step = (hand.simulate(folder, "code17", 17)["v(vref)"] - hand.simulate(folder, "code15", 15)["v(vref)"]) / 2
    rows.append(("trim step at code 16, mV", hand.trim_step_v(sizes, hbt, rppd) * 1e3, step * 1e3))

    plus = hand.simulate(folder, "plus", offset_mv=1.0)
    minus = hand.simulate(folder, "minus", offset_mv=-1.0)
    gain = (plus["v(vref)"] - minus["v(vref)"]) / ((plus["v(xdut.na)"] - plus["v(xdut.nb)"])
                                                 - (minus["v(xdut.na)"] - minus["v(xdut.nb)"]))
    rows.append(("dVREF / d(V(NA) - V(NB))", hand.offset_gain(sizes, hbt, rppd), gain))

    for res, hbt_corner in (("wcs", "wcs"), ("bcs", "bcs"), ("wcs", "bcs"), ("bcs", "wcs")):
        shifted = hand.simulate(folder, f"{res}_{hbt_corner}", models=("tt", res, "typ", hbt_corner))
        corner_hbt, corner_rppd = hand.kit_cards(hbt_corner, res)
        calculated = hand.core(sizes, corner_hbt, corner_rppd)["vref"] - hand.core(sizes, hbt, rppd)["vref"]
        rows.append((f"VREF shift, res {res}, hbt {hbt_corner}, mV", calculated * 1e3,
                     (shifted["v(vref)"] - point["v(vref)"]) * 1e3))

    sigma_offset = hand.offset_sigma_v(sizes, PMOS_THRESHOLD_V_UM, NMOS_THRESHOLD_V_UM, LOAD_TO_INPUT_GM)
    sigma = hand.vref_sigma_v(sizes, hbt, rppd, sigma_offset)
    rows += [("amplifier offset sigma, mV", sigma_offset * 1e3, None),
             ("sigma VREF from the A group, mV", sigma["hbt_a"] * 1e3, None),
             ("sigma VREF from the B group, mV", sigma["hbt_b"] * 1e3, None),
             ("sigma VREF from the amplifier, mV", sigma["amplifier"] * 1e3, None),
             ("sigma VREF at code 16, mV", sigma["total"] * 1e3, None),
             ("tilt after trim per mV of V(NA) - V(NB), ppm/K", hand.tilt_ppm_per_k(sizes, hbt, rppd, 1e-3), None)]

    release = release_table(folder)
    print("| figure | hand | simulation |")
    print("|---|---|---|")
    for name, calculated, simulated in rows:
        shown = "" if simulated is None else f"{simulated:.4g}"
        print(f"| {name} | {calculated:.4g} | {shown} |")
    print()
    print(release)
    return 0


def release_table(folder):
    """Start-up threshold against the sensed copy of the pass current, and the second stage's current, at each corner."""
    lines = ["| corner | pass current, uA | sensed copy, uA | threshold, uA | divider alone at VC = 0.7 V, uA "
             "| second stage, uA |", "|---|---|---|---|---|---|"]
    devices = {"xmpass": "pmos", "xmsense": "pmos", "xmth": "nmos", "xmcl": "pmos"}
    control = "op\n" + "\n".join(f"let {name} = @n.xdut.{name}.nsg13_hv_{kind}[ids]\nprint {name}"
                                  for name, kind in devices.items())
    for corner, (models, temp) in CORNERS.items():
        figures = hand.simulate(folder, f"release_{corner}", temp=temp, models=models, control=control)
        process, res, _, hbt = models if len(models) == 4 else (models[0], "typ", "typ", "typ")
        _, rppd = hand.kit_cards(hbt, res)
        sizes = hand.design_sizes()
        # The sense device copies the pass device at w_leg / w_pass
        copy = sizes["w_leg"] / sizes["w_pass"]
        divider = DIVIDER_VC_V / hand.resistors(sizes, rppd, temp_c=temp)["bottom"]
        passing = abs(figures["xmpass"])
        lines.append(f"| {corner} | {passing * 1e6:.3g} | {passing * copy * 1e6:.3g} | {abs(figures['xmth']) * 1e6:.3g}"
                     f" | {divider * copy * 1e6:.3g} | {abs(figures['xmcl']) * 1e6:.3g} |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
