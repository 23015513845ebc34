"""Tests of the wide-metal spacing check."""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

from porcell.checks import latchup
from porcell.checks.wide_metal import check
from porcell.tech import kit_root, layer

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "rules"


def write(path, shapes):
    """A top cell of (layer, (x0, y0, x1, y1)) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, box in shapes:
        top.shapes(layout.layer(*layer(name))).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def pair(name, first, second, space, run, x=0.0):
    """A line first um wide and one second um wide space um to its right, beside it over run um."""
    return [(name, (x, 0, x + first, run + 2)),
            (name, (x + first + space, 1, x + first + space + second, 1 + run))]


LIMITS = [
    # rule, layer, wide line, other line, space, run, flagged
    ("M1.e", "Metal1", 0.50, 0.16, 0.21, 2.0, True),
    ("M1.e", "Metal1", 0.50, 0.16, 0.22, 2.0, False),
    ("M1.e", "Metal1", 0.30, 0.16, 0.21, 2.0, False),
    ("M1.e", "Metal1", 0.50, 0.16, 0.21, 1.0, False),
    ("M1.e", "Metal1", 0.50, 0.16, 0.21, 1.005, True),
    ("Mn.e", "Metal2", 0.50, 0.20, 0.23, 2.0, True),
    ("Mn.e", "Metal2", 0.50, 0.20, 0.24, 2.0, False),
    ("Mn.e", "Metal2", 0.39, 0.20, 0.23, 2.0, False),
    ("Mn.e", "Metal2", 0.50, 0.20, 0.23, 1.0, False),
    ("Mn.e", "Metal5", 0.50, 0.20, 0.23, 2.0, True),
    ("Mn.e", "Metal5", 0.50, 0.20, 0.24, 2.0, False),
    ("Mn.e", "Metal5", 0.39, 0.20, 0.23, 2.0, False),
    ("Mn.e", "Metal5", 0.50, 0.20, 0.23, 1.0, False),
    ("M1.f", "Metal1", 12.0, 0.16, 0.59, 12.0, True),
    ("M1.f", "Metal1", 12.0, 0.16, 0.60, 12.0, False),
    ("M1.f", "Metal1", 10.0, 0.16, 0.59, 12.0, False),
    ("M1.f", "Metal1", 12.0, 0.16, 0.59, 10.0, False),
    ("Mn.f", "Metal4", 12.0, 0.20, 0.59, 12.0, True),
    ("Mn.f", "Metal4", 12.0, 0.20, 0.60, 12.0, False),
    ("Mn.f", "Metal4", 10.0, 0.20, 0.59, 12.0, False),
    ("Mn.f", "Metal4", 12.0, 0.20, 0.59, 10.0, False),
    ("TM2.bR", "TopMetal2", 6.0, 2.0, 4.99, 60.0, True),
    ("TM2.bR", "TopMetal2", 6.0, 2.0, 5.00, 60.0, False),
    ("TM2.bR", "TopMetal2", 5.0, 2.0, 4.99, 60.0, False),
    ("TM2.bR", "TopMetal2", 6.0, 2.0, 4.99, 50.0, False),
]


@pytest.mark.parametrize("rule, name, first, second, space, run, flagged", LIMITS,
                         ids=[f"{case[1]}-w{case[2]}-s{case[4]}-run{case[5]}" for case in LIMITS])
def test_limits(tmp_path, rule, name, first, second, space, run, flagged):
    report = check(write(tmp_path / "limit.gds", pair(name, first, second, space, run)))
    assert {violation.rule for violation in report.violations} == ({rule} if flagged else set())
    assert report.passed is not flagged
    if flagged:
        assert report.worst.layer == name
        assert report.worst.space_um == pytest.approx(space)
        assert f"({rule})" in report.reasons[0]


@pytest.mark.parametrize("rule, name, width, space, run", [
    ("M1.e", "Metal1", 0.50, 0.21, 2.0),
    ("Mn.e", "Metal2", 0.50, 0.23, 2.0),
    ("M1.f", "Metal1", 12.0, 0.59, 12.0),
    ("TM2.bR", "TopMetal2", 6.0, 4.99, 60.0),
])
def test_two_wide_lines(tmp_path, rule, name, width, space, run):
    # The kit's deck misses these, test_kit_deck_misses_two_wide_lines shows it for Metal1.
    report = check(write(tmp_path / "wide_wide.gds", pair(name, width, width, space, run)))
    assert {violation.rule for violation in report.violations} == {rule}
    assert report.worst.space_um == pytest.approx(space)


@pytest.mark.parametrize("order", [1, -1], ids=["close_first", "close_last"])
def test_closest_space_is_worst(tmp_path, order):
    # One wide Metal1 line, a narrow line 0.20 um to its left and one 0.21 um to its right.
    shapes = [("Metal1", (-0.36, 1, -0.20, 4)), ("Metal1", (0.71, 1, 0.87, 4))][::order]
    report = check(write(tmp_path / "sides.gds", [("Metal1", (0, 0, 0.5, 5))] + shapes))
    assert sorted(round(violation.space_um, 3) for violation in report.violations) == [0.20, 0.21]
    assert report.worst.space_um == pytest.approx(0.20)
    assert report.reasons[0].startswith("Metal1 space 0.200 um")
    assert report.reasons[0].endswith(", 1 more")


@pytest.mark.parametrize("order", [1, -1], ids=["metal1_first", "metal3_first"])
def test_largest_shortfall_is_worst(tmp_path, order):
    # Metal1 0.21 um is 0.01 um short of M1.e, Metal3 0.20 um is 0.04 um short of Mn.e.
    groups = [pair("Metal1", 0.5, 0.16, 0.21, 2.0), pair("Metal3", 0.5, 0.2, 0.20, 2.0, x=10)]
    report = check(write(tmp_path / "rules.gds", sum(groups[::order], [])))
    assert len(report.violations) == 2
    assert (report.worst.rule, report.worst.layer) == ("Mn.e", "Metal3")
    assert report.worst.shortfall_um == pytest.approx(0.04)
    assert "worst Metal3 0.200 um of 0.24 um (Mn.e)" in report.lines()[-1]


@pytest.mark.parametrize("cover, passed", [((-1, -1, 7, 63), True), ((10, -1, 14, 63), False)],
                         ids=["wide_line", "narrow_line"])
def test_inductor_area_is_exempt_from_tm2_br(tmp_path, cover, passed):
    # Only the wide line under IND is exempt, as in the kit's deck.
    shapes = pair("TopMetal2", 6.0, 2.0, 4.99, 60.0) + [("IND", cover)]
    assert check(write(tmp_path / "ind.gds", shapes)).passed is passed


def test_command_line_exit_status(tmp_path):
    good = write(tmp_path / "good.gds", pair("Metal1", 0.5, 0.16, 0.22, 2.0))
    bad = write(tmp_path / "bad.gds", pair("Metal1", 0.5, 0.16, 0.21, 2.0))
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout")

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "porcell.checks.wide_metal",
                               *map(str, paths)],
                              cwd=ROOT, env=dict(os.environ), capture_output=True, text=True)

    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("no wide-metal violation: pass")
    result = run(good, bad)
    assert result.returncode == 1
    assert "worst Metal1 0.210 um of 0.22 um (M1.e)" in result.stdout
    assert run(tmp_path / "absent.gds").returncode == 1
    assert run(good, junk).returncode == 1


def read_case(path):
    shapes = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, *box = line.split()
            shapes.append((name, tuple(float(value) for value in box)))
    return shapes


def deck_flags(gds, run_dir):
    """Rules that the kit's DRC deck flags on a layout, from its metal and latch-up tables."""
    script = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    tables = ["metal1", "metaln", "topmetal2", "latchup"]
    result = subprocess.run(
        [sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}",
         *[f"--table={table}" for table in tables]],
        cwd=run_dir.parent, capture_output=True, text=True, timeout=300)
    # The script exits 1 both on violations and on a failed run, so the
    # result database decides.
    databases = list(run_dir.glob("*.lyrdb"))
    assert len(databases) == 1, result.stdout[-3000:] + result.stderr[-3000:]
    items = ElementTree.parse(databases[0]).getroot().find("items")
    return {item.findtext("category").strip("'") for item in items}


