"""Plots of the bandgap's supply rejection, supply step and power-up for its design note.

Reads the tables that the `trimmed`, `supply_step` and `startup` benches leave in the folder of
the last `signoff run signoff/bandgap.toml`, and writes doc/bandgap_supply.png.
Needs matplotlib: python blocks/bandgap/studies/plots.py
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from blocks.bandgap.bench import STEP_HOLD_US, STEP_UP_US, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
RUN = ROOT / "build" / "signoff" / "bandgap" / "spec"
OUT = ROOT / "doc" / "bandgap_supply.png"
CORNERS = ("tt", "slow_cold", "fast_hot")
STEP_WINDOW_US = 3


def table(path, names):
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run signoff run signoff/bandgap.toml first")
    return read_table(path.read_text(), names)


def main() -> int:
    figure, (rejection, step, startup) = plt.subplots(1, 3, figsize=(13, 3.8))
    for corner in CORNERS:
        psrr = table(RUN / "trimmed" / corner / "trimmed_psrr.txt", ["frequency", "gain"])
        rejection.semilogx(psrr["frequency"], -20 * np.log10(psrr["gain"]), label=corner)
        wave = table(RUN / "supply_step" / corner / "supply_step.txt", ["time", "v(vref)"])
        times = wave["time"] * 1e6 - STEP_UP_US
        window = (times > -0.5) & (times < STEP_WINDOW_US)
        before = wave["v(vref)"][times < 0][-1]
        step.plot(times[window], (wave["v(vref)"][window] - before) * 1e3, label=corner)
        ramp = table(RUN / "startup" / f"{corner}_ramp_us_1" / "startup.txt", ["time", "v(vref)"])
        startup.plot(ramp["time"] * 1e6, ramp["v(vref)"], label=corner)
    rejection.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    rejection.axvline(10e6, color="grey", linestyle=":", linewidth=0.8)
    rejection.set(xlabel="frequency, Hz", ylabel="rejection, dB", title="Supply rejection, VDD to VREF")
    step.set(xlabel=f"time after the 100 mV up step, us (down step at {STEP_HOLD_US} us)",
             ylabel="VREF change, mV", title="Supply step, 10 ns edge")
    startup.axhline(1.30, color="grey", linestyle="--", linewidth=0.8)
    startup.set(xlabel="time, us", ylabel="VREF, V", title="Power-up, 1 us supply ramp", xlim=(0, 25))
    for axes in (rejection, step, startup):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT, dpi=90)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
