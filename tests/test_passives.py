import os
import re
import shutil
import subprocess
import sys

import pytest

from porcell.checks import centroid
from porcell.passives import PassiveError, cmim_array, rppd_array
from porcell.patterns import PatternError
from support import ROOT, SIGNOFF_ENVIRONMENT, build

CELLS = ["rppd_array", "cmim_array"]
SENSE = "tests/cases/passives_sense/passives_sense.toml"


@pytest.mark.parametrize("make, error, message", [
    (lambda: rppd_array(w=0.4), PassiveError, "under the kit's minimum"),
    (lambda: rppd_array(l=0.3), PassiveError, "under the kit's minimum"),
    (lambda: rppd_array(w=1.005), PassiveError, "multiple of 0.01"),
    (lambda: rppd_array(ratio=(1, 2, 2), pattern="DCBCBABCBCD"), PatternError, "cannot hold"),
    (lambda: rppd_array(pattern="DBBBBACCCCD"), PatternError, "off the array centre"),
    (lambda: rppd_array(ratio=(1, 4), pattern="BBABB/BBABB"), PassiveError, "one row"),
    (lambda: cmim_array(w=1.0), PassiveError, "under the kit's minimum"),
    (lambda: cmim_array(w=80.0, l=80.0), PassiveError, "MIM.g"),
    (lambda: cmim_array(ratio=(1, 1, 4)), PatternError, "cannot hold"),
    (lambda: cmim_array(pattern="DDDDD/DCBDD/DCACD/DDCBD/DDDDD"), PatternError, "off the array centre"),
    (lambda: cmim_array(pattern="DBCDD/DCACD/DDCBD"), PassiveError, "full ring of dummies"),
    (lambda: cmim_array(ratio=(1, 1), pattern="DDDDD/DABAD/DBDBD/DABAD/DDDDD"), PassiveError,
     "touches no other dummy"),
])
def test_bad_parameters_raise_before_any_gds(tmp_path, make, error, message):
    path = tmp_path / "bad.gds"
    with pytest.raises(error, match=message):
        make().write(path)
    assert not path.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_every_group_sits_on_the_array_centre(tmp_path, cell):
    report = centroid.check(build(cell, tmp_path))
    assert report.passed and len(report.groups) == 4


def test_bench_reads_known_unit_count_faults():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", SENSE, "passives", "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600, env=SIGNOFF_ENVIRONMENT)
    line = next((text for text in run.stdout.splitlines() if text.startswith("passives tt:")), None)
    assert run.returncode == 0 and line, run.stdout + run.stderr
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line)}
    # B is three rppd units instead of four, and three cap_cmim units instead of two
    assert figures["rppd_ratio_error_pct"] == pytest.approx(-25.0, abs=0.05)
    assert figures["cmim_ratio_error_pct"] == pytest.approx(50.0, abs=0.05)


def run_post(folder):
    return subprocess.run([sys.executable, "benches/passives_post.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


@pytest.mark.parametrize("rppd, cmim", [((0.1, -0.15), (-0.2, 0.05)), ((-0.15, 0.1), (0.05, -0.2))])
def test_post_prints_the_worst_group_of_each_array(tmp_path, rppd, cmim):
    (tmp_path / "run.log").write_text(f"rppd_b_error_pct = {rppd[0]}\nrppd_c_error_pct = {rppd[1]}\n"
                                      f"cmim_b_error_pct = {cmim[0]}\ncmim_c_error_pct = {cmim[1]}\n")
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "rppd_ratio_error_pct = -0.15\ncmim_ratio_error_pct = -0.2\n"


GARBLED = "rppd_b_error_pct = 0.1\nrppd_c_error_pct = 0.2\ncmim_b_error_pct = nan\n"


@pytest.mark.parametrize("log, message", [
    (None, "No such file or directory"),
    ("rppd_b_error_pct = 0.1\nrppd_c_error_pct = 0.2\ncmim_b_error_pct = 0.3\n",
     "no value printed for cmim_c_error_pct"),
    (GARBLED, "cmim_b_error_pct is nan"),
])
def test_post_fails_on_a_missing_or_garbled_log(tmp_path, log, message):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    run = run_post(tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("passives_post: ") and message in run.stderr, run.stderr


def count_on(cell, name):
    import klayout.db as db
    from porcell import tech
    index = cell.canvas.layout.find_layer(*tech.layer(name))
    return 0 if index is None else db.Region(cell.canvas.cell.begin_shapes_rec(index)).count()


def test_common_sheet_on_the_ring_net_is_tied_to_the_frame():
    # Two gaps in the top row and two in the bottom row of a 3 x 3 grid, each with a column of
    # TopVia1; a sheet on another net gets none
    tied = cmim_array("tied", ratio=(1,), pattern="DDD/DAD/DDD", w=10.0, l=10.0, common="VSS", ring_net="VSS")
    apart = cmim_array("apart", ratio=(1,), pattern="DDD/DAD/DDD", w=10.0, l=10.0, common="TOP", ring_net="VSS")
    assert count_on(apart, "TopVia1") == 0
    vias = count_on(tied, "TopVia1")
    assert vias > 0 and vias % 4 == 0


def test_capacitor_groups_carry_their_names_on_the_markers():
    cell = cmim_array(names={"A": "CA", "C": "CC"})
    assert cell.groups == {"CA": 1, "B": 2, "CC": 4, "dummy": 18}
