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


def new_layout(top="ARRAY"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top)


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


def add_array(layout, name, units):
    """A cell of one marked gate per (group, (x0, y0, x1, y1)) unit, in um."""
    cell = layout.create_cell(name)
    for group, gate in units:
        draw_gate(cell, gate)
        draw_marker(cell, group, gate)
    return cell


def place(top, cell, x, y, rotation=kdb.DTrans.R0):
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(rotation, kdb.DVector(x, y))))


def pair(outer, inner, shift_nm=0):
    """outer, inner, outer in a row of 0..5 um, inner moved along x."""
    shift = shift_nm / 1000
    return [(outer, (0, 0, 1, 1)), (inner, (2 + shift, 0, 3 + shift, 1)), (outer, (4, 0, 5, 1))]


def two_arrays(path, hbt_nm, res_nm):
    layout, top = new_layout("BLOCK")
    hbt = add_array(layout, "HBT", pair("QA", "QB", hbt_nm))
    res = add_array(layout, "RES", pair("R1", "R2A", res_nm))
    place(top, hbt, 0, 0)
    place(top, res, 20, 30, kdb.DTrans.R90)
    layout.write(str(path))
    return path


def resistor_string(path, units):
    """BLOCK placing RES, a row of R1 units between two dummies, centred for any count."""
    layout, top = new_layout("BLOCK")
    gates = [("R1", (2 * number, 0, 2 * number + 1, 1)) for number in range(units)]
    res = add_array(layout, "RES", [("dummy", (-2, 0, -1, 1))] + gates
                    + [("dummy", (2 * units, 0, 2 * units + 1, 1))])
    place(top, res, 0, 0)
    layout.write(str(path))
    return path


def write_netlist(path, groups, extra=(), top="BLOCK"):
    """A .subckt with the given number of X<group>_<n> rppd units per group."""
    lines = [f".subckt {top} IN OUT VSS"]
    for group, units in groups:
        lines += [f"X{group}_{number} n{number} n{number + 1} VSS rppd w=0.5u l=2u"
                  for number in range(units)]
    lines += list(extra) + [".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def counted(report):
    return {count.name: (count.layout, count.schematic, count.passed) for count in report.counts}


@pytest.mark.parametrize("hbt_nm, res_nm, failing", [(0, 11, "RES"), (11, 0, "HBT")])
def test_arrays_in_subcells_are_checked_apart(tmp_path, hbt_nm, res_nm, failing):
    report = check(two_arrays(tmp_path / "block.gds", hbt_nm, res_nm))
    assert report.cell == "BLOCK"
    assert [array.cell for array in report.arrays] == ["HBT", "RES"]
    # Each array in its own coordinates, whatever its placement
    for array in report.arrays:
        assert array.centre_um == pytest.approx((2.5, 0.5))
        assert array.passed is (array.cell != failing)
    assert not report.passed
    inner = {"HBT": "QB", "RES": "R2A"}[failing]
    lines = report.lines()
    assert f"{failing} {inner} +11.00 +0.00 FAIL" in lines
    assert [line for line in lines if line.endswith("FAIL")] == [
        f"{failing} {inner} +11.00 +0.00 FAIL",
        f"{tmp_path / 'block.gds'}: cell {failing}, 2 groups, centre (2.5000, 0.5000) um, "
        f"worst {inner} 11.00 nm: FAIL"]


@pytest.mark.parametrize("hbt_nm, res_nm, worst", [(11, 13, "R2A"), (13, 11, "QB")])
def test_worst_group_across_arrays(tmp_path, hbt_nm, res_nm, worst):
    report = check(two_arrays(tmp_path / "block.gds", hbt_nm, res_nm))
    assert report.worst.name == worst
    assert report.worst.offset_um == pytest.approx(0.013)
    assert [array.worst.name for array in report.arrays] == ["QB", "R2A"]


@pytest.mark.parametrize("placing", ["two instances", "instance array"])
def test_cell_placed_twice_is_checked_once(tmp_path, placing):
    layout, top = new_layout("BLOCK")
    hbt = add_array(layout, "HBT", pair("QA", "QB"))
    if placing == "two instances":
        place(top, hbt, 0, 0)
        place(top, hbt, 10, 0)
    else:
        top.insert(kdb.DCellInstArray(hbt.cell_index(), kdb.DTrans(),
                                      kdb.DVector(10, 0), kdb.DVector(0, 10), 2, 1))
    path = tmp_path / "twice.gds"
    layout.write(str(path))
    report = check(path, schematic=write_netlist(tmp_path / "twice.spice", [("QA", 4), ("QB", 2)]))
    assert [array.cell for array in report.arrays] == ["HBT"]
    assert [(group.name, group.units) for group in report.groups] == [("QA", 2), ("QB", 1)]
    assert counted(report) == {"QA": (4, 4, True), "QB": (2, 2, True)}
    assert report.passed
    report = check(path, schematic=write_netlist(tmp_path / "once.spice", [("QA", 2), ("QB", 1)]))
    assert counted(report) == {"QA": (4, 2, False), "QB": (2, 1, False)}
    assert not report.passed


def test_array_cell_may_place_unit_cells(tmp_path):
    # A cell whose only marker is one box is a unit of the array that places it.
    layout, top = new_layout("BLOCK")
    unit = add_array(layout, "UNIT", [("R2A", (0, 0, 1, 1))])
    res = add_array(layout, "RES", [("R1", (0, 0, 1, 1)), ("R1", (4, 0, 5, 1))])
    place(res, unit, 2, 0)
    place(top, res, 0, 0)
    path = tmp_path / "units.gds"
    layout.write(str(path))
    report = check(path)
    assert [array.cell for array in report.arrays] == ["RES"]
    assert [(group.name, group.units) for group in report.groups] == [("R1", 2), ("R2A", 1)]
    assert report.passed


def test_nested_arrays_fail(tmp_path):
    # The top's own markers and the HBT array below it would count QA in both arrays.
    layout, top = new_layout("BLOCK")
    hbt = add_array(layout, "HBT", pair("QA", "QB"))
    place(top, hbt, 0, 0)
    draw_gate(top, (10, 0, 11, 1))
    draw_marker(top, "QA", (10, 0, 11, 1))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="cell BLOCK holds markers and also the array cell HBT"):
        check(path)


