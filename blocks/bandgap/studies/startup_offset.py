"""Bandgap start-up with an offset in series with the amplifier input, on the schematic.

Second review of the plan, case 2: an adverse offset must not hold the loop at a low
operating point. Runs outside CI: python blocks/bandgap/studies/startup_offset.py

An offset of 6 mV moves VREF by about 70 mV, past what the trim corrects, so each case
settles to its own operating point at code 16. That point must be the upper one.
"""

import re
import subprocess
import sys
from pathlib import Path

from blocks.bandgap.bench import OPERATING_POINT, read_table, settle_us, with_offset
from porcell.sizing import kit_models, spice_init

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
RUNS = ROOT / "build" / "studies" / "bandgap_startup_offset"
CORNERS = {"tt": (("tt",), 3.3, 27), "slow_cold": (("ss", "wcs", "wcs", "wcs"), 3.0, 0),
           "fast_hot": (("ff", "bcs", "bcs", "bcs"), 3.6, 105)}
OFFSETS_MV = (6.0, -6.0)
RAMPS_US = (1, 100)
AFTER_RAMP_US = 60
CODE = 16
UPPER_POINT_V = 1.0
HELD_V = 0.55
RELEASE_US = 1


def deck(netlist, corner, ramp_us, start):
    """The deck of one case; start "dc" gives the operating point alone, on a DC supply."""
    models, vdd, temp = CORNERS[corner]
    trims = "\n".join(f"Btrim{bit} trim{bit} 0 v = v(vdd) * {(CODE >> bit) & 1}" for bit in range(5))
    supply = f"dc {vdd} pwl(0 0 {ramp_us}u {vdd})" if start == "ramp" else f"dc {vdd}"
    # A switch holds VREF until the release, and the transient starts from the held state
    initial = "\n".join([f"Vhold hold 0 {HELD_V}", f"Vrelease release 0 dc 0 pwl(0 1 {RELEASE_US}u 1 {RELEASE_US + 0.01}u 0)",
                         "Shold vref hold release 0 hold_switch",
                         ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]) if start == "held" else ""
    # The operating point runs in a deck of its own: where ngspice falls back on a transient to
    # find it, it takes the sources at time zero, the ramp at 0 V and the switch closed.
    if start == "dc":
        analysis = ["op", "let vref_dc = v(vref)", "print vref_dc"]
    else:
        analysis = [f"tran 10n {ramp_us + AFTER_RAMP_US}u 0 20n", "wrdata wave.txt v(vref)"]
    return "\n".join([
        f"Start-up with offset, {corner}", *kit_models(*models), f".temp {temp}", netlist,
        f"Vdd vdd 0 {supply}", trims, "Vbias1 bias1 0 1.0", "Vbias2 bias2 0 1.0",
        "xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 bias1 bias2 bandgap", initial,
        ".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames", *analysis, ".endc", ".end", ""])


def run(name, text):
    """The log of one deck's run, or None where ngspice failed."""
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return None if result.returncode else log


def operating_point(name, text):
    log = run(name, text)
    match = log and re.search(r"^vref_dc\s*=\s*(\S+)", log, re.M)
    return float(match.group(1)) if match else None


def wave(name, text):
    if run(name, text) is None or not (RUNS / name / "wave.txt").is_file():
        return None
    return read_table((RUNS / name / "wave.txt").read_text(), ["time", "v(vref)"])


def main() -> int:
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing; run make netlists")
    netlist = NETLIST.read_text()
    failed = 0
    print("| corner | offset, mV | start | DC VREF, V | end VREF, V | peak VREF, V | settle, us |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for offset in OFFSETS_MV:
            shifted = with_offset(netlist, offset)
            dc = operating_point(f"{corner}_{offset:+g}mV_dc", deck(shifted, corner, 0, "dc"))
            cases = [("ramp", ramp) for ramp in RAMPS_US] + [("held", RELEASE_US)]
            for start, ramp in cases:
                name = f"{corner}_{offset:+g}mV_{start}{ramp if start == 'ramp' else ''}"
                label = f"{ramp} us ramp" if start == "ramp" else f"from {HELD_V} V"
                found = wave(name, deck(shifted, corner, ramp, start))
                if dc is None or found is None:
                    failed += 1
                    print(f"| {corner} | {offset:+g} | {label} | ngspice failed, see the logs under {RUNS} | | | |")
                    continue
                if start == "held" and abs(found["v(vref)"][0] - HELD_V) > 1e-3:
                    failed += 1
                    print(f"| {corner} | {offset:+g} | {label} | the hold did not take, VREF starts at "
                          f"{found['v(vref)'][0]:.4f} V | | | |")
                    continue
                end = found["v(vref)"][-1]
                settled = abs(end - dc) <= 0.005 * dc and dc >= UPPER_POINT_V
                settle = settle_us(found["time"], found["v(vref)"], dc, ramp * 1e-6) if settled else float("nan")
                failed += not (settled and settle <= 20)
                print(f"| {corner} | {offset:+g} | {label} | {dc:.4f} | {end:.4f} | {found['v(vref)'].max():.4f} | "
                      f"{settle:.2f} |")
    print(f"{failed} of {len(CORNERS) * len(OFFSETS_MV) * 3} cases failed to simulate, missed 20 us or ended off the upper DC point")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
