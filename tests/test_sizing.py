import dataclasses
from pathlib import Path

import pytest

from porcell import sizing

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SOURCE = str(CASES / "mirror_study.py")


@pytest.fixture(scope="module")
def study():
    return sizing.load_study(SOURCE)


@pytest.fixture(scope="module")
def first(study, tmp_path_factory):
    """Two trials at seed 7, written out."""
    settings = sizing.Settings(trials=2, seed=7)
    out = tmp_path_factory.mktemp("sizing") / "mirror"
    trials = sizing.run(study, settings, tmp_path_factory.mktemp("runs"))
    sizing.write(study, settings, trials, out, sizing.command_line(SOURCE, settings, out))
    return trials, out


def on_netlist(study, name, figures=None):
    decks = tuple(dataclasses.replace(deck, netlist=CASES / name, figures=figures or deck.figures)
                  for deck in study.decks)
    return dataclasses.replace(study, decks=decks)


def drawn(trials):
    return [(trial.number, trial.parameters, trial.score, trial.figures, trial.failure) for trial in trials]


def test_two_trials_write_parameters_and_report(first, study):
    trials, out = first
    assert [trial.failed for trial in trials] == [False, False]
    parameters = sizing.load_parameters(out / "parameters.toml")
    assert list(parameters) == ["w_out_um", "l_um"]
    for parameter in study.parameters:
        assert parameter.low <= parameters[parameter.name] <= parameter.high
    header = sizing.tomllib.loads((out / "parameters.toml").read_text())["study"]
    assert (header["seed"], header["trials"], header["engine"]) == (7, 2, "optuna")
    best = sizing.ranked(trials)[0]
    assert header["score"] == best.score and parameters == best.parameters
    report = (out / "report.md").read_text()
    assert "| | best | runner-up |" in report
    assert "| slow_cold.ratio_error_pct |" in report
    assert "python -m porcell.sizing" in report and "--trials 2 --workers 1 --seed 7 --engine optuna" in report
    assert len((out / "trials.csv").read_text().splitlines()) == 3


def test_same_seed_same_trials(first, study, tmp_path):
    again = sizing.run(study, sizing.Settings(trials=2, seed=7), tmp_path / "again")
    assert drawn(again) == drawn(first[0])
    other = sizing.run(study, sizing.Settings(trials=2, seed=8), tmp_path / "other")
    assert [trial.parameters for trial in other] != [trial.parameters for trial in first[0]]


def test_scipy_workers_own_folders(study, tmp_path):
    settings = sizing.Settings(trials=4, workers=2, seed=3, engine="scipy")
    trials = sizing.run(study, settings, tmp_path / "one")
    assert [trial.number for trial in trials] == [0, 1, 2, 3]
    assert not any(trial.failed for trial in trials)
    for worker in ("worker0", "worker1"):
        folder = tmp_path / "one" / worker
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()
        assert (folder / "tt.log").is_file() and (folder / "slow_cold.log").is_file()
    assert drawn(sizing.run(study, settings, tmp_path / "two")) == drawn(trials)


def test_failing_deck_is_a_failed_trial(study, tmp_path):
    broken = on_netlist(study, "broken.sp")
    settings = sizing.Settings(trials=2, seed=7)
    trials = sizing.run(broken, settings, tmp_path / "runs")
    assert all(trial.failed and trial.score is None for trial in trials)
    assert "ngspice exited with 1" in trials[0].failure and "unknown subckt" in trials[0].failure
    with pytest.raises(sizing.SizingError, match="all 2 trials failed"):
        sizing.write(broken, settings, trials, tmp_path / "out", "python -m porcell.sizing broken")
    assert not (tmp_path / "out" / "parameters.toml").exists()
    assert "| 2 | tt: ngspice exited with 1" in (tmp_path / "out" / "report.md").read_text()


@pytest.mark.parametrize("netlist, figures, says", [
    ("mirror.sp", ("ratio_error_pct", "vgs_v", "gain_db"), "tt: no value printed for gain_db"),
    ("garbled.sp", None, "tt: ratio_error_pct is not a number: '1.2.3'"),
])
def test_missing_or_garbled_figure_fails_the_trial(study, tmp_path, netlist, figures, says):
    trials = sizing.run(on_netlist(study, netlist, figures), sizing.Settings(trials=1), tmp_path)
    assert trials[0].failed and trials[0].failure == says


def test_netlist_without_the_parameter_is_refused(study, tmp_path):
    extra = dataclasses.replace(study, parameters=study.parameters + (sizing.Parameter("w_in_um", 1.0, 4.0),))
    with pytest.raises(sizing.SizingError, match="has no .param w_in_um"):
        sizing.run(extra, sizing.Settings(trials=1), tmp_path)


def test_parameter_bounds_are_checked():
    with pytest.raises(sizing.SizingError, match="only for a linear scale"):
        sizing.Parameter("w", 1.0, 2.0, log=True, step=0.1)
    with pytest.raises(sizing.SizingError, match="no whole number of steps"):
        sizing.Parameter("w", 1.0, 2.0, step=0.3)
    assert sizing.Parameter("w", 1.0, 2.0, step=0.1).snap(1.234) == 1.2


def test_parameter_file_needs_numbers(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text('[study]\nseed = 1\n\n[parameters]\nw_out_um = "wide"\n')
    with pytest.raises(sizing.SizingError, match="w_out_um is not a number"):
        sizing.load_parameters(path)
