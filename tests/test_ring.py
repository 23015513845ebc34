"""Tests of the guard ring check."""

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from porcell.checks.ring import check
from porcell.tech import MARKER, layer

ROOT = Path(__file__).resolve().parents[1]

# A square ring 20.3 um wide with a 0.3 um Activ track; contact centres run
# 0.15 um in from its outer edge, from corner to corner at 0.15 and 20.15 um.
SIDE = 20.30
TRACK = 0.30
NEAR = 0.15
FAR = 20.15
HALF_CONTACT = 0.08


def row(start, stop, pitch=0.5):
    """Contact centres evenly spaced from start to stop, no further apart than pitch."""
    count = math.ceil(round((stop - start) / pitch, 6)) + 1
    return [round(start + (stop - start) * index / (count - 1), 3) for index in range(count)]


DENSE = row(NEAR, FAR)


def with_gap(start, gap):
    """Dense up to start, then a space of gap um to the next contact, then dense to the corner."""
    return row(NEAR, start) + row(start + 2 * HALF_CONTACT + gap, FAR)


def shapes(cell, source):
    return cell.shapes(cell.layout().layer(*source))


def track(cell, source, cut):
    """The four sides of the ring; a cut opens the right side at y 10..10.5 um."""
    boxes = [(0, 0, SIDE, TRACK), (0, SIDE - TRACK, SIDE, SIDE), (0, 0, TRACK, SIDE)]
    if cut:
        boxes += [(SIDE - TRACK, 0, SIDE, 10), (SIDE - TRACK, 10.5, SIDE, SIDE)]
    else:
        boxes += [(SIDE - TRACK, 0, SIDE, SIDE)]
    for box in boxes:
        shapes(cell, source).insert(kdb.DBox(*box))


def write(path, bottom=DENSE, top=DENSE, contacts=True, activ_cut=False, metal_cut=False,
          gates=((9, 9, 11, 10),), poly=(), activ=()):
    """A ring in its own cell around marked gates (x0, y0, x1, y1) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("RINGED")
    guard = layout.create_cell("GUARD")
    cell.insert(kdb.DCellInstArray(guard.cell_index(), kdb.DTrans()))
    track(guard, layer("Activ"), activ_cut)
    track(guard, layer("Metal1"), metal_cut)
    if contacts:
        centres = ([(x, NEAR) for x in bottom] + [(x, FAR) for x in top]
                   + [(NEAR, y) for y in DENSE[1:-1]] + [(FAR, y) for y in DENSE[1:-1]])
        for x, y in centres:
            shapes(guard, layer("Cont")).insert(kdb.DBox(
                x - HALF_CONTACT, y - HALF_CONTACT, x + HALF_CONTACT, y + HALF_CONTACT))
    for x0, y0, x1, y1 in gates:
        shapes(cell, layer("Activ")).insert(kdb.DBox(x0 - 0.3, y0, x1 + 0.3, y1))
        shapes(cell, layer("GatPoly")).insert(kdb.DBox(x0, y0 - 0.2, x1, y1 + 0.2))
        shapes(cell, MARKER).insert(kdb.DBox(x0 - 0.4, y0 - 0.3, x1 + 0.4, y1 + 0.3))
        shapes(cell, MARKER).insert(kdb.DText("A", kdb.DTrans(kdb.DVector(x0, y0))))
    for box in poly:
        shapes(cell, layer("GatPoly")).insert(kdb.DBox(*box))
    for box in activ:
        shapes(cell, layer("Activ")).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def test_dense_ring_passes(tmp_path):
    report = check(write(tmp_path / "dense.gds"))
    assert report.reasons == ()
    assert report.passed
    assert report.contacts == 2 * 41 + 2 * 39
    assert report.min_contact_space_um == pytest.approx(0.34)
    assert report.max_reach_um == pytest.approx(0.17)


@pytest.mark.parametrize("space, passed", [(0.18, True), (0.17, False)])
def test_contact_space_limit(tmp_path, space, passed):
    report = check(write(tmp_path / "space.gds", bottom=with_gap(5.15, space)))
    assert report.min_contact_space_um == pytest.approx(space)
    assert report.passed is passed
    assert any("Cnt.b" in reason for reason in report.reasons) is not passed


@pytest.mark.parametrize("gap, reach, passed", [(12.00, 6.00, True), (12.02, 6.01, False)])
def test_contact_reach_limit(tmp_path, gap, reach, passed):
    # Midway along the gap the Activ is gap / 2 from both contacts.
    report = check(write(tmp_path / "reach.gds", bottom=with_gap(3.15, gap)))
    assert report.max_reach_um == pytest.approx(reach)
    assert report.passed is passed
    assert any("LU.d1" in reason for reason in report.reasons) is not passed


@pytest.mark.parametrize("bottom_gap, top_gap", [(8.00, 12.02), (12.02, 8.00)])
def test_longest_gap_sets_reach(tmp_path, bottom_gap, top_gap):
    report = check(write(tmp_path / "gaps.gds", bottom=with_gap(3.15, bottom_gap),
                         top=with_gap(3.15, top_gap)))
    assert report.max_reach_um == pytest.approx(6.01)
    assert not report.passed


@pytest.mark.parametrize("bottom_space, top_space", [(0.17, 0.25), (0.25, 0.17)])
def test_closest_pair_sets_space(tmp_path, bottom_space, top_space):
    report = check(write(tmp_path / "pairs.gds", bottom=with_gap(5.15, bottom_space),
                         top=with_gap(9.15, top_space)))
    assert report.min_contact_space_um == pytest.approx(0.17)
    assert not report.passed


def test_cut_in_activ_fails(tmp_path):
    report = check(write(tmp_path / "activ_cut.gds", activ_cut=True))
    assert report.reasons == ("no closed Activ loop",)
    assert not report.passed


def test_cut_in_metal_fails(tmp_path):
    report = check(write(tmp_path / "metal_cut.gds", metal_cut=True))
    assert not report.passed
    assert report.reasons[0].startswith("Metal1 leaves 0.1500 um2 of the ring Activ uncovered")
    assert "Metal1 over the ring is not a closed loop" in report.reasons


def test_ring_without_contacts_fails(tmp_path):
    report = check(write(tmp_path / "bare.gds", contacts=False))
    assert report.reasons == ("no contact on the ring",)
    assert report.contacts == 0


@pytest.mark.parametrize("gates, poly", [
    (((9, 9, 11, 10), (25, 9, 26, 10)), ()),
    (((9, 9, 11, 10),), ((5, -0.2, 5.5, 0.5),)),
], ids=["outside", "on_ring"])
def test_device_not_inside_fails(tmp_path, gates, poly):
    report = check(write(tmp_path / "stray.gds", gates=gates, poly=poly))
    assert not report.passed
    assert any(reason.startswith("device not inside the ring near") for reason in report.reasons)


def test_outermost_loop_is_checked(tmp_path):
    # A bare Activ loop at 5..15 um around the gate, with no contact or metal.
    inner = [(5, 5, 15, 5.3), (5, 14.7, 15, 15), (5, 5, 5.3, 15), (14.7, 5, 15, 15)]
    report = check(write(tmp_path / "nested.gds", activ=inner))
    assert report.passed
    assert report.contacts == 160


def test_command_line_exit_status(tmp_path):
    good = write(tmp_path / "good.gds")
    bad = write(tmp_path / "bad.gds", metal_cut=True)

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "porcell.checks.ring", *map(str, paths)],
                              cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)

    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("max reach 0.170 um: pass")
    assert run(good, bad).returncode == 1
    assert run(tmp_path / "absent.gds").returncode == 1
