"""Schematic sizing: Optuna or SciPy over batches of ngspice runs through spicelib."""

import argparse
import csv
import importlib
import importlib.util
import logging
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

from spicelib import SimRunner, SpiceEditor
from spicelib.editor.editor_errors import ParameterNotFoundError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from porcell.figures import FigureError, read as read_figures

if sys.version_info >= (3, 11):
    import tomllib
else:
    import tomli as tomllib

KIT = "ihp-sg13g2"
ENGINES = {"optuna": "Optuna TPE", "scipy": "SciPy differential evolution"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|unable to open|no such command|undefined parameter", re.I)


class SizingError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameter:
    """A sized value, drawn between low and high on a linear or log scale, on a grid of step if given."""

    name: str
    low: float
    high: float
    log: bool = False
    step: Optional[float] = None

    def __post_init__(self):
        if not NAME.match(self.name):
            raise SizingError(f"parameter name {self.name!r} is not a SPICE identifier")
        if not self.low < self.high:
            raise SizingError(f"parameter {self.name}: low {self.low} is not below high {self.high}")
        if self.log and self.low <= 0:
            raise SizingError(f"parameter {self.name}: a log scale needs a positive low bound")
        if self.step is not None:
            if self.log:
                raise SizingError(f"parameter {self.name}: a step is only for a linear scale")
            if self.step <= 0:
                raise SizingError(f"parameter {self.name}: step {self.step} is not positive")
            count = (self.high - self.low) / self.step
            if abs(count - round(count)) > 1e-9 * max(1.0, count):
                raise SizingError(f"parameter {self.name}: {self.high} - {self.low} is no whole number of steps")

    def snap(self, value: float) -> float:
        """The nearest allowed value, rounded to 12 digits so that the deck and the record agree."""
        value = min(max(value, self.low), self.high)
        if self.step is not None:
            value = self.low + round((value - self.low) / self.step) * self.step
            value = min(value, self.high)
        return float(f"{value:.12g}")


@dataclass(frozen=True)
class Deck:
    """One ngspice run of every trial: a netlist whose .param lines take the trial's values.

    values sets further .param lines of the netlist for this deck alone (a corner's supply, say),
    and lines are added before .end (the corner's .lib lines, .temp). figures are the names the
    deck prints as 'name = number'; print with numdgt set keeps ten digits, echo of $& only six.
    """

    name: str
    netlist: Path
    figures: tuple
    lines: tuple = ()
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        if not NAME.match(self.name):
            raise SizingError(f"deck name {self.name!r} is not an identifier")
        if not self.figures:
            raise SizingError(f"deck {self.name} reads no figures")


@dataclass(frozen=True)
class Limit:
    """A bound on a figure in every deck that prints it; a miss adds weight times its distance to the score."""

    figure: str
    low: Optional[float] = None
    high: Optional[float] = None
    weight: float = 1.0

    def __post_init__(self):
        if self.low is None and self.high is None:
            raise SizingError(f"limit on {self.figure} has neither bound")

    def penalty(self, figures: dict) -> float:
        total = 0.0
        for values in figures.values():
            if self.figure not in values:
                continue
            value = values[self.figure]
            if self.low is not None and value < self.low:
                total += self.weight * (self.low - value)
            if self.high is not None and value > self.high:
                total += self.weight * (value - self.high)
        return total


@dataclass(frozen=True)
class Study:
    """What a study module defines as `study`. The objective maps figures by deck to a score; lower is better."""

    name: str
    parameters: tuple
    decks: tuple
    objective: Callable[[dict], float]
    limits: tuple = ()

    def __post_init__(self):
        for kind, names in (("parameter", [p.name for p in self.parameters]), ("deck", [d.name for d in self.decks])):
            if not names:
                raise SizingError(f"study {self.name} has no {kind}s")
            if len(set(names)) != len(names):
                raise SizingError(f"study {self.name} names a {kind} twice")
        printed = {name for deck in self.decks for name in deck.figures}
        for limit in self.limits:
            if limit.figure not in printed:
                raise SizingError(f"study {self.name}: no deck prints {limit.figure}, which a limit bounds")

    def check_netlists(self):
        """Every deck's netlist must exist and hold a .param line for every parameter and value it is given."""
        for deck in self.decks:
            if not Path(deck.netlist).is_file():
                raise SizingError(f"deck {deck.name}: no netlist {deck.netlist}")
            try:
                editor = SpiceEditor(str(deck.netlist))
            except Exception as error:
                raise SizingError(f"deck {deck.name}: spicelib cannot read {deck.netlist}: {error}") from None
            for name in [p.name for p in self.parameters] + list(deck.values):
                try:
                    editor.get_parameter(name)
                except ParameterNotFoundError:
                    raise SizingError(f"deck {deck.name}: {deck.netlist} has no .param {name}") from None


@dataclass(frozen=True)
class Settings:
    trials: int
    workers: int = 1
    seed: int = 1
    engine: str = "optuna"

    def __post_init__(self):
        if self.trials < 1 or self.workers < 1:
            raise SizingError("a study needs at least one trial and one worker")
        if self.engine not in ENGINES:
            raise SizingError(f"engine {self.engine!r} is not one of {', '.join(ENGINES)}")


@dataclass
class Trial:
    number: int
    parameters: dict
    figures: dict = field(default_factory=dict)
    score: Optional[float] = None
    penalty: float = 0.0
    failure: str = ""

    @property
    def failed(self) -> bool:
        return self.score is None


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SizingError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def kit_models(process="tt", res="typ", cap="typ", hbt="typ") -> tuple:
    """The .lib lines of a corner, as the sign-off benches load them."""
    folder = kit_root() / "libs.tech" / "ngspice" / "models"
    diode = process if process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{res}", "CAP": f"cap_{cap}",
                "HBT": f"hbt_{hbt}", "DIO": f"dio_{diode}"}
    return tuple(f".lib {folder}/corner{kind}.lib {section}" for kind, section in sections.items())


