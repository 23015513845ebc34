"""Supply current of the bandgap at power-up and when settled, on the schematic, and the least
widths of its VDD and VSS rails under the kit's current-density limits.

Runs outside CI: python blocks/bandgap/studies/supply_peak.py. The report goes to supply_peak.md
beside this file.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks.bandgap import bench
from porcell.figures import FigureError, read
from porcell.sizing import kit_models, spice_init

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
RUNS = ROOT / "build" / "studies" / "bandgap_supply_peak"
REPORT = HERE / "supply_peak.md"
COMMAND = "python blocks/bandgap/studies/supply_peak.py"

# Models, supply and temperature of the sign-off run's corners
CORNERS = {"tt": (("tt",), 3.3, 27), "slow_cold": (("ss", "wcs", "wcs", "wcs"), 3.0, 0),
           "fast_hot": (("ff", "bcs", "bcs", "bcs"), 3.6, 105)}
SEED = 1
RAMPS_US = (1, 100)
FINE_STEP_NS = 2
SUPPLY = "supply_a"
INVERTER = "inverter_a"
BIAS = "bias_a"
INVERTER_DEVICES = ("XMYP", "XMYN")
HAND_CORNER, HAND_RAMP_US = "tt", 1
AGREEMENT = 0.3

# Rail of the IR-drop limit
RAIL_LENGTH_UM = 300
RAIL_DROP_V = 0.010
# The kit's sheet resistances hold at 300 K
SHEET_REFERENCE_C = 26.85


@dataclass(frozen=True)
class Metal:
    name: str
    min_width_um: float
    limit_ma_per_um: float
    # Limit of a whole line up to narrow_width_um, 0 where the kit gives none
    narrow_limit_ma: float
    narrow_width_um: float
    sheet_max_mohm: float
    sheet_tc_per_k: float


# From the kit's process specification, sections 2.13 and 2.15, and its layout rules, sections
# 5.16, 5.17 and 5.22
METALS = (Metal("Metal1", 0.16, 1.0, 0.36, 0.36, 135, 3400e-6),
          *(Metal(f"Metal{level}", 0.20, 2.0, 0.6, 0.3, 103, 3500e-6) for level in range(2, 6)),
          Metal("TopMetal1", 1.64, 15.0, 0.0, 0.0, 21, 3700e-6))


# Plain computations

def supply_figures(text: str, stop_s: float) -> dict:
    """Largest magnitude of the supply current with its sign and time, the largest current drawn
    and its time, and the mean over the transient, from a wrdata table of time and supply_a."""
    table = bench.read_table(text, ["time", SUPPLY])
    times, current = table["time"], table[SUPPLY]
    if len(times) < 2 or not np.all(np.diff(times) > 0):
        raise bench.BenchError("the table's time does not rise steadily over two or more points")
    if not (math.isfinite(stop_s) and stop_s > 0):
        raise bench.BenchError(f"the transient's stop is {stop_s} s")
    if times[-1] < stop_s * (1 - 1e-6):
        raise bench.BenchError(f"the transient stopped at {times[-1] * 1e6:g} us of {stop_s * 1e6:g} us")
    peak = int(np.argmax(np.abs(current)))
    drawn = int(np.argmax(current))
    return {"peak_a": float(current[peak]), "peak_s": float(times[peak]), "drawn_a": float(current[drawn]),
            "drawn_s": float(times[drawn]), "average_a": float(np.trapezoid(current, times) / (times[-1] - times[0]))}


def largest(rows, key: str = "peak_a") -> dict:
    """The row whose figure has the largest magnitude; the first of equal ones."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to choose from")
    values = [row[key] for row in rows]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"a {key} is not a finite number")
    return rows[int(np.argmax(np.abs(values)))]


def sheet_ohm(metal: Metal, temp_c: float) -> float:
    return metal.sheet_max_mohm * 1e-3 * (1 + metal.sheet_tc_per_k * (temp_c - SHEET_REFERENCE_C))


def electromigration_width_um(metal: Metal, current_a: float) -> float:
    """Least width whose current-density limit carries the current."""
    if not (math.isfinite(current_a) and current_a >= 0):
        raise ValueError(f"the current is {current_a} A")
    current_ma = current_a * 1e3
    # A current given at the limit in A lands a rounding above it in mA
    if current_ma <= metal.narrow_limit_ma * (1 + 1e-9):
        return metal.min_width_um
    return max(metal.min_width_um, current_ma / metal.limit_ma_per_um)


