"""The bandgap's trimmed bench where the passives and the HBTs sit at opposite corners.

The specification's corners move rppd and npn13G2 together; DR-2 names the two crossings as the
worst tilt. Runs outside CI on the schematic: python blocks/bandgap/studies/crossings.py
"""

import os
import sys
import tempfile
from pathlib import Path

from blocks.bandgap import bench
from porcell.sizing import kit_models

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
RUNS = ROOT / "build" / "studies" / "bandgap_crossings"

# MOS corner, supply and temperature of each specification corner
CONDITIONS = {"tt": ("tt", 3.3, 27), "slow_cold": ("ss", 3.0, 0), "fast_hot": ("ff", 3.6, 105)}
CROSSINGS = {"res bcs, hbt wcs": ("bcs", "wcs"), "res wcs, hbt bcs": ("wcs", "bcs")}
TEMPCO_LIMIT_PPM = 16


def header(folder, process, passives, hbt, vdd, temp):
    lines = [f"* {process}, res and cap {passives}, hbt {hbt}", *kit_models(process, passives, passives, hbt),
             f".temp {temp}", f".param vdd={vdd}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main() -> int:
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing; run make netlists")
    RUNS.mkdir(parents=True, exist_ok=True)
    failed = 0
    print("| MOS corner, supply, temperature | crossing | code | margin, codes | VREF, V | box TC, ppm/K |"
          " untrimmed box TC, ppm/K |")
    print("|---|---|---|---|---|---|---|")
    for condition, (process, vdd, temp) in CONDITIONS.items():
        for crossing, (passives, hbt) in CROSSINGS.items():
            folder = Path(tempfile.mkdtemp(prefix=f"{condition}_{passives}_{hbt}_", dir=RUNS))
            os.environ["SIGNOFF_HEADER"] = str(header(folder, process, passives, hbt, vdd, temp))
            os.environ["SIGNOFF_NETLIST"] = str(NETLIST)
            os.environ["SIGNOFF_DIR"] = str(folder)
            # An empty seed marks a corner, where the trimmed bench also sweeps the centre code
            os.environ.update(SIGNOFF_SEED="", SIGNOFF_TEMP=str(temp))
            try:
                figures = bench.bench_trimmed(bench.Run("trimmed"))
            except (bench.BenchError, bench.trim.TrimError, ValueError) as error:
                failed += 1
                print(f"| {condition} | {crossing} | failed: {error} | | | | |")
                continue
            margin = figures["margin_codes"]
            failed += margin < 1 or figures["box_ppm"] > TEMPCO_LIMIT_PPM
            print(f"| {condition}, {vdd} V, {temp} C | {crossing} | {figures['code']} | {margin} |"
                  f" {figures['vref_v']:.4f} | {figures['box_ppm']:.2f} | {figures['untrimmed_box_ppm']:.2f} |")
    total = len(CONDITIONS) * len(CROSSINGS)
    print(f"{failed} of {total} crossings failed to run, ran out of trim or passed {TEMPCO_LIMIT_PPM} ppm/K")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
