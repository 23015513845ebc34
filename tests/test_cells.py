import ast
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from porcell import tech

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["nmos_mirror_id", "pmos_mirror_cc", "nmos_pair_cc", "hbt_array_1x8", "hbt_array_4x32"]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def groups_in(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(*tech.MARKER)).each(db.Shapes.STexts):
        found[shape.text_string] = found.get(shape.text_string, 0) + 1
    return found


@pytest.mark.parametrize("cell, units", [
    ("nmos_mirror_id", {"A": 1, "B": 4, "dummy": 2}),
    ("pmos_mirror_cc", {"A": 2, "B": 2, "C": 4, "dummy": 4}),
    ("nmos_pair_cc", {"A": 4, "B": 4, "dummy": 4}),
    ("hbt_array_1x8", {"A": 1, "B": 8, "dummy": 16}),
    ("hbt_array_4x32", {"A": 4, "B": 32, "dummy": 28}),
])
def test_generator_marks_its_groups(tmp_path, cell, units):
    path = load(ROOT / "layout" / f"{cell}.py").build(tmp_path / f"{cell}.gds")
    assert groups_in(path) == units


def test_schematics_equal_their_generator(tmp_path):
    script = ROOT / "cells" / "primitives" / "make_spice.py"
    load(script).main(tmp_path)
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
