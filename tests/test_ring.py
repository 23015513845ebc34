"""Tests of the guard ring check."""

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from porcell.checks.gds import CheckError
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


def draw_contacts(cell, bottom=DENSE, top=DENSE):
    """Contacts along the bottom and top sides at the centres given, dense up the others."""
    centres = ([(x, NEAR) for x in bottom] + [(x, FAR) for x in top]
               + [(NEAR, y) for y in DENSE[1:-1]] + [(FAR, y) for y in DENSE[1:-1]])
    for x, y in centres:
        shapes(cell, layer("Cont")).insert(kdb.DBox(
            x - HALF_CONTACT, y - HALF_CONTACT, x + HALF_CONTACT, y + HALF_CONTACT))


def draw_gate(cell, gate, name="A"):
    x0, y0, x1, y1 = gate
    shapes(cell, layer("Activ")).insert(kdb.DBox(x0 - 0.3, y0, x1 + 0.3, y1))
    shapes(cell, layer("GatPoly")).insert(kdb.DBox(x0, y0 - 0.2, x1, y1 + 0.2))
    if name:
        shapes(cell, MARKER).insert(kdb.DBox(x0 - 0.4, y0 - 0.3, x1 + 0.4, y1 + 0.3))
        shapes(cell, MARKER).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x0, y0))))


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
        draw_contacts(guard, bottom, top)
    for gate in gates:
        draw_gate(cell, gate)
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


def test_layout_without_markers_is_one_cell(tmp_path):
    # An unmarked gate inside the ring, and one outside it
    inside = write(tmp_path / "inside.gds", gates=(), poly=((9, 8.8, 11, 10.2),),
                   activ=((8.7, 9, 11.3, 10),))
    outside = write(tmp_path / "outside.gds", gates=(), poly=((25, 8.8, 27, 10.2),),
                    activ=((24.7, 9, 27.3, 10),))
    report = check(inside)
    assert [ring.cell for ring in report.rings] == ["RINGED"]
    assert report.passed
    report = check(outside)
    assert report.reasons == ("device not inside the ring near (26.000, 9.500)",)


def ringed(layout, name, metal_cut=False, ring=True):
    """An array cell of two marked gates inside a dense ring of its own, as in write."""
    cell = layout.create_cell(name)
    if ring:
        track(cell, layer("Activ"), False)
        track(cell, layer("Metal1"), metal_cut)
        draw_contacts(cell)
    draw_gate(cell, (5, 9, 7, 10), "A")
    draw_gate(cell, (13, 9, 15, 10), "B")
    return cell


def place(top, cell, x, y, rotation=kdb.DTrans.R0):
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(rotation, kdb.DVector(x, y))))


