import pytest

from porcell.checks import CheckError, centroid, latchup, ring, wide_metal
from support import CELLS, build

CHECKS = [centroid, ring, latchup, wide_metal]


@pytest.mark.parametrize("check", CHECKS, ids=lambda module: module.__name__.split(".")[-1])
def test_missing_and_garbled_files_fail(tmp_path, check):
    with pytest.raises(CheckError, match="no such file"):
        check.check(tmp_path / "absent.gds")
    # A valid GDS header followed by junk
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 4)
    with pytest.raises(CheckError, match="cannot read GDS"):
        check.check(junk)


@pytest.mark.parametrize("check", [latchup, wide_metal], ids=["latchup", "wide_metal"])
@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_pass_the_rule_scripts(tmp_path, check, cell):
    report = check.check(build(cell, tmp_path))
    assert report.passed, report.lines()