def test_kit_deck_agrees(tmp_path):
    # Both tools on one layout with wide-metal spaces on either side of their
    # limits and an LU.b violation. The two tools part on two wide lines (the
    # deck flags none, test_two_wide_lines) and on LU.b, where the deck flags
    # only N+ Activ shapes wholly out of reach and takes uncontacted P+ Activ
    # as a tie; the layout holds none of these.
    gds = write(tmp_path / "agreement.gds", read_case(CASES / "deck_agreement.txt"))
    report = check(gds)
    script = {violation.rule.replace("Mn", f"M{violation.layer[-1]}")
              for violation in report.violations}
    lu_report = latchup.check(gds)
    if not lu_report.passed:
        script.add("LU.b")
    compared = {"LU.b", "TM2.bR", "M1.e", "M1.f"}
    compared |= {f"M{index}.{suffix}" for index in range(2, 6) for suffix in "ef"}
    deck = deck_flags(gds, tmp_path / "deck") & compared
    assert script == deck == {"M1.e", "M2.e", "M5.f", "TM2.bR", "LU.b"}
    assert lu_report.max_distance_um == pytest.approx(26.0, abs=1e-6)
    assert len(report.violations) == 4


def test_kit_deck_misses_two_wide_lines(tmp_path):
    # The deck measures from the wide parts to the rest of the layer, so a wide
    # neighbour's own edge hides the space; our script flags it.
    gds = write(tmp_path / "wide_wide.gds", pair("Metal1", 0.50, 0.50, 0.21, 2.0))
    assert {violation.rule for violation in check(gds).violations} == {"M1.e"}
    assert "M1.e" not in deck_flags(gds, tmp_path / "deck")
