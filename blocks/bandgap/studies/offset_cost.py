"""Cost of an amplifier offset inserted into the bandgap's extraction, and the start-up figures of
the two ways of inserting it.

Runs outside CI, after a signoff run has extracted the block:
python blocks/bandgap/studies/offset_cost.py [--workers N] [--netlist EXTRACTED]. A copy of the
extracted netlist keeps the study apart from a later signoff run, which empties its folder. The
report goes to offset_cost.md beside this file.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from blocks.bandgap import bench
from porcell.figures import FigureError, read
from porcell.sizing import kit_models, spice_init

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SIGNED_OFF = ROOT / "build" / "signoff" / "bandgap" / "netlists" / "bandgap.spice"
RUNS = ROOT / "build" / "studies" / "bandgap_offset_cost"
EXTRACTED = RUNS / "bandgap.spice"
REPORT = HERE / "offset_cost.md"
COMMAND = "python blocks/bandgap/studies/offset_cost.py"

# The transients of the first table: a start-up at tt from a 1 us ramp, at the code that the
# trim picks there without an offset
CODE = 14
RAMP_US = 1
STOP_US = 15
OFFSET_MV = 6
COUNTERS = {"Transient iterations": "iterations", "Transient timepoints": "points",
            "Accepted timepoints": "accepted", "Rejected timepoints": "rejected"}

# Each case: what it is, its netlist edit, its threshold shift, its options line
MECHANISM = {
    "extraction": ("the extraction as signoff gives it", None, 0, "klu"),
    "source_na": ("0 V in series with the gates on NA", ("A", 0), 0, "klu"),
    "source_nb": ("0 V in series with the gates on NB", ("B", 0), 0, "klu"),
    "source_na_abstol": ("0 V on NA, abstol 1e-10 in place of 1e-12", ("A", 0), 0, "klu abstol=1e-10"),
    "source_na_sparse": ("0 V on NA, the Sparse solver in place of KLU", ("A", 0), 0, "sparse"),
    "source_na_offset": (f"{OFFSET_MV} mV in series with the gates on NA", ("A", OFFSET_MV), 0, "klu"),
    "threshold_offset": (f"{OFFSET_MV} mV on the threshold of the input device", None, OFFSET_MV, "klu"),
}

# The slow ramp at the code the trim picks without an offset and at the code it picks with +6 mV,
# each with and without the offset on the threshold, its steps as the start-up bench sets them
SLOW_RAMP_US = 100
SLOW_STOP_US = SLOW_RAMP_US + bench.AFTER_RAMP_US
SLOW_MAX_STEP_NS = max(bench.MAX_STEP_NS, bench.MAX_STEP_OF_RAMP * SLOW_RAMP_US * 1e3)
SLOW = {(code, threshold_mv): f"code {code}, {'+6 mV on the threshold' if threshold_mv else 'no offset'}"
        for code in (CODE, 0) for threshold_mv in (0, OFFSET_MV)}


def header(folder: Path, options: str) -> Path:
    path = folder / "header.spice"
    path.write_text("\n".join([*kit_models("tt"), f".option seed=1 {options}", ".temp 27", ".param vdd=3.3", ""]))
    return path


def children_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def mechanism_case(name):
    """Newton iterations, time points and processor time of one fast start-up."""
    _, edit, threshold_mv, options = MECHANISM[name]
    return name, transient(RUNS / "mechanism" / name, edit, threshold_mv, options, CODE, RAMP_US, STOP_US,
                           bench.MAX_STEP_NS)


def slow_case(case):
    """The same for a slow start-up at a code."""
    code, threshold_mv = case
    return case, transient(RUNS / "slow" / f"code{code}_{threshold_mv:+g}", None, threshold_mv, "klu", code,
                           SLOW_RAMP_US, SLOW_STOP_US, SLOW_MAX_STEP_NS)


def transient(folder, edit, threshold_mv, options, code, ramp_us, stop_us, max_step_ns):
    """Newton iterations, time points, processor time and the last VREF of one start-up transient,
    or what stopped it."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = EXTRACTED.read_text()
    if edit:
        netlist = bench.with_offset(netlist, edit[1], side=edit[0])
    (folder / "bandgap.spice").write_text(netlist)
    shift = bench.offset_control(netlist, threshold_mv) if threshold_mv else ""
    (folder / ".spiceinit").write_text(spice_init())
    deck = "\n".join([
        f"Offset cost, {folder.name}", f".include {header(folder, options)}", ".include bandgap.spice",
        f"Vdd vdd 0 dc {{vdd}} pwl(0 0 {ramp_us}u {{vdd}})", f"Vcode code 0 dc {code}", bench._trim_sources(),
        "Vibias1 ibias1 0 1.0", "Vibias2 ibias2 0 1.0",
        "xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 bandgap",
        ".control", bench.OPERATING_POINT, shift, f"tran 10n {stop_us}u 0 {max_step_ns:g}n", "rusage all",
        "let vref_end_v = v(vref)[length(v(vref)) - 1]", "print vref_end_v", ".endc", ".end", ""])
    (folder / "run.sp").write_text(deck)
    start = children_cpu_s()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    cpu_s = children_cpu_s() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode or bench.NGSPICE_ERROR.search(log):
        return f"ngspice failed, see {folder / 'run.log'}"
    found = counted(log)
    if isinstance(found, str):
        return f"{found} in {folder / 'run.log'}"
    return {**found, "cpu_s": cpu_s}