def write_block(path, cut=(), bare=(), stray=None, stray_cell="BLOCK", marked=False):
    """BLOCK placing HBT at the origin and RES turned by 90 degrees at (60, 0).

    The cells named in cut have their Metal1 loop cut, those in bare have no
    ring; a stray gate (x0, y0, x1, y1) in top coordinates goes into stray_cell,
    BLOCK itself or a plain subcell placed at the origin.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("BLOCK")
    hbt = ringed(layout, "HBT", "HBT" in cut, "HBT" not in bare)
    res = ringed(layout, "RES", "RES" in cut, "RES" not in bare)
    place(top, hbt, 0, 0)
    place(top, res, 60, 0, kdb.DTrans.R90)
    if stray is not None:
        holder = top
        if stray_cell != "BLOCK":
            holder = layout.create_cell(stray_cell)
            place(top, holder, 0, 0)
        draw_gate(holder, stray, "C" if marked else None)
    layout.write(str(path))
    return path


def test_array_cells_are_checked_apart(tmp_path):
    report = check(write_block(tmp_path / "block.gds"))
    assert report.passed
    assert [ring.cell for ring in report.rings] == ["HBT", "RES"]
    assert [ring.contacts for ring in report.rings] == [160, 160]
    assert report.strays == ()
    assert report.lines()[-1].endswith(
        "cell BLOCK, 2 ring cells, 0 cells with devices outside every ring: pass")
    with pytest.raises(ValueError, match="2 ring cells"):
        report.contacts


@pytest.mark.parametrize("broken", ["HBT", "RES"])
def test_broken_ring_names_its_cell(tmp_path, broken):
    report = check(write_block(tmp_path / "block.gds", cut=(broken,)))
    assert not report.passed
    for ring in report.rings:
        assert ring.passed is (ring.cell != broken)
    failing = [ring for ring in report.rings if not ring.passed][0]
    # In the cell's own coordinates, whatever its placement
    assert failing.reasons[0] == ("Metal1 leaves 0.1500 um2 of the ring Activ uncovered "
                                  "near (20.150, 10.250)")
    assert f"{broken} Metal1 over the ring is not a closed loop" in report.lines()
    assert any(line.startswith(f"{tmp_path / 'block.gds'}: cell {broken}, ")
               and line.endswith("FAIL") for line in report.lines())


@pytest.mark.parametrize("bare", ["HBT", "RES"])
def test_array_cell_without_ring_fails(tmp_path, bare):
    report = check(write_block(tmp_path / "block.gds", bare=(bare,)))
    assert not report.passed
    assert {ring.cell: ring.reasons for ring in report.rings}[bare] == ("no closed Activ loop",)
    assert all(ring.passed for ring in report.rings if ring.cell != bare)
    # Its devices are reported once, by its own check.
    assert report.strays == ()


@pytest.mark.parametrize("placing", ["two instances", "instance array"])
def test_cell_placed_twice_is_checked_once(tmp_path, placing):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("BLOCK")
    hbt = ringed(layout, "HBT")
    if placing == "two instances":
        place(top, hbt, 0, 0)
        place(top, hbt, 0, 30)
    else:
        top.insert(kdb.DCellInstArray(hbt.cell_index(), kdb.DTrans(),
                                      kdb.DVector(0, 30), kdb.DVector(30, 0), 2, 1))
    place(top, ringed(layout, "RES"), 60, 0, kdb.DTrans.R90)
    # A gate in the hole of the second HBT, covered by that placement only
    draw_gate(top, (9, 32, 11, 33), None)
    path = tmp_path / "block.gds"
    layout.write(str(path))
    report = check(path)
    assert [ring.cell for ring in report.rings] == ["HBT", "RES"]
    assert sum(line.startswith(f"{path}: cell HBT,") for line in report.lines()) == 1
    assert report.passed


@pytest.mark.parametrize("where", ["BLOCK", "LOOSE"])
def test_device_outside_every_ring_fails(tmp_path, where):
    report = check(write_block(tmp_path / "block.gds", stray=(25, 30, 27, 31), stray_cell=where))
    assert not report.passed
    assert all(ring.passed for ring in report.rings)
    assert report.strays == (f"device in cell {where} outside every ring near (26.000, 30.500)",)
    assert report.lines()[-2:] == [
        f"BLOCK device in cell {where} outside every ring near (26.000, 30.500)",
        f"{tmp_path / 'block.gds'}: cell BLOCK, 2 ring cells, "
        f"1 cells with devices outside every ring: FAIL"]


@pytest.mark.parametrize("gate, passed", [
    ((9, 2, 11, 3), True),
    ((45, 2, 47, 3), True),
    ((9, 0.30, 11, 1), True),
    ((9, 0.29, 11, 1), False),
], ids=["inside_hbt", "inside_res", "on_hole_edge", "on_ring"])
def test_device_in_a_ring_hole_is_covered(tmp_path, gate, passed):
    report = check(write_block(tmp_path / "block.gds", stray=gate))
    assert report.passed is passed
    assert len(report.strays) == (0 if passed else 1)


def test_marked_device_beside_array_cells_fails(tmp_path):
    # The top then holds markers of its own besides the arrays below it.
    path = write_block(tmp_path / "block.gds", stray=(25, 30, 27, 31), marked=True)
    with pytest.raises(CheckError, match="cell BLOCK holds markers and also the array cell HBT"):
        check(path)


def test_missing_or_garbled_block_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds")
    whole = write_block(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    with pytest.raises(CheckError, match="cannot read GDS"):
        check(cut)
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(7, 250)) * 8)
    with pytest.raises(CheckError, match="not a GDS file"):
        check(junk)


def test_command_line_on_blocks(tmp_path):
    good = write_block(tmp_path / "good.gds")
    bad = write_block(tmp_path / "bad.gds", cut=("RES",))

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "porcell.checks.ring", *map(str, paths)],
                              cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)

    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        f"{good}: cell HBT, 160 ring contacts, min space 0.340 um, max reach 0.170 um: pass",
        f"{good}: cell RES, 160 ring contacts, min space 0.340 um, max reach 0.170 um: pass",
        f"{good}: cell BLOCK, 2 ring cells, 0 cells with devices outside every ring: pass"]
    result = run(good, bad)
    assert result.returncode == 1
    assert "RES Metal1 over the ring is not a closed loop" in result.stdout.splitlines()
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("ERROR")


@pytest.mark.parametrize("ring, passed", [(True, True), (False, False)])
def test_unmarked_cell_with_its_own_ring(tmp_path, ring, passed):
    # Unmatched devices drawn by a cell inside its own ring, beside the array cells
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("BLOCK")
    place(top, ringed(layout, "HBT"), 0, 0)
    rows = layout.create_cell("ROWS")
    if ring:
        track(rows, layer("Activ"), False)
        track(rows, layer("Metal1"), False)
        draw_contacts(rows)
    draw_gate(rows, (9, 9, 11, 10), None)
    place(top, rows, 0, 40)
    path = tmp_path / "block.gds"
    layout.write(str(path))
    report = check(path)
    assert report.passed is passed
    if ring:
        assert [item.cell for item in report.rings] == ["HBT", "ROWS"]
    else:
        assert report.strays == ("device in cell ROWS outside every ring near (10.000, 49.500)",)
