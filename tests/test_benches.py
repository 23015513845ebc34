import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/bench_sense/bench_sense.toml"


def simulate(bench):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((text for text in run.stdout.splitlines() if text.startswith(f"{bench} tt:")), None)
    assert run.returncode == 0 and line, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line)}


def test_mirrors_bench_reads_known_ratio_faults():
    figures = simulate("mirrors")
    assert figures["nmos_ratio_error_pct"] == pytest.approx(-25.0, abs=0.5)
    assert figures["pmos_ratio_error_pct"] == pytest.approx(-50.0, abs=0.5)


def test_pair_bench_reads_a_known_offset():
    assert simulate("pair")["offset_mv"] == pytest.approx(-2.0, abs=0.05)


def test_mirrors_post_fails_without_its_log(tmp_path):
    run = subprocess.run(["python3", "benches/mirrors_post.py"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1


def test_mirrors_post_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("pmos_out1_error_pct = 0.1\npmos_out2_error_pct = nan\n")
    run = subprocess.run(["python3", "benches/mirrors_post.py"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1