def spice_init() -> str:
    """The .spiceinit of a run folder: one thread, full print precision, and the kit's OSDI models."""
    models = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise SizingError(f"no OSDI models in {kit_root()}/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi '{path}'" for path in models]
    return "\n".join(lines) + "\n"


class Ngspice(NGspiceSimulator):
    """ngspice as the sign-off benches run it: batch mode, output to the log, no compatibility mode.

    spicelib's default mode (kiltpsa) reads the kit's `.lib FILE SECTION` as an include and fails,
    and its -r option makes batch mode run every analysis a second time after the control block.
    The figures come from the log, so the log stands where spicelib looks for a raw file.
    """

    _compatibility_mode = None
    raw_extension = ".log"

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
            exe_log=False) -> int:
        netlist = Path(netlist_file)
        command = cls.spice_exe + list(cmd_line_switches or []) + ["-b", "-o", netlist.with_suffix(".log").as_posix(),
                                                                   netlist.as_posix()]
        # No clock limit: an analysis ends by ngspice's own iteration limits.
        with open(netlist.with_suffix(".exe.log"), "w") as console:
            return subprocess.run(command, stdout=console, stderr=subprocess.STDOUT, cwd=cwd).returncode


class Worker:
    """One run folder and one ngspice at a time."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        # ngspice 45 takes the .spiceinit of its working folder over one in SPICE_USERINIT_DIR.
        (self.folder / ".spiceinit").write_text(spice_init())
        # SimRunner needs a number for its waits; math.inf keeps them unbounded.
        self.runner = SimRunner(simulator=Ngspice, parallel_sims=1, timeout=math.inf, output_folder=self.folder,
                                cwd=self.folder)

    def evaluate(self, study: Study, number: int, parameters: dict) -> Trial:
        trial = Trial(number, dict(parameters))
        for deck in study.decks:
            try:
                trial.figures[deck.name] = self.simulate(deck, parameters)
            except (SimulationError, FigureError) as error:
                trial.failure = f"{deck.name}: {error}"
                return trial
        trial.penalty = sum(limit.penalty(trial.figures) for limit in study.limits)
        score = float(study.objective(trial.figures)) + trial.penalty
        if not math.isfinite(score):
            trial.failure = f"score is {score}"
            return trial
        trial.score = score
        return trial

    def simulate(self, deck: Deck, parameters: dict) -> dict:
        editor = SpiceEditor(str(deck.netlist))
        for name, value in {**deck.values, **parameters}.items():
            editor.set_parameter(name, f"{value:.12g}")
        for line in deck.lines:
            editor.add_instruction(line)
        netlist = self.folder / f"{deck.name}.sp"
        # The folder keeps the last run of each deck; a log left from the one before must not be read.
        for suffix in (".log", ".fail", ".exe.log"):
            netlist.with_suffix(suffix).unlink(missing_ok=True)
        task = self.runner.run(editor, run_filename=netlist.name, exe_log=True)
        task.join()
        log = read_text(netlist.with_suffix(".log")) + read_text(netlist.with_suffix(".fail"))
        console = read_text(netlist.with_suffix(".exe.log"))
        errors = [line.strip() for line in (log + console).splitlines() if ERROR.search(line)]
        if task.retcode != 0:
            reason = task.exception_text or (errors[0] if errors else "no error line in the log")
            raise SimulationError(f"ngspice exited with {task.retcode}: {reason}")
        if errors:
            raise SimulationError(errors[0])
        return read_figures(log, deck.figures)


def read_text(path: Path) -> str:
    return path.read_text(errors="replace") if path.exists() else ""


class Pool:
    """Workers in folders worker0, worker1, ...; a batch is dealt out round robin and returned in order."""

    def __init__(self, study: Study, runs: Path, workers: int):
        self.study = study
        self.workers = [Worker(Path(runs) / f"worker{index}") for index in range(workers)]

    def evaluate(self, candidates: list) -> list:
        count = len(self.workers)
        stripes = [candidates[index::count] for index in range(count)]

        def work(worker, stripe):
            return [worker.evaluate(self.study, number, parameters) for number, parameters in stripe]

        with ThreadPoolExecutor(max_workers=count) as executor:
            done = [executor.submit(work, worker, stripe) for worker, stripe in zip(self.workers, stripes)]
            results = [future.result() for future in done]
        trials = [None] * len(candidates)
        for index, stripe_trials in enumerate(results):
            trials[index::count] = stripe_trials
        return trials


def run(study: Study, settings: Settings, runs: Path, progress: Callable[[Trial], None] = None) -> list:
    """Every trial of the study, in the order drawn."""
    if not Ngspice.is_available():
        raise SizingError("ngspice is not on the path")
    study.check_netlists()
    pool = Pool(study, runs, settings.workers)
    engine = {"optuna": _optuna, "scipy": _scipy}[settings.engine]
    return engine(study, settings, pool, progress or (lambda trial: None))


def _optuna(study, settings, pool, progress):
    import optuna
    from optuna.distributions import FloatDistribution
    from optuna.trial import TrialState

    sampler = optuna.samplers.TPESampler(seed=settings.seed)
    search = optuna.create_study(study_name=study.name, direction="minimize", sampler=sampler)
    distributions = {p.name: FloatDistribution(p.low, p.high, log=p.log, step=p.step) for p in study.parameters}
    trials = []
    # Ask a whole batch before telling any of it, so that the draws do not depend on which worker ends first.
    while len(trials) < settings.trials:
        asked = [search.ask(distributions) for _ in range(min(settings.workers, settings.trials - len(trials)))]
        candidates = [(len(trials) + index, {p.name: p.snap(ask.params[p.name]) for p in study.parameters})
                      for index, ask in enumerate(asked)]
        for ask, trial in zip(asked, pool.evaluate(candidates)):
            if trial.failed:
                search.tell(ask, state=TrialState.FAIL)
            else:
                search.tell(ask, trial.score)
            trials.append(trial)
            progress(trial)
    return trials


class _Spent(Exception):
    pass


def _scipy(study, settings, pool, progress):
    from scipy.optimize import differential_evolution

    def value(parameter, x):
        return parameter.snap(10 ** x if parameter.log else x)

    bounds = [(math.log10(p.low), math.log10(p.high)) if p.log else (p.low, p.high) for p in study.parameters]
    trials = []

    def evaluate_population(function, population):
        population = list(population)
        taken = population[:settings.trials - len(trials)]
        candidates = [(len(trials) + index, {p.name: value(p, x) for p, x in zip(study.parameters, member)})
                      for index, member in enumerate(taken)]
        for trial in pool.evaluate(candidates):
            trials.append(trial)
            progress(trial)
        if len(taken) < len(population):
            raise _Spent
        # A failed trial is the worst possible member, never a good one.
        return [math.inf if trial.failed else trial.score for trial in trials[-len(taken):]]

    # Tolerances of zero and enough generations leave the trial count as the only end. Every
    # member goes through evaluate_population, so the function itself is never called.
    try:
        differential_evolution(lambda x: math.inf, bounds, rng=settings.seed, maxiter=settings.trials, tol=0, atol=0,
                               polish=False, updating="deferred", workers=evaluate_population)
    except _Spent:
        pass
    return trials


def ranked(trials: list) -> list:
    """The completed trials, best first."""
    return sorted((trial for trial in trials if not trial.failed), key=lambda trial: (trial.score, trial.number))


def load_study(source: str) -> Study:
    """The `study` of a module given by dotted name or by file path."""
    if source.endswith(".py") or os.sep in source:
        path = Path(source)
        if not path.is_file():
            raise SizingError(f"no study module {source}")
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    else:
        try:
            module = importlib.import_module(source)
        except ModuleNotFoundError as error:
            if error.name is None or not source.startswith(error.name):
                raise
            raise SizingError(f"no study module {source}") from None
    study = getattr(module, "study", None)
    if not isinstance(study, Study):
        raise SizingError(f"{source} defines no `study` of type porcell.sizing.Study")
    return study


def command_line(source: str, settings: Settings, out) -> str:
    words = ["python", "-m", "porcell.sizing", source, "--trials", settings.trials, "--workers", settings.workers,
             "--seed", settings.seed, "--engine", settings.engine, "--out", out]
    return " ".join(shlex.quote(str(word)) for word in words)


def shown(value: float) -> str:
    return f"{value:.6g}"


def toml_value(value) -> str:
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return repr(value)
    return str(value)


def write(study: Study, settings: Settings, trials: list, out, command: str) -> Trial:
    """parameters.toml, report.md and trials.csv in the out folder; the best trial.

    With every trial failed, the report and trials.csv are written and SizingError is raised.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_trials(study, trials, out / "trials.csv")
    best = ranked(trials)[:2]
    (out / "report.md").write_text(report(study, settings, trials, best, command))
    if not best:
        raise SizingError(f"study {study.name}: all {len(trials)} trials failed; see {out / 'report.md'}")
    header = {"name": study.name, "engine": settings.engine, "seed": settings.seed, "trials": len(trials),
              "workers": settings.workers, "best_trial": best[0].number, "score": best[0].score}
    lines = [f"# Made by: {command}", "", "[study]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in header.items()]
    lines += ["", "[parameters]"]
    lines += [f"{name} = {toml_value(float(value))}" for name, value in best[0].parameters.items()]
    (out / "parameters.toml").write_text("\n".join(lines) + "\n")
    return best[0]


def write_trials(study: Study, trials: list, path: Path):
    columns = [f"{deck.name}.{name}" for deck in study.decks for name in deck.figures]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["trial", "score", "penalty"] + [p.name for p in study.parameters] + columns + ["failure"])
        for trial in trials:
            flat = {f"{deck}.{name}": value for deck, values in trial.figures.items() for name, value in values.items()}
            writer.writerow([trial.number, "" if trial.failed else repr(trial.score), repr(trial.penalty)]
                            + [repr(trial.parameters[p.name]) for p in study.parameters]
                            + [repr(flat[column]) if column in flat else "" for column in columns] + [trial.failure])


