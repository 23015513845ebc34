import ast

import pytest

from support import CELLS, ROOT, build, groups_in, load_script


@pytest.mark.parametrize("cell, units", [
    ("nmos_mirror_id", {"A": 1, "B": 4, "dummy": 2}),
    ("pmos_mirror_cc", {"A": 2, "B": 2, "C": 4, "dummy": 4}),
    ("nmos_pair_cc", {"A": 4, "B": 4, "dummy": 4}),
    ("hbt_array_1x8", {"A": 1, "B": 8, "dummy": 16}),
    ("hbt_array_4x32", {"A": 4, "B": 32, "dummy": 28}),
    ("rppd_array", {"A": 1, "B": 4, "C": 4, "dummy": 2}),
    ("cmim_array", {"A": 1, "B": 2, "C": 4, "dummy": 18}),
])
def test_generator_marks_its_groups(tmp_path, cell, units):
    assert groups_in(build(cell, tmp_path)) == units


def test_schematics_equal_their_generator(tmp_path):
    script = ROOT / "cells" / "primitives" / "make_spice.py"
    load_script(script).main(tmp_path)
    for cell in CELLS:
        committed = (ROOT / "cells" / "primitives" / f"{cell}.spice").read_text()
        assert (tmp_path / f"{cell}.spice").read_text() == committed


def test_schematic_script_stands_apart_from_layout():
    tree = ast.parse((ROOT / "cells" / "primitives" / "make_spice.py").read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            modules.add((node.module or "").split(".")[0])
    assert modules <= {"sys", "pathlib"}
