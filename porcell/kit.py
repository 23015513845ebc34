"""The kit's SG13_dev PCells, loaded into the klayout module."""

import sys
import tempfile
from functools import lru_cache

import klayout.db as db

from porcell import tech

LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def load_library() -> None:
    python = tech.kit_root() / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"kit PCell code not found in {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # The kit's code writes preprocessed modules under fixed names in the temporary
    # folder and deletes them after loading, so two builds at once would race.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory() as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
    if LIBRARY not in db.Library.library_names():
        raise KitError(f"the kit's PCell code did not register {LIBRARY}")


def pcell(layout: db.Layout, name: str, parameters: dict) -> db.Cell:
    """A cell of the kit's PCell with parameters given as the kit writes them ('1u')."""
    load_library()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, LIBRARY, dict(parameters))
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {name}")
    if cell.bbox().empty():
        raise KitError(f"{LIBRARY} drew nothing for {name} {parameters}")
    return cell