def report(study: Study, settings: Settings, trials: list, best: list, command: str) -> str:
    failed = [trial for trial in trials if trial.failed]
    lines = [f"# Sizing of {study.name}", "",
             "| item | value |", "|---|---|",
             f"| engine | {ENGINES[settings.engine]} |",
             f"| seed | {settings.seed} |",
             f"| trials | {len(trials)}, {len(failed)} failed |",
             f"| workers | {settings.workers} |",
             f"| parameters | {', '.join(p.name for p in study.parameters)} |",
             f"| decks | {', '.join(d.name for d in study.decks)} |",
             "", "Made by:", "", f"    {command}", ""]
    if best:
        titles = ["best", "runner-up"][:len(best)]
        lines += ["## Best trials", "", "| | " + " | ".join(titles) + " |", "|---|" + "---|" * len(best)]
        rows = [("trial", [str(trial.number) for trial in best]),
                ("score", [shown(trial.score) for trial in best]),
                ("penalty", [shown(trial.penalty) for trial in best])]
        rows += [(p.name, [shown(trial.parameters[p.name]) for trial in best]) for p in study.parameters]
        rows += [(f"{deck.name}.{name}", [shown(trial.figures[deck.name][name]) for trial in best])
                 for deck in study.decks for name in deck.figures]
        lines += [f"| {label} | " + " | ".join(cells) + " |" for label, cells in rows]
        lines.append("")
    if failed:
        reasons = {}
        for trial in failed:
            reasons[trial.failure] = reasons.get(trial.failure, 0) + 1
        lines += ["## Failed trials", "", "| trials | reason |", "|---|---|"]
        lines += [f"| {count} | {reason.replace('|', '/')} |" for reason, count in reasons.items()]
        lines.append("")
    return "\n".join(lines)


