"""Shared pieces of the tests."""

import importlib.util
import os
import sys
from pathlib import Path

import klayout.db as db

from porcell import tech

ROOT = Path(__file__).resolve().parents[1]
# signoff starts benches and post-scripts with the first python3 on the path, which must be the
# one that runs the tests and imports porcell
SIGNOFF_ENVIRONMENT = {**os.environ, "PATH": os.pathsep.join([str(Path(sys.executable).parent),
                                                               os.environ.get("PATH", "")])}
CELLS = ["nmos_mirror_id", "pmos_mirror_cc", "nmos_pair_cc", "hbt_array_1x8", "hbt_array_4x32",
         "rppd_array", "cmim_array"]


def load_script(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(cell, folder):
    """A test cell's layout, built by its generator into the folder."""
    return load_script(ROOT / "layout" / f"{cell}.py").build(str(Path(folder) / f"{cell}.gds"))


def groups_in(path):
    """Marker texts of a layout, counted by group."""
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for shape in layout.top_cell().shapes(layout.layer(*tech.MARKER)).each(db.Shapes.STexts):
        found[shape.text_string] = found.get(shape.text_string, 0) + 1
    return found


def without_one_unit(source, target, cell, group, instance=False):
    """The layout with one marked unit of a group taken out of a cell: its marker box and text,
    and with instance, the unit's instance under the box as well."""
    layout = db.Layout()
    layout.read(str(source))
    array = layout.cell(cell)
    marker = layout.layer(*tech.MARKER)
    texts = [shape for shape in array.shapes(marker).each(db.Shapes.STexts) if shape.text_string == group]
    label = texts[len(texts) // 2]
    box = next(shape for shape in array.shapes(marker).each(db.Shapes.SBoxes)
               if shape.box.contains(label.text.position()))
    if instance:
        next(item for item in array.each_inst() if item.bbox().contains(box.box.center())).delete()
    array.shapes(marker).erase(box)
    array.shapes(marker).erase(label)
    layout.write(str(target))
    return target
