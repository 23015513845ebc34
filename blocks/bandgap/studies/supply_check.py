"""Bandgap supply rejection and supply step, each measured a second way, on the schematic.

The `psrr` bench reads the least rejection from an AC analysis, and the `supply_step` bench
reads VREF's excursion from a transient. Here a sine on VDD at the frequency of least
rejection, in a transient, checks the first, and the step response computed from the AC
response checks the second. Runs outside CI: python blocks/bandgap/studies/supply_check.py
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from blocks.bandgap.bench import OPERATING_POINT, read_table, step_from_response, step_levels, worst_rejection
from porcell.sizing import kit_models, spice_init

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
RUNS = ROOT / "build" / "studies" / "bandgap_supply_check"
# Trim codes that the sign-off run's trim search chose at each corner
CORNERS = {"tt": (("tt",), 3.3, 27, 14), "slow_cold": (("ss", "wcs", "wcs", "wcs"), 3.0, 0, 13),
           "fast_hot": (("ff", "bcs", "bcs", "bcs"), 3.6, 105, 15)}
RIPPLE_V = 0.01
RIPPLE_CYCLES = 40
FITTED_CYCLES = 10
STEP_V = 0.1
EDGE_S = 10e-9
STEP_AT_S = 5e-6
STEP_WINDOW_S = 5e-6
AGREEMENT = 0.25


def deck(netlist, corner, supply, analysis, save):
    models, vdd, temp, code = CORNERS[corner]
    trims = "\n".join(f"Btrim{bit} trim{bit} 0 v = v(vdd) * {(code >> bit) & 1}" for bit in range(5))
    return "\n".join([
        f"Supply check, {corner}", *kit_models(*models), f".temp {temp}", netlist,
        f"Vdd vdd 0 {supply}", trims, "Vbias1 bias1 0 1.0", "Vbias2 bias2 0 1.0",
        "xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 bias1 bias2 bandgap",
        ".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames", analysis, f"wrdata out.txt {save}", ".endc", ".end", ""])


def run(name, text, names):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode or re.search(r"^\s*error\b|timestep too small", log, re.I | re.M):
        raise SystemExit(f"ngspice failed, see {folder}/run.log")
    return read_table((folder / "out.txt").read_text(), names), log


def amplitude(times, values, frequency):
    """Amplitude of the sine at the frequency, fitted by least squares with an offset and a slope."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 8 or not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the sine fit needs eight or more finite points of time and value")
    if not (np.isfinite(frequency) and frequency > 0) or (times[-1] - times[0]) * frequency < 1:
        raise ValueError("the sine fit needs a positive frequency and at least one whole period")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times), times - times.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def check(netlist, corner):
    _, vdd, _, _ = CORNERS[corner]
    ac, _ = run(f"{corner}_ac", deck(netlist, corner, f"dc {vdd} ac 1", "ac dec 50 1 100e6\n"
                                     "let gain_re = real(v(vref))\nlet gain_im = imag(v(vref))",
                                     "gain_re gain_im"), ["frequency", "gain_re", "gain_im"])
    frequencies = ac["frequency"]
    response = ac["gain_re"] + 1j * ac["gain_im"]
    worst_db, worst_hz = worst_rejection(frequencies, np.abs(response))

    # A sine at the frequency of least rejection
    period = 1 / worst_hz
    stop = RIPPLE_CYCLES * period
    sine, _ = run(f"{corner}_sine", deck(netlist, corner, f"dc {vdd} sin({vdd} {RIPPLE_V} {worst_hz:g})",
                                         f"tran {period / 200:g} {stop:g} 0 {period / 100:g}", "v(vref)"),
                  ["time", "v(vref)"])
    fitted = sine["time"] >= stop - FITTED_CYCLES * period
    sine_db = -20 * np.log10(amplitude(sine["time"][fitted], sine["v(vref)"][fitted], worst_hz) / RIPPLE_V)

    # The up step, in the transient and from the AC response
    low, high = step_levels(vdd)
    stop = STEP_AT_S + STEP_WINDOW_S
    supply = f"dc {low} pwl(0 {low} {STEP_AT_S:g} {low} {STEP_AT_S + EDGE_S:g} {high})"
    step, log = run(f"{corner}_step", deck(netlist, corner, supply,
                                           f"alter vdd dc = {high}\nop\nlet vref_high_v = v(vref)\nprint vref_high_v\n"
                                           f"tran 1n {stop:g} 0 5n", "v(vref)"), ["time", "v(vref)"])
    settled = float(re.search(r"^vref_high_v\s*=\s*(\S+)", log, re.M).group(1))
    after = step["time"] > STEP_AT_S
    transient_mv = float(np.abs(step["v(vref)"][after] - settled).max() * 1e3)
    times = np.linspace(EDGE_S / 4, STEP_WINDOW_S, 400)
    predicted = (high - low) * (step_from_response(frequencies, response, times, EDGE_S) - response[0].real)
    predicted_mv = float(np.abs(predicted).max() * 1e3)
    return worst_hz, worst_db, sine_db, transient_mv, predicted_mv


def main() -> int:
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing; run make netlists")
    netlist = NETLIST.read_text()
    failed = 0
    print("| corner | least rejection at | AC, dB | sine in a transient, dB | step, transient, mV | "
          "step from the AC response, mV |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        worst_hz, worst_db, sine_db, transient_mv, predicted_mv = check(netlist, corner)
        gain_ratio = 10 ** ((sine_db - worst_db) / 20)
        agree = abs(gain_ratio - 1) <= AGREEMENT and abs(predicted_mv / transient_mv - 1) <= AGREEMENT
        failed += not agree
        print(f"| {corner} | {worst_hz / 1e3:.0f} kHz | {worst_db:.2f} | {sine_db:.2f} | {transient_mv:.3f} | "
              f"{predicted_mv:.3f} |")
    print(f"{failed} of {len(CORNERS)} corners disagree by more than {AGREEMENT:.0%}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