def load_parameters(path) -> dict:
    """The [parameters] table of a sizing result, as floats."""
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    table = data.get("parameters")
    if not isinstance(table, dict) or not table:
        raise SizingError(f"{path} has no [parameters] table")
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: parameter {name} is not a number: {value!r}")
    return {name: float(value) for name, value in table.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m porcell.sizing",
                                     description="Size a schematic with a study module and write its parameter file.")
    parser.add_argument("study", metavar="STUDY_MODULE", help="dotted module name or path of a .py file")
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--engine", choices=sorted(ENGINES), default="optuna")
    parser.add_argument("--out", type=Path, required=True, help="folder of parameters.toml, report.md, trials.csv")
    parser.add_argument("--runs", type=Path, help="run folders of the workers (default build/sizing/NAME)")
    arguments = parser.parse_args(argv)

    import optuna

    # Each trial is printed below; spicelib's own line for a failed run would repeat it.
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)

    def progress(trial):
        outcome = f"failed, {trial.failure}" if trial.failed else f"score {shown(trial.score)}"
        values = ", ".join(f"{name}={shown(value)}" for name, value in trial.parameters.items())
        print(f"trial {trial.number}: {values}: {outcome}", flush=True)

    try:
        settings = Settings(arguments.trials, arguments.workers, arguments.seed, arguments.engine)
        study = load_study(arguments.study)
        runs = arguments.runs or Path("build") / "sizing" / arguments.out.name
        trials = run(study, settings, runs, progress)
        best = write(study, settings, trials, arguments.out,
                     command_line(arguments.study, settings, arguments.out))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"best trial {best.number}, score {shown(best.score)}; wrote {arguments.out}/parameters.toml")
    return 0


if __name__ == "__main__":
    # Run the imported porcell.sizing, whose classes the study module uses, not this __main__ copy.
    from porcell.sizing import main as sizing_main

    sys.exit(sizing_main())
