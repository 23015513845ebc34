"""Time of each bench run in a signoff build folder, from the times its run folders were written.

signoff writes a run's command line first (command.log.cmd) and its output last (command.log).
The span between the two is the run's wall time, which lies close to its processor time where no
more runs share the machine than it has cores. python -m porcell.run_times build/signoff/NAME
"""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

COMMAND = "command.log.cmd"
OUTPUT = "command.log"
TYPICAL = "tt"


class RunTimeError(ValueError):
    pass


@dataclass
class Bench:
    runs: dict

    @property
    def total_s(self) -> float:
        return sum(self.runs.values())

    @property
    def typical_s(self) -> dict:
        """The runs at the typical corner without mismatch, each ramp or offset apart."""
        return {name: seconds for name, seconds in self.runs.items()
                if name == TYPICAL or (name.startswith(TYPICAL + "_") and "sample" not in name)}


def run_seconds(folder: Path) -> float:
    command, output = folder / COMMAND, folder / OUTPUT
    for path in (command, output):
        if not path.is_file():
            raise RunTimeError(f"{path} is missing")
    seconds = output.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{output} is older than {command}")
    return seconds


def benches(build: Path) -> dict:
    """Each bench's runs and their seconds, keyed by the bench's folder within the build folder."""
    found = {}
    for command in sorted(build.rglob(COMMAND)):
        run = command.parent
        key = str(run.parent.relative_to(build))
        found.setdefault(key, Bench({})).runs[run.name] = run_seconds(run)
    if not found:
        raise RunTimeError(f"no bench run in {build}")
    return found


def check_seconds(build: Path) -> dict:
    """The seconds that signoff's report gives each check."""
    report = build / "report.json"
    if not report.is_file():
        raise RunTimeError(f"{report} is missing")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items() if "seconds" in check}
    except (ValueError, KeyError, TypeError) as error:
        raise RunTimeError(f"{report} does not give each check's seconds: {error}") from None


def table(build: Path) -> str:
    found = benches(build)
    lines = ["| bench | runs | seconds at tt, each run | seconds, all runs |", "|---|---|---|---|"]
    for key, bench in found.items():
        typical = ", ".join(f"{name} {seconds:.0f}" for name, seconds in sorted(bench.typical_s.items())) or "none"
        lines.append(f"| {key} | {len(bench.runs)} | {typical} | {bench.total_s:.0f} |")
    total = sum(bench.total_s for bench in found.values())
    lines.append(f"| all bench runs | {sum(len(bench.runs) for bench in found.values())} | | {total:.0f} |")
    checks = check_seconds(build)
    lines += ["", "| check | seconds |", "|---|---|"] + [f"| {name} | {seconds:.0f} |" for name, seconds in checks.items()]
    return "\n".join(lines)


def main(argv) -> int:
    if len(argv) != 1:
        print("usage: python -m porcell.run_times build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        print(table(Path(argv[0])))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
