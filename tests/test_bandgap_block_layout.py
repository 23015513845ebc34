import subprocess

import klayout.db as db
import pytest

from blocks.bandgap import top_layout
from porcell import patterns, tech
from porcell.checks import centroid, ring
from support import ROOT, without_one_unit

NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    run = subprocess.run(["make", "-s", "build/netlist/bandgap.spice"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return top_layout.build(tmp_path_factory.mktemp("block") / "bandgap.gds")


def test_block_units_match_the_schematic_core_included(block):
    report = centroid.check(block, schematic=NETLIST)
    assert report.passed, "\n".join(report.lines())
    counted = {count.name: count.layout for count in report.counts}
    assert counted["MPASS"] == 16 and counted["CC"] == 16 and counted["RBOT"] == 94 and counted["RF"] == 80


def test_a_unit_missing_from_the_pass_mirror_fails(block, tmp_path):
    cut = without_one_unit(block, tmp_path / "cut.gds", "mirror", "MPASS")
    report = centroid.check(cut, schematic=NETLIST)
    assert not report.passed
    assert "bandgap MPASS units layout 15 schematic 16 FAIL" in report.lines()


def test_every_device_of_the_block_is_in_a_ring(block):
    report = ring.check(block)
    assert report.passed, "\n".join(report.lines())
    cells = {item.cell for item in report.rings}
    assert {"mirror", "pair", "load", "bias", "caps", "resistors", "pmos_rows", "nmos_rows", "trim_pmos"} <= cells


def test_block_ports_are_labelled_on_the_top_cell(block):
    layout = db.Layout()
    layout.read(str(block))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != tech.MARKER:
            found |= {shape.text_string for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert found == {"VDD", "VSS", "VREF", "IBIAS1", "IBIAS2"} | {f"TRIM{bit}" for bit in range(5)}


@pytest.mark.parametrize("counts", [(16, 4, 2), (2, 4, 2), (4, 2, 2), (30, 2, 8)])
def test_capacitor_core_is_point_symmetric_with_dummies_at_its_edge(counts):
    core = top_layout.cap_core(counts)
    rows = core.split("/")
    assert all(len(row) == top_layout.CAP_COLUMNS for row in rows) and len(rows) % 2 == 0
    assert rows == [row[::-1] for row in rows[::-1]]
    assert patterns.counts(core) == dict(zip(patterns.GROUP_LETTERS, counts))
    patterns.check_centroid(core)


@pytest.mark.parametrize("counts", [(15, 4, 2), (16, 0, 2), (16, 4, 2.0), (16, True, 2)])
def test_capacitor_core_refuses_odd_or_garbled_counts(counts):
    with pytest.raises(ValueError, match="even whole numbers"):
        top_layout.cap_core(counts)


@pytest.mark.parametrize("width, units, finger", [(40.0, 16, 1.25), (0.6, 1, 0.3), (20.0, 2, 5.0)])
def test_finger_width_of_a_device_in_units(width, units, finger):
    assert top_layout.finger(width, units) == finger


def test_finger_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="does not split"):
        top_layout.finger(1.0, 3)