def counted(log: str):
    """ngspice's counts of a transient and the last VREF from its log, or what is missing."""
    found = {}
    for label, key in COUNTERS.items():
        match = re.search(rf"^{label} = (\d+)\s*$", log, re.M)
        if not match:
            return f"no count '{label}'"
        found[key] = int(match.group(1))
    if found["points"] != found["accepted"] + found["rejected"]:
        return "the accepted and rejected time points do not add up"
    try:
        found["vref_end_v"] = read(log, ["vref_end_v"])["vref_end_v"]
    except FigureError as error:
        return str(error)
    return found


def startup_case(case):
    """The start-up bench's figures with the offset inserted one way or the other, and its processor time."""
    method, offset_mv = case
    folder = RUNS / "startup" / f"{method}_{offset_mv:+g}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(header(folder, "klu")), SIGNOFF_NETLIST=str(EXTRACTED),
                      SIGNOFF_DIR=str(folder), SIGNOFF_RAMP_US=str(RAMP_US), SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3")
    start = children_cpu_s()
    try:
        run = bench.Run("offset_cost")
        if method == "source":
            shifted = folder / "bandgap_offset.spice"
            shifted.write_text(bench.with_offset(EXTRACTED.read_text(), offset_mv))
            run.netlist = shifted
        elif method == "threshold":
            run.preamble = bench.offset_control(EXTRACTED.read_text(), offset_mv)
        figures = bench.bench_startup(run)
    except (bench.BenchError, bench.trim.TrimError, FigureError, OSError) as error:
        return case, str(error)
    return case, {**figures, "cpu_s": children_cpu_s() - start}


def transient_rows(results, labels, stop_us):
    lines = ["| case | Newton iterations | time points | accepted | rejected | iterations a point |"
             f" processor s | VREF at {stop_us} us, V |", "|---|---|---|---|---|---|---|---|"]
    for name, found in results.items():
        what = labels[name]
        if isinstance(found, str):
            lines.append(f"| {what} | failed: {found} | | | | | | |")
            continue
        lines.append(f"| {what} | {found['iterations']} | {found['points']} | {found['accepted']} |"
                     f" {found['rejected']} | {found['iterations'] / found['points']:.1f} | {found['cpu_s']:.0f} |"
                     f" {found['vref_end_v']:.6f} |")
    return lines


def startup_rows(results):
    lines = ["| offset | inserted as | code | settle, us | VREF peak, V | processor s |", "|---|---|---|---|---|---|"]
    for (method, offset_mv), found in results.items():
        label = "none" if method == "none" else f"{offset_mv:+g} mV"
        if isinstance(found, str):
            lines.append(f"| {label} | {method} | failed: {found} | | | |")
            continue
        lines.append(f"| {label} | {method} | {found['code']} | {found['settle_us']:.3f} |"
                     f" {found['vref_peak_v']:.4f} | {found['cpu_s']:.0f} |")
    return lines


def main(argv) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlist", type=Path, default=SIGNED_OFF)
    options = parser.parse_args(argv)
    if not options.netlist.is_file():
        print(f"{options.netlist} is missing; signoff run signoff/bandgap.toml --only lvs,pex writes it", file=sys.stderr)
        return 1
    RUNS.mkdir(parents=True, exist_ok=True)
    EXTRACTED.write_text(options.netlist.read_text())
    cases = [("none", 0)] + [(method, sign * OFFSET_MV) for sign in (1, -1) for method in ("threshold", "source")]
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        mechanism = dict(pool.map(mechanism_case, MECHANISM))
        slow = dict(pool.map(slow_case, SLOW))
        startups = dict(pool.map(startup_case, cases))
    lines = [
        "# Cost of an amplifier offset on the bandgap's extraction",
        "",
        f"Made by `{COMMAND}` on a copy of the extraction of a `signoff run signoff/bandgap.toml`, at tt, one thread a run with KLU unless "
        "a row says otherwise. Processor times are those of each ngspice run, measured by the study "
        "while other runs shared the machine.",
        "",
        "## Where the iterations go",
        "",
        f"A start-up transient of {STOP_US} us from a {RAMP_US} us supply ramp at code {CODE}, each time "
        f"step at most {bench.MAX_STEP_NS} ns.",
        "",
        *transient_rows(mechanism, {name: case[0] for name, case in MECHANISM.items()}, STOP_US),
        "",
        "## The slow ramp at the trim's codes",
        "",
        f"A start-up transient of {SLOW_STOP_US} us from a {SLOW_RAMP_US} us supply ramp, each time step at most "
        f"{SLOW_MAX_STEP_NS:g} ns, at the code that the trim picks at tt without an offset and at the code that "
        f"it picks with +{OFFSET_MV} mV.",
        "",
        *transient_rows(slow, SLOW, SLOW_STOP_US),
        "",
        "## The start-up bench with an offset",
        "",
        f"The bench `startup` at tt with a {RAMP_US} us ramp, its trim search run with the offset in place.",
        "",
        *startup_rows(startups),
        "",
    ]
    REPORT.write_text("\n".join(lines))
    print(f"wrote {REPORT}")
    failed = [name for name, found in [*mechanism.items(), *slow.items(), *startups.items()] if isinstance(found, str)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
