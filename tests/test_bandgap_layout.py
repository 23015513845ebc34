import subprocess

import klayout.db as db
import pytest

from blocks.bandgap import layout as core_layout
from porcell import tech
from porcell.checks import centroid
from support import ROOT, without_one_unit

NETLIST = ROOT / "build" / "netlist" / "bandgap_core.spice"


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    run = subprocess.run(["make", "-s", "build/netlist/bandgap_core.spice"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return core_layout.build(tmp_path_factory.mktemp("core") / "bandgap_core.gds")


def test_core_units_match_the_schematic(core):
    report = centroid.check(core, schematic=NETLIST)
    assert report.passed, "\n".join(report.lines())


def test_a_unit_taken_from_the_longest_string_fails(core, tmp_path):
    # LVS merges the 94 units of RBOT and compares them within 1%, which 93 only just misses;
    # the count fails on any one unit (DR-16).
    cut = without_one_unit(core, tmp_path / "cut.gds", "rppd_core", "RBOT", instance=True)
    report = centroid.check(cut, schematic=NETLIST)
    assert not report.passed
    assert any(line.startswith("bandgap_core RBOT units layout 93 schematic 94 FAIL") for line in report.lines())


def test_core_ports_are_labelled_on_the_top_cell(core):
    layout = db.Layout()
    layout.read(str(core))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if (info.layer, info.datatype) != tech.MARKER:
                found.add(shape.text_string)
    assert found == {"VREF", "NA", "NB", "VSS"} | {f"TRIMB{bit}" for bit in range(5)}
    # No label of a primitive is left below the top cell
    label_layers = {key for name, key in tech.layer_table().items() if name.endswith(".text")}
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) in label_layers:
                assert cell.shapes(index).is_empty(), (cell.name, info)


def test_rppd_pattern_holds_every_unit_in_four_point_symmetric_rows():
    from blocks.bandgap.make_sch import sizes
    from porcell import patterns

    groups = core_layout.resistors(sizes())
    pattern = core_layout.rppd_pattern(groups)
    rows = pattern.split("/")
    assert len(rows) == 4 and rows[3] == rows[0][::-1] and rows[2] == rows[1][::-1]
    patterns.check_centroid(pattern)
    for letter, resistor in groups.items():
        assert pattern.count(letter) == resistor.series * resistor.parallel, resistor.name
        if resistor.parallel == 1:
            # A single strand passes the inner rows only with an odd count
            assert rows[1].count(letter) % 2 == 1, resistor.name


@pytest.mark.parametrize("units", [(8, 26, 14, 94), (10, 30, 12, 80), (6, 24, 16, 100)])
def test_rows_balance_for_other_unit_counts(units):
    chosen = dict(zip(("r1_units", "r2_units", "rtop_units", "rbot_units"), units))
    groups = core_layout.resistors(chosen)
    shares = core_layout.row_shares(groups)
    for letter, resistor in groups.items():
        assert sum(shares[letter]) * 2 == resistor.series * resistor.parallel
    outer = sum(counts[0] for counts in shares.values())
    inner = sum(counts[1] for counts in shares.values())
    assert abs(outer - inner) <= 2
    core_layout.rppd_pattern(groups)
