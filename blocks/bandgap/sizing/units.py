"""Even counts of rppd units for R1, R2, RTOP and RBOT against the sized lengths, on the trimmed
bench and a sweep of every trim code at the three corners of the sign-off run.

Runs outside CI: python blocks/bandgap/sizing/units.py [--workers N]. The table goes to units.md
beside this file.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from blocks.bandgap import bench, hand
from blocks.bandgap.circuit import spice
from porcell.sizing import kit_models

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
RUNS = ROOT / "build" / "sizing" / "units"
REPORT = HERE / "units.md"
COMMAND = "python blocks/bandgap/sizing/units.py"

# (R1, R2, RTOP, RBOT) in units: the counts first chosen, the nearest rounding of the lengths, and
# neighbours that move the PTAT weight or G the other way. SIZED stands for the sized lengths.
SIZED = "sized"
CANDIDATES = (SIZED, (8, 26, 14, 94), (8, 24, 14, 94), (8, 22, 16, 108), (8, 28, 12, 80), (8, 32, 12, 80))
COUNTS = ("r1_units", "r2_units", "rtop_units", "rbot_units")
# Models, supply and temperature of the sign-off run's corners
CORNERS = {"tt": (("tt",), 3.3, 27), "slow_cold": (("ss", "wcs", "wcs", "wcs"), 3.0, 0),
           "fast_hot": (("ff", "bcs", "bcs", "bcs"), 3.6, 105)}
SEED = 1


def name(candidate):
    return SIZED if candidate == SIZED else "_".join(str(count) for count in candidate)


def label(candidate):
    return "sized lengths" if candidate == SIZED else ", ".join(str(count) for count in candidate)


def mixed_box_ppm(temps, lower, upper, lower_v: float, upper_v: float) -> float:
    """Box TC of the mix of two temperature sweeps, at two neighbouring codes, that puts VREF on
    the target at 27 C. lower_v and upper_v are the trim search's VREF at the two codes, which
    each sweep must find again."""
    temps = np.asarray(temps, dtype=float)
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    if lower.shape != temps.shape or upper.shape != temps.shape:
        raise bench.BenchError("mixed box TC: the sweeps differ in length")
    if not (math.isfinite(lower_v) and math.isfinite(upper_v) and upper_v > lower_v):
        raise bench.BenchError(f"mixed box TC: the two codes give {lower_v} and {upper_v} V")
    for sweep, searched in ((lower, lower_v), (upper, upper_v)):
        found = float(np.interp(bench.TRIM_TEMP_C, temps, sweep))
        if not abs(found - searched) <= bench.REPEAT_TOLERANCE_V:
            raise bench.BenchError(f"mixed box TC: a sweep gives {found:.6f} V at {bench.TRIM_TEMP_C} C where the "
                                   f"trim search gave {searched:.6f} V")
    fraction = (bench.TARGET_VREF_V - lower_v) / (upper_v - lower_v)
    return bench.box_ppm(temps, lower + fraction * (upper - lower))


def continuous_box_ppm(run, values) -> float:
    """Box TC at the fraction of a code that puts VREF on the target at 27 C, from VREF at every
    code at 27 C. It takes the trim's step out of the box TC, so it shows what the counts leave:
    the bow and the slope that an error of G puts on VREF after the trim."""
    low = max(code for code in range(len(values) - 1) if values[code] <= bench.TARGET_VREF_V or code == 0)
    run.simulate("continuous", low, f"""
{bench.TEMPERATURE_SWEEP}
wrdata continuous_low.txt v(vref)
alter vcode dc = {low + 1}
{bench.TEMPERATURE_SWEEP}
wrdata continuous_high.txt v(vref)
""")
    lower = run.table("continuous_low.txt", ["temp-sweep", "v(vref)"])
    upper = run.table("continuous_high.txt", ["temp-sweep", "v(vref)"])
    return mixed_box_ppm(lower["temp-sweep"], lower["v(vref)"], upper["v(vref)"], values[low], values[low + 1])


def simulate(job):
    """trim, dc and tc figures of one candidate at one corner, or the error that stopped them."""
    candidate, corner = job
    models, vdd, temp = CORNERS[corner]
    folder = RUNS / name(candidate) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join([f"* {corner}", *kit_models(*models), f".option seed={SEED}",
                                                    f".temp {temp}", f".param vdd={vdd}"]) + "\n")
    # An empty seed marks a corner, where the trimmed bench also sweeps the centre code
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(RUNS / name(candidate) / "bandgap.spice"), SIGNOFF_DIR=str(folder),
                      SIGNOFF_SEED="", SIGNOFF_TEMP=str(temp))
    errors = (bench.BenchError, bench.trim.TrimError, ValueError, OSError)
    try:
        figures = bench.bench_trimmed(bench.Run("trimmed"))
        run = bench.Run("continuous")
        _, values, _ = bench.search(run)
        figures["vref_centre_v"] = values[bench.trim.CENTRE]
    except errors as error:
        return candidate, corner, str(error)
    try:
        figures["continuous_box_ppm"] = continuous_box_ppm(run, values)
    except errors as error:
        figures["continuous_box_ppm"] = str(error)
    return candidate, corner, figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    sizes = hand.design_sizes()
    _, rppd = hand.kit_cards()
    metrics = {}
    for candidate in CANDIDATES:
        folder = RUNS / name(candidate)
        folder.mkdir(parents=True, exist_ok=True)
        if candidate == SIZED:
            (folder / "bandgap.spice").write_text(spice(sizes, rounded=False))
            continue
        chosen = dict(sizes, **dict(zip(COUNTS, candidate)))
        metrics[candidate] = hand.rounding(chosen, rppd)
        (folder / "bandgap.spice").write_text(spice(chosen))
    jobs = [(candidate, corner) for candidate in CANDIDATES for corner in CORNERS]
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        results = {(candidate, corner): figures for candidate, corner, figures in pool.map(simulate, jobs)}

    lines = ["# Resistor units of the bandgap", "",
             f"Made by `{COMMAND} --workers {arguments.workers}` on the trim, dc and tc benches of the sign-off run,",
             "with the sized lengths of sizes.toml and parameters.toml against each candidate's counts.",
             "", "## Hand metric", "",
             "| R1, R2, RTOP, RBOT | R2/R1 against the sized ratio | G against the sized G | PTAT weight, codes |",
             "|---|---|---|---|"]
    for candidate in metrics:
        metric = metrics[candidate]
        lines.append(f"| {label(candidate)} | {metric['ratio']:+.2%} | {metric['gain']:+.2e} |"
                     f" {metric['weight_codes']:+.2f} |")
    lines += ["", "## Simulation", "",
              "| R1, R2, RTOP, RBOT | corner | code | margin | VREF at code 16, V | VREF, V | box TC, ppm/K |"
              " box TC without the trim's step, ppm/K | untrimmed box TC, ppm/K | supply, uA |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for candidate, corner in jobs:
        figures = results[(candidate, corner)]
        if isinstance(figures, str):
            failed.append(f"{label(candidate)} at {corner}: {figures}")
            lines.append(f"| {label(candidate)} | {corner} | failed | | | | | | | |")
            continue
        continuous = figures["continuous_box_ppm"]
        if isinstance(continuous, str):
            failed.append(f"{label(candidate)} at {corner}, box TC without the trim's step: {continuous}")
            continuous = "failed"
        else:
            continuous = f"{continuous:.2f}"
        lines.append(f"| {label(candidate)} | {corner} | {figures['code']} | {figures['margin_codes']} |"
                     f" {figures['vref_centre_v']:.4f} | {figures['vref_v']:.4f} | {figures['box_ppm']:.2f} |"
                     f" {continuous} | {figures['untrimmed_box_ppm']:.2f} | {figures['supply_ua']:.2f} |")
    lines += ["", f"{len(failed)} of {len(jobs)} runs failed. In each, ngspice ended an operating point on a false",
              "point, which the run caught where it must find the trim search's VREF again."]
    lines += [f"- {line}" for line in failed]
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
