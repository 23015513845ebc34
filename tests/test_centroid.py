"""Tests of the common-centroid check."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from porcell.checks.centroid import check
from porcell.checks.gds import CheckError
from porcell.tech import MARKER, layer

ROOT = Path(__file__).resolve().parents[1]


def shapes(cell, source):
    return cell.shapes(cell.layout().layer(*source))


def draw_gate(cell, gate):
    x0, y0, x1, y1 = gate
    shapes(cell, layer("Activ")).insert(kdb.DBox(x0 - 0.3, y0, x1 + 0.3, y1))
    shapes(cell, layer("GatPoly")).insert(kdb.DBox(x0, y0 - 0.2, x1, y1 + 0.2))


def draw_marker(cell, name, gate, labels=1):
    x0, y0, x1, y1 = gate
    shapes(cell, MARKER).insert(kdb.DBox(x0 - 0.4, y0 - 0.3, x1 + 0.4, y1 + 0.3))
    for number in range(labels):
        position = kdb.DVector((x0 + x1) / 2, (y0 + y1) / 2 + 0.1 * number)
        shapes(cell, MARKER).insert(kdb.DText(name, kdb.DTrans(position)))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("ARRAY")


def write(path, units):
    """One marked gate per (name, (x0, y0, x1, y1)) unit, in um."""
    layout, top = new_layout()
    for name, gate in units:
        draw_gate(top, gate)
        draw_marker(top, name, gate)
    layout.write(str(path))
    return path


def row(gates, axis):
    """Gates given along x, turned onto y when axis is y."""
    if axis == "x":
        return gates
    return [(name, (y0, x0, y1, x1)) for name, (x0, y0, x1, y1) in gates]


def test_centroid_of_unequal_boxes(tmp_path):
    # Boxes of 2x1 um at x 0..2 and 4x1 um at x 6..10:
    # x = (2*1 + 4*8) / 6 = 5.6667 um, y = 0.5 um; the array centre is (5, 0.5).
    path = write(tmp_path / "unequal.gds", [("A", (0, 0, 2, 1)), ("A", (6, 0, 10, 1))])
    report = check(path)
    group, = report.groups
    assert (group.name, group.units) == ("A", 2)
    assert group.area_um2 == pytest.approx(6.0)
    assert group.x_um == pytest.approx(5.6667, abs=1e-4)
    assert group.y_um == pytest.approx(0.5)
    assert report.centre_um == pytest.approx((5.0, 0.5))
    assert group.dx_um == pytest.approx(0.6667, abs=1e-4)
    assert not report.passed


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("offset_nm, passed", [(10, True), (11, False), (-10, True), (-11, False)])
def test_tolerance_limit(tmp_path, axis, offset_nm, passed):
    # A sits at 2.5 um, the centre of the 0..5 um array; B is moved off it.
    shift = offset_nm / 1000
    gates = [("A", (0, 0, 1, 1)), ("B", (2 + shift, 0, 3 + shift, 1)), ("A", (4, 0, 5, 1))]
    report = check(write(tmp_path / "limit.gds", row(gates, axis)))
    offsets = {group.name: (group.dx_um, group.dy_um) for group in report.groups}
    along = 0 if axis == "x" else 1
    assert offsets["A"] == pytest.approx((0, 0))
    assert offsets["B"][along] == pytest.approx(shift)
    assert offsets["B"][1 - along] == pytest.approx(0)
    assert report.passed is passed
    assert report.worst.name == "B"


@pytest.mark.parametrize("a_nm, b_nm, worst", [(4, 16, "B"), (16, 4, "A")])
def test_worst_group(tmp_path, a_nm, b_nm, worst):
    # Dummies span 0..12 um, centre 6 um; moving one gate of a pair by 2d
    # moves the pair's centroid by d.
    a, b = a_nm / 1000, b_nm / 1000
    path = write(tmp_path / "worst.gds", [
        ("dummy", (0, 0, 1, 1)), ("dummy", (11, 0, 12, 1)),
        ("A", (2, 0, 3, 1)), ("A", (9 + 2 * a, 0, 10 + 2 * a, 1)),
        ("B", (4, 0, 5, 1)), ("B", (7 + 2 * b, 0, 8 + 2 * b, 1)),
    ])
    report = check(path)
    groups = {group.name: group for group in report.groups}
    assert groups["A"].dx_um == pytest.approx(a)
    assert groups["B"].dx_um == pytest.approx(b)
    assert groups["dummy"].dx_um == pytest.approx(0)
    assert report.worst.name == worst
    assert report.worst.offset_um == pytest.approx(0.016)
    assert not groups[worst].passed
    assert [group.name for group in report.groups if not group.passed] == [worst]
    assert not report.passed


def test_units_read_through_hierarchy(tmp_path):
    layout, top = new_layout()
    unit_a = layout.create_cell("UNIT_A")
    unit_b = layout.create_cell("UNIT_B")
    for cell, name in [(unit_a, "A"), (unit_b, "B")]:
        draw_gate(cell, (0, 0, 1, 1))
        draw_marker(cell, name, (0, 0, 1, 1))
    top.insert(kdb.DCellInstArray(unit_a.cell_index(), kdb.DTrans(kdb.DVector(0, 0))))
    top.insert(kdb.DCellInstArray(unit_b.cell_index(), kdb.DTrans(kdb.DVector(2, 0))))
    # Rotated by 180 degrees about the origin, then moved: lands at x 4..5, y 0..1.
    top.insert(kdb.DCellInstArray(unit_a.cell_index(), kdb.DTrans(kdb.DTrans.R180, kdb.DVector(5, 1))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    report = check(path)
    groups = {group.name: group for group in report.groups}
    assert groups["A"].units == 2
    assert (groups["A"].x_um, groups["A"].y_um) == pytest.approx((2.5, 0.5))
    assert report.centre_um == pytest.approx((2.5, 0.5))
    assert report.passed


def no_marker(top):
    draw_gate(top, (0, 0, 1, 1))


def box_without_text(top):
    draw_gate(top, (0, 0, 1, 1))
    draw_marker(top, "A", (0, 0, 1, 1), labels=0)


def box_with_two_texts(top):
    draw_gate(top, (0, 0, 1, 1))
    draw_marker(top, "A", (0, 0, 1, 1), labels=2)


def text_outside(top):
    draw_gate(top, (0, 0, 1, 1))
    draw_marker(top, "A", (0, 0, 1, 1))
    shapes(top, MARKER).insert(kdb.DText("B", kdb.DTrans(kdb.DVector(5, 5))))


def marker_without_device(top):
    draw_gate(top, (0, 0, 1, 1))
    draw_marker(top, "A", (0, 0, 1, 1))
    draw_marker(top, "B", (3, 0, 4, 1))


def two_top_cells(top):
    draw_gate(top, (0, 0, 1, 1))
    draw_marker(top, "A", (0, 0, 1, 1))
    top.layout().create_cell("SPARE")


@pytest.mark.parametrize("fault, message", [
    (no_marker, "no marker"),
    (box_without_text, "has no text"),
    (box_with_two_texts, "several texts"),
    (text_outside, "outside any marker box"),
    (marker_without_device, "no device area"),
    (two_top_cells, "several top cells"),
])
def test_unmarked_layouts_fail(tmp_path, fault, message):
    layout, top = new_layout()
    fault(top)
    path = tmp_path / "fault.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match=message):
        check(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_garbled_files_fail(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(7, 250)) * 8)
    with pytest.raises(CheckError, match="not a GDS file"):
        check(junk)
    whole = write(tmp_path / "whole.gds", [("A", (0, 0, 1, 1))])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    with pytest.raises(CheckError, match="cannot read GDS"):
        check(cut)


def test_command_line_exit_status(tmp_path):
    good = write(tmp_path / "good.gds", [("A", (0, 0, 1, 1)), ("B", (2, 0, 3, 1)),
                                         ("A", (4, 0, 5, 1))])
    bad = write(tmp_path / "bad.gds", [("A", (0, 0, 1, 1)), ("B", (2.011, 0, 3.011, 1)),
                                       ("A", (4, 0, 5, 1))])

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "porcell.checks.centroid", *map(str, paths)],
                              cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)

    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[:2] == ["ARRAY A +0.00 +0.00 pass",
                                              "ARRAY B +0.00 +0.00 pass"]
    result = run(good, bad)
    assert result.returncode == 1
    assert "ARRAY B +11.00 +0.00 FAIL" in result.stdout.splitlines()
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "ERROR" in result.stdout.splitlines()[-1]