def rail_widths(metal: Metal, dc_a: float, peak_a: float, temp_c: float,
                length_um: float = RAIL_LENGTH_UM, drop_v: float = RAIL_DROP_V) -> dict:
    """Width of a rail on the metal under each limit; the widest of them is the least width."""
    if not (math.isfinite(length_um) and length_um > 0 and math.isfinite(drop_v) and drop_v > 0):
        raise ValueError(f"the rail is {length_um} um long for a drop of {drop_v} V")
    if not math.isfinite(temp_c):
        raise ValueError(f"the temperature is {temp_c} C")
    peak_a = abs(peak_a)
    return {"minimum width": metal.min_width_um,
            "DC electromigration": electromigration_width_um(metal, abs(dc_a)),
            "peak against the DC limit": electromigration_width_um(metal, peak_a),
            "peak IR drop": peak_a * sheet_ohm(metal, temp_c) * length_um / drop_v}


def deciding(widths: dict):
    """The limit of the widest width, and that width; the first of equal ones."""
    name = max(widths, key=lambda limit: widths[limit])
    return name, widths[name]


# ngspice runs

def header(folder: Path, corner: str) -> Path:
    models, vdd, temp = CORNERS[corner]
    path = folder / "header.spice"
    path.write_text("\n".join([f"* {corner}", *kit_models(*models), f".option seed={SEED}", f".temp {temp}",
                               f".param vdd={vdd}"]) + "\n")
    return path


def ramp(run: bench.Run, code: int, ramp_us: float, step_ns: float) -> dict:
    """Supply current over the start-up bench's ramp and the time after it."""
    name = f"ramp_{ramp_us:g}us_step_{step_ns:g}ns"
    stop_us = ramp_us + bench.AFTER_RAMP_US
    run.simulate(name, code, f"""
save all @n.xdut.xmyp.nsg13_hv_pmos[ids]
tran 10n {stop_us:g}u 0 {step_ns:g}n
let {SUPPLY} = -i(vdd)
let {INVERTER} = abs(@n.xdut.xmyp.nsg13_hv_pmos[ids])
let {BIAS} = -i(vibias1) - i(vibias2)
wrdata {name}.txt {SUPPLY} {INVERTER} {BIAS} v(xdut.gate)
""", supply=f"dc {{vdd}} pwl(0 0 {ramp_us:g}u {{vdd}})")
    path = run.folder / f"{name}.txt"
    if not path.is_file():
        raise bench.BenchError(f"ngspice wrote no {path}")
    text = path.read_text()
    figures = supply_figures(text, stop_us * 1e-6)
    table = bench.read_table(text, ["time", INVERTER, BIAS, "v(xdut.gate)"])
    figures["inverter_at_drawn_a"] = float(np.interp(figures["drawn_s"], table["time"], table[INVERTER]))
    figures["gate_at_drawn_v"] = float(np.interp(figures["drawn_s"], table["time"], table["v(xdut.gate)"]))
    figures["bias_at_peak_a"] = float(np.interp(figures["peak_s"], table["time"], table[BIAS]))
    return figures


def simulate(corner: str):
    """The trim code, the settled supply current and the figures of each ramp at one corner, or
    the error that stopped them."""
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(header(folder, corner)), SIGNOFF_NETLIST=str(NETLIST),
                      SIGNOFF_DIR=str(folder))
    try:
        run = bench.Run("supply_peak")
        code, _, _ = bench.search(run)
        # The operating point on a DC supply, in a run of its own, as bench_startup solves it
        log = run.simulate("supply_dc", code, "op\nlet supply_ua = -1e6 * i(vdd)\nprint supply_ua", supply="dc {vdd}")
        settled = read(log, ["supply_ua"])["supply_ua"] * 1e-6
        ramps = {ramp_us: ramp(run, code, ramp_us, bench.MAX_STEP_NS) for ramp_us in RAMPS_US}
        fine = ramp(run, code, min(RAMPS_US), FINE_STEP_NS)
    except (bench.BenchError, bench.trim.TrimError, FigureError, OSError) as error:
        return corner, str(error)
    return corner, {"code": code, "settled_a": settled, "ramps": ramps, "fine": fine}