@pytest.mark.parametrize("drawn, listed", [(80, 80), (79, 80), (80, 79)])
def test_unit_count_of_a_long_group(tmp_path, drawn, listed):
    # DR-16: LVS compares a merged string within 1%, so one unit taken from
    # a long group passes it; the count must not.
    path = resistor_string(tmp_path / "string.gds", drawn)
    netlist = write_netlist(tmp_path / "string.spice", [("R1", listed)], ["XCORE IN OUT VSS core"])
    report = check(path, schematic=netlist)
    assert report.arrays[0].passed
    assert counted(report) == {"R1": (drawn, listed, drawn == listed)}
    assert report.ignored == 1
    assert report.passed is (drawn == listed)
    verdict = "pass" if drawn == listed else "FAIL"
    assert report.lines()[-2:] == [
        f"BLOCK R1 units layout {drawn} schematic {listed} {verdict}",
        f"{path}: schematic {netlist}, subckt BLOCK, 1 groups counted, "
        f"1 other device lines ignored: {verdict}"]


@pytest.mark.parametrize("groups, expected", [
    ([], {"R1": (3, 0, False)}),
    ([("R1", 3), ("R2", 2)], {"R1": (3, 3, True), "R2": (0, 2, False)}),
], ids=["layout group not in schematic", "schematic group not in layout"])
def test_group_on_one_side_only_fails(tmp_path, groups, expected):
    path = resistor_string(tmp_path / "string.gds", 3)
    netlist = write_netlist(tmp_path / "string.spice", groups, ["XMCS OUT bias VSS VSS sg13_hv_nmos w=1u l=1u"])
    report = check(path, schematic=netlist)
    assert counted(report) == expected
    assert not report.passed


def test_schematic_read_without_regard_to_case(tmp_path):
    # block.spice writes R2A and RBOT in mixed case, over continuation lines,
    # and holds another .subckt with a unit of R2A that must not count.
    layout, top = new_layout("BLOCK")
    res = add_array(layout, "RES", [
        ("dummy", (0, 0, 1, 1)), ("R2A", (2, 0, 3, 1)), ("RBOT", (4, 0, 5, 1)),
        ("RBOT", (6, 0, 7, 1)), ("R2A", (8, 0, 9, 1)), ("dummy", (10, 0, 11, 1))])
    place(top, res, 0, 0)
    path = tmp_path / "block.gds"
    layout.write(str(path))
    report = check(path, schematic=ROOT / "tests/cases/centroid/block.spice")
    assert counted(report) == {"R2A": (2, 2, True), "RBOT": (2, 2, True)}
    assert report.ignored == 2
    assert report.passed


