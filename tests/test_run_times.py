import json
import os

import pytest

from porcell import run_times


def run(folder, start, end, output=True):
    folder.mkdir(parents=True)
    (folder / run_times.COMMAND).write_text("cd . && bench\n")
    os.utime(folder / run_times.COMMAND, (start, start))
    if output:
        (folder / run_times.OUTPUT).write_text("figure = 1\n")
        os.utime(folder / run_times.OUTPUT, (end, end))


def report(build, seconds):
    (build / "report.json").write_text(json.dumps({"checks": {name: {"seconds": value} for name, value in seconds.items()}}))


def test_each_run_spans_its_command_and_its_output(tmp_path):
    run(tmp_path / "spec" / "trimmed" / "tt", 1000, 1032)
    run(tmp_path / "spec" / "trimmed" / "tt_sample_1", 1000, 1021)
    run(tmp_path / "spec" / "startup" / "tt_ramp_us_1", 1000, 1035)
    run(tmp_path / "spec" / "startup" / "slow_cold_ramp_us_1", 2000, 2047)
    found = run_times.benches(tmp_path)
    assert found["spec/trimmed"].runs == {"tt": 32, "tt_sample_1": 21}
    assert found["spec/trimmed"].total_s == 53
    # A sample is not the typical corner's run
    assert found["spec/trimmed"].typical_s == {"tt": 32}
    assert found["spec/startup"].typical_s == {"tt_ramp_us_1": 35}


def test_the_table_sums_every_run_and_gives_each_check(tmp_path):
    run(tmp_path / "spec" / "loop" / "tt", 1000, 1015)
    run(tmp_path / "faults" / "small" / "run" / "spec" / "loop" / "tt", 3000, 3018)
    report(tmp_path, {"drc": 23.0, "spec": 286.0})
    text = run_times.table(tmp_path)
    assert "| all bench runs | 2 | | 33 |" in text
    assert "| faults/small/run/spec/loop | 1 | tt 18 | 18 |" in text
    assert "| spec | 286 |" in text


@pytest.mark.parametrize("setup, message", [
    (lambda build: None, "no bench run"),
    (lambda build: run(build / "spec" / "loop" / "tt", 1000, 1015, output=False), "command.log is missing"),
    (lambda build: run(build / "spec" / "loop" / "tt", 1000, 999), "older than"),
], ids=["empty", "run without output", "output before command"])
def test_runs_that_cannot_be_timed_fail(tmp_path, setup, message):
    setup(tmp_path)
    with pytest.raises(run_times.RunTimeError, match=message):
        run_times.benches(tmp_path)


@pytest.mark.parametrize("text", [None, "{", json.dumps({"checks": {"drc": {"seconds": "x"}}})],
                         ids=["missing", "garbled", "not a number"])
def test_a_report_without_the_checks_seconds_fails(tmp_path, text):
    run(tmp_path / "spec" / "loop" / "tt", 1000, 1015)
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(run_times.RunTimeError):
        run_times.table(tmp_path)