def inverter_crowbar_a(folder: Path) -> float:
    """Largest current through the start-up inverter alone, its input swept over the tt supply."""
    netlist = NETLIST.read_text()
    devices = []
    for name in INVERTER_DEVICES:
        found = re.findall(rf"^{name} .*$", netlist, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"{len(found)} devices {name} in {NETLIST}")
        devices.append(found[0])
    models, vdd, temp = CORNERS[HAND_CORNER]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    (folder / "inverter.sp").write_text("\n".join([
        "Start-up inverter alone", *kit_models(*models), f".option seed={SEED}", f".temp {temp}", *devices,
        f"Vsupply VDD 0 {vdd}", "Vground VSS 0 0", "Vinput X 0 0",
        ".control", f"dc vinput 0 {vdd} 0.005", "let crowbar_a = vecmax(-i(vsupply))", "print crowbar_a",
        ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "inverter.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "inverter.log").write_text(log)
    if result.returncode or bench.NGSPICE_ERROR.search(log):
        raise bench.BenchError(f"ngspice failed, see {folder / 'inverter.log'}")
    return read(log, ["crowbar_a"])["crowbar_a"]


# Report

def corner_rows(results):
    lines = ["| corner | ramp | peak, mA | at, us | from the bias sources then, mA | largest draw, mA | at, us |"
             " average, uA | settled, uA |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in results.items():
        if isinstance(figures, str):
            lines.append(f"| {corner} | failed | | | | | | | |")
            continue
        for ramp_us, row in figures["ramps"].items():
            lines.append(f"| {corner} | {ramp_us} us | {row['peak_a'] * 1e3:.4f} | {row['peak_s'] * 1e6:.3f} |"
                         f" {row['bias_at_peak_a'] * 1e3:.4f} | {row['drawn_a'] * 1e3:.4f} |"
                         f" {row['drawn_s'] * 1e6:.3f} | {row['average_a'] * 1e6:.2f} |"
                         f" {figures['settled_a'] * 1e6:.2f} |")
    return lines


def rail_rows(dc_a, peak_a, temp_c):
    lines = [f"| metal | DC limit, mA/um | narrow lines | sheet resistance, mOhm/sq at 300 K and {temp_c:g} C |"
             f" width for DC, um | for the peak against the DC limit, um | for {RAIL_DROP_V * 1e3:g} mV over"
             f" {RAIL_LENGTH_UM} um, um | least width, um | decided by |", "|---|---|---|---|---|---|---|---|---|"]
    for metal in METALS:
        widths = rail_widths(metal, dc_a, peak_a, temp_c)
        limit, width = deciding(widths)
        narrow = (f"{metal.narrow_limit_ma:g} mA up to {metal.narrow_width_um:g} um" if metal.narrow_limit_ma
                  else "none")
        sheet = f"{metal.sheet_max_mohm:g}, {sheet_ohm(metal, temp_c) * 1e3:.0f}"
        lines.append(f"| {metal.name} | {metal.limit_ma_per_um:g} | {narrow} | {sheet} |"
                     f" {widths['DC electromigration']:.2f} | {widths['peak against the DC limit']:.2f} |"
                     f" {widths['peak IR drop']:.2f} | {width:.2f} | {limit} |")
    return lines


def main() -> int:
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing; run make netlists")
    RUNS.mkdir(parents=True, exist_ok=True)
    # One ngspice per worker, so three at most
    with ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = dict(pool.map(simulate, CORNERS))
    failed = [f"{corner}: {figures}" for corner, figures in results.items() if isinstance(figures, str)]
    passed = {corner: figures for corner, figures in results.items() if not isinstance(figures, str)}

    lines = ["# Supply current of the bandgap at power-up", "",
             f"Made by `{COMMAND}` on the schematic netlist build/netlist/bandgap.spice, with its runs under "
             "build/studies/bandgap_supply_peak.", "",
             "## Design", "",
             "The VDD and VSS rails of the bandgap's layout, the Metal1 substrate ring and the Metal2 to Metal5 "
             "straps, must carry the block's settled current and its peak at power-up. This study measures both "
             "on the start-up bench's deck at each corner of the sign-off run, at the code of that run's trim "
             "search, and sizes the rails from them. The block's current from VDD returns through VSS, less "
             "what the bias outputs carry, so the widths serve both rails.", "",
             "## Supply current", "",
             "Each run ramps VDD from 0 V to the corner's supply in 1 us or 100 us and runs 60 us on, as "
             "`bench_startup` does. The TRIM inputs follow the supply and the bias outputs are held at 1.0 V. "
             "The peak is the VDD source's current of largest magnitude, positive where the block draws current, "
             "and the largest draw is the largest positive current. The average runs over the whole transient, "
             "and the settled current is the operating point on a DC supply.", ""]
    lines += corner_rows(results)
    lines += ["", "The block draws its largest current just after the 1 us ramp and within the 100 us ramp, "
              "while the start-up acts. A negative peak at 0 us is the bench's own. While VDD is still at 0 V, "
              "the sources that hold the bias outputs at 1.0 V drive current through the bias legs XMLEG1 and "
              "XMLEG2 into VDD, as the column of the bias sources' current shows. Bias loads that only sink "
              "current would not drive it, but the rails below are sized on the larger figure all the same."]

    if passed:
        lines += ["", "| corner | code | largest draw of the 1 us ramp at a 20 ns step, mA | "
                  f"at a {FINE_STEP_NS} ns step, mA |", "|---|---|---|---|"]
        for corner, figures in passed.items():
            coarse, fine = figures["ramps"][min(RAMPS_US)]["drawn_a"], figures["fine"]["drawn_a"]
            lines.append(f"| {corner} | {figures['code']} | {coarse * 1e3:.4f} | {fine * 1e3:.4f} |")
        lines += ["", "The table above keeps the start-up bench's maximum step of 20 ns. This one reruns the 1 us "
                  f"ramp at {FINE_STEP_NS} ns to show how much of the draw the coarser step misses."]

    if HAND_CORNER in passed:
        figures = passed[HAND_CORNER]
        row = figures["ramps"][HAND_RAMP_US]
        _, vdd, temp = CORNERS[HAND_CORNER]
        try:
            crowbar = inverter_crowbar_a(RUNS / "inverter")
        except (bench.BenchError, FigureError, OSError) as error:
            failed.append(f"hand check: {error}")
            crowbar = None
        if crowbar is not None:
            hand = crowbar + figures["settled_a"]
            ratio = hand / row["drawn_a"]
            lines += ["", "## Hand check of the peak", "",
                      f"At the largest draw of the {HAND_CORNER} run with the {HAND_RAMP_US} us ramp, the PMOS "
                      f"XMYP of the start-up's inverter carries {row['inverter_at_drawn_a'] * 1e6:.1f} uA, near "
                      "the inverter's largest crowbar current in the table below. The sense node X sits at the "
                      "inverter's threshold, both devices conduct, and their crowbar current makes most of the "
                      "peak. The start-up's pull-down works against the diode XMCL and holds the pass device's "
                      f"gate at {row['gate_at_drawn_v']:.2f} V, so the pass device's saturation current with its "
                      "gate at ground is no bound on the peak.", "",
                      "The hand figure is the inverter's largest crowbar current, with its two devices alone on "
                      f"the kit's {HAND_CORNER} model at {vdd} V and {temp} C and the input swept over the supply, "
                      f"plus the settled supply current at {HAND_CORNER}. It leaves out the pull-down's current and "
                      "the charging of the block's capacitances. The study fails where the hand figure and the "
                      f"simulated draw differ by more than {AGREEMENT:.0%}.", "",
                      "| figure | value |", "|---|---|",
                      f"| the inverter's largest crowbar current, alone | {crowbar * 1e6:.1f} uA |",
                      f"| settled supply current | {figures['settled_a'] * 1e6:.1f} uA |",
                      f"| hand peak, their sum | {hand * 1e6:.1f} uA |",
                      f"| simulated largest draw, {HAND_CORNER}, {HAND_RAMP_US} us ramp |"
                      f" {row['drawn_a'] * 1e6:.1f} uA |",
                      f"| XMYP's current at that moment | {row['inverter_at_drawn_a'] * 1e6:.1f} uA |",
                      f"| the pass device's gate at that moment | {row['gate_at_drawn_v']:.2f} V |",
                      f"| hand over simulated | {ratio:.2f} |"]
            if abs(ratio - 1) > AGREEMENT:
                failed.append(f"the hand peak is {ratio:.2f} times the simulated one")

    if passed:
        dc = max(figures["settled_a"] for figures in passed.values())
        peak = largest([row for figures in passed.values() for row in figures["ramps"].values()])["peak_a"]
        temp = max(CORNERS[corner][2] for corner in passed)
        lines += ["", "## Rail widths", "",
                  "The current-density limits are those of the kit's SG13G2 Process Specification, Rev. 1.2, "
                  "section 2.15, Maximum Current Densities. They hold for 11 years of operation at 105 C "
                  "(Attachment A, A.v). Narrow lines of Metal1 to Metal5 have a limit of their own for the whole "
                  "line. A contact carries 0.3 mA and a via of Via1 to Via4 0.4 mA, so one of each already "
                  "carries the peak. The kit gives no limit for short pulses, so the peak is also held to the DC "
                  "limit, which is the stricter reading.", "",
                  "The sheet resistances are the largest of the same document's section 2.13, Resistances, Line "
                  "Width Deltas, Temperature Coefficients, raised by their temperature coefficients from 300 K "
                  f"(Attachment A, A.af) to the hottest corner, {temp} C. The minimum widths are the rules M1.a, "
                  "Mn.a and TM1.a of the kit's SG13G2 Layout Rules, Rev. 0.4, sections 5.16, 5.17 and 5.22.", "",
                  f"The rails carry the largest settled current of the corners, {dc * 1e6:.1f} uA, and the "
                  f"largest peak magnitude of the first table, {abs(peak) * 1e3:.4f} mA. The IR drop is that of "
                  f"the whole peak along {RAIL_LENGTH_UM} um of one rail, held to {RAIL_DROP_V * 1e3:g} mV.", ""]
        lines += rail_rows(dc, peak, temp)

    lines += ["", f"{len(failed)} failures."]
    lines += [f"- {line}" for line in failed]
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