def test_layout_groups_differing_only_in_case_fail(tmp_path):
    layout, top = new_layout("BLOCK")
    place(top, add_array(layout, "RES", pair("R1", "r1")), 0, 0)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="R1 and r1 differ only in case"):
        check(path, schematic=write_netlist(tmp_path / "case.spice", [("R1", 3)]))


GOOD_UNITS = "XR1_0 IN n1 VSS rppd w=0.5u l=2u\nXR1_1 n1 n2 VSS rppd w=0.5u l=2u\n"


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (b"\xff\xfe.subckt BLOCK\n", "cannot read netlist"),
    (".subckt OTHER IN OUT VSS\n" + GOOD_UNITS + ".ends\n", "no .subckt BLOCK"),
    (".subckt BLOCK IN OUT VSS\n" + GOOD_UNITS + "XR1_2 rppd w=0.5u l=2u\n.ends\n",
     "cannot read device line"),
    (".subckt BLOCK IN OUT VSS\n" + GOOD_UNITS + "XR1_2\n.ends\n", "cannot read device line"),
    (".subckt BLOCK IN OUT VSS\n" + GOOD_UNITS, "has no .ends"),
    ("+ IN OUT VSS\n.subckt BLOCK IN OUT VSS\n" + GOOD_UNITS + ".ends\n", "continuation line"),
    (".subckt BLOCK IN OUT VSS\n" + GOOD_UNITS + "xr1_1 n2 OUT VSS rppd\n.ends\n", "listed twice"),
    ((".subckt BLOCK IN OUT VSS\n" + GOOD_UNITS + ".ends\n") * 2, "defined twice"),
], ids=["missing", "unreadable", "no subckt of the top", "instance without nets",
        "instance name alone", "no ends", "continuation first", "instance twice", "subckt twice"])
def test_bad_netlists_fail(tmp_path, text, message):
    path = resistor_string(tmp_path / "string.gds", 2)
    netlist = tmp_path / "bad.spice"
    if isinstance(text, bytes):
        netlist.write_bytes(text)
    elif text is not None:
        netlist.write_text(text)
    with pytest.raises(CheckError, match=message):
        check(path, schematic=netlist)


def test_nothing_to_count_fails(tmp_path):
    path = resistor_string(tmp_path / "dummies.gds", 0)
    netlist = write_netlist(tmp_path / "core.spice", [], ["XCORE IN OUT VSS core"])
    with pytest.raises(CheckError, match="no unit group to count"):
        check(path, schematic=netlist)


def test_command_line_with_schematic(tmp_path):
    path = resistor_string(tmp_path / "string.gds", 80)
    good = write_netlist(tmp_path / "good.spice", [("R1", 80)])
    short = write_netlist(tmp_path / "short.spice", [("R1", 79)])

    def run(netlist):
        return subprocess.run([sys.executable, "-m", "porcell.checks.centroid", str(path),
                               "--schematic", str(netlist)],
                              cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)

    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "BLOCK R1 units layout 80 schematic 80 pass" in result.stdout.splitlines()
    result = run(short)
    assert result.returncode == 1
    assert "BLOCK R1 units layout 80 schematic 79 FAIL" in result.stdout.splitlines()
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("ERROR")


@pytest.mark.parametrize("instances, passed", [(1, False), (2, True), (3, False)])
def test_units_of_a_placed_subcircuit_count_once_for_each_instance(tmp_path, instances, passed):
    # The layout draws 4 units of R1; the schematic's BLOCK places a core of 2 units of R1
    path = resistor_string(tmp_path / "string.gds", 4)
    core = ".subckt core A B VSS\nXR1_1 A M VSS rppd w=1u l=1u\nXR1_2 M B VSS rppd w=1u l=1u\n.ends\n"
    placed = "".join(f"XCORE{index} A B VSS core\n" for index in range(instances))
    netlist = tmp_path / "block.spice"
    netlist.write_text(f".subckt BLOCK A B VSS\n{placed}.ends\n{core}")
    report = check(path, schematic=netlist)
    assert counted(report) == {"R1": (4, 2 * instances, passed)}
    assert report.ignored == 0
    assert report.passed is passed


def test_a_subcircuit_that_places_itself_fails(tmp_path):
    path = resistor_string(tmp_path / "string.gds", 2)
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt BLOCK A B VSS\nXLOOP A B VSS loop\n.ends\n"
                       ".subckt loop A B VSS\nXAGAIN A B VSS loop\n.ends\n")
    with pytest.raises(CheckError, match="places itself"):
        check(path, schematic=netlist)
