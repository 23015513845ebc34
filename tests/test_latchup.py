"""Tests of the LU.b latch-up check."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from porcell.checks.latchup import check
from porcell.tech import layer

ROOT = Path(__file__).resolve().parents[1]

# A substrate tie: 1 um square P+ Activ with one contact, corner at the origin.
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1)),
       ("Cont", (0.42, 0.42, 0.58, 0.58))]


def write(path, shapes, ties=((0, 0),), tie=TIE):
    """A top cell of (layer, (x0, y0, x1, y1)) boxes in um and a tie cell at each offset."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    tie_cell = layout.create_cell("TIE")
    for name, box in tie:
        tie_cell.shapes(layout.layer(*layer(name))).insert(kdb.DBox(*box))
    for x, y in ties:
        top.insert(kdb.DCellInstArray(tie_cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))
    for name, box in shapes:
        top.shapes(layout.layer(*layer(name))).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("distance, passed", [(20.00, True), (20.01, False)])
def test_distance_limit(tmp_path, distance, passed):
    # The near end of the Activ is 4 um from the tie: every part counts, not
    # only whole shapes out of reach as in the kit's deck.
    report = check(write(tmp_path / "limit.gds", [("Activ", (5, 0, 1 + distance, 1))]))
    assert report.max_distance_um == pytest.approx(distance, abs=1e-6)
    assert report.passed is passed
    assert any("LU.b" in reason for reason in report.reasons) is not passed
    assert report.farthest.startswith(f"({1 + distance:.3f}, ")


def test_distance_is_euclidean(tmp_path):
    # The far corner (16, 21) is 15 um across and 20 um up from the tie corner (1, 1).
    report = check(write(tmp_path / "corner.gds", [("Activ", (5, 5, 16, 21))]))
    assert report.max_distance_um == pytest.approx(25.0, abs=0.002)
    assert report.farthest == "(16.000, 21.000)"
    assert not report.passed


@pytest.mark.parametrize("order", [1, -1], ids=["near_first", "far_first"])
def test_farthest_activ_sets_distance(tmp_path, order):
    boxes = [("Activ", (5, 0, 16, 1)), ("Activ", (-22, 0, -3, 1))][::order]
    report = check(write(tmp_path / "two.gds", boxes))
    assert report.max_distance_um == pytest.approx(22.0, abs=1e-6)
    assert report.farthest.startswith("(-22.000, ")
    assert not report.passed


@pytest.mark.parametrize("ties", [((0, 0), (40, 0)), ((40, 0), (0, 0))],
                         ids=["left_first", "right_first"])
def test_nearest_tie_counts(tmp_path, ties):
    # Midway between the ties, at x 20.5, the Activ is 19.5 um from both.
    report = check(write(tmp_path / "between.gds", [("Activ", (15, 0, 26, 1))], ties=ties))
    assert report.ties == 2
    assert report.max_distance_um == pytest.approx(19.5, abs=1e-6)
    assert report.passed


@pytest.mark.parametrize("tie", [
    TIE[:2],
    TIE + [("NWell", (-1, -1, 2, 2))],
    TIE + [("PWell.block", (-1, -1, 2, 2))],
], ids=["no_contact", "in_nwell", "under_pwell_block"])
def test_no_tie_fails(tmp_path, tie):
    report = check(write(tmp_path / "untied.gds", [("Activ", (5, 0, 6, 1))], tie=tie))
    assert report.ties == 0
    assert report.max_distance_um is None
    assert report.reasons == ("N+ Activ in PWell near (5.500, 0.500) has no substrate tie",)


@pytest.mark.parametrize("cover, passed", [
    (None, False),
    ("NWell", True),
    ("nSD.block", True),
    ("PWell.block", True),
    ("pSD", True),
])
def test_activ_outside_the_rule(tmp_path, cover, passed):
    shapes = [("Activ", (5, 0, 6, 1)), ("Activ", (100, 0, 101, 1))]
    if cover:
        shapes.append((cover, (99, -1, 102, 2)))
    report = check(write(tmp_path / "covered.gds", shapes))
    assert report.passed is passed
    assert report.max_distance_um == pytest.approx(5.0 if passed else 100.0, abs=1e-6)


def test_cell_without_nplus_passes(tmp_path):
    report = check(write(tmp_path / "tie_only.gds", []))
    assert report.passed
    assert report.max_distance_um is None
    assert report.lines()[-1].endswith("1 substrate ties, no N+ Activ in PWell: pass")


def test_command_line_exit_status(tmp_path):
    good = write(tmp_path / "good.gds", [("Activ", (5, 0, 21, 1))])
    bad = write(tmp_path / "bad.gds", [("Activ", (5, 0, 21.01, 1))])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout")

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "porcell.checks.latchup", *map(str, paths)],
                              cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)

    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "largest distance 20.000 um near (21.000, " in result.stdout
    assert result.stdout.rstrip().endswith(": pass")
    assert run(good, bad).returncode == 1
    assert run(tmp_path / "absent.gds").returncode == 1
    assert run(good, junk).returncode == 1


# The comparison with the kit's deck runs LU.b and the wide-metal rules on one
# layout: test_kit_deck_agrees in test_wide_metal.py.
