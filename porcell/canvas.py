"""A flat drawing surface in microns over a klayout.db cell."""

from pathlib import Path

import klayout.db as db

from porcell import tech


class Canvas:
    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.transform = db.DCplxTrans()
        self._indexes = {}

    def index(self, name) -> int:
        key = tech.MARKER if name == "marker" else tech.layer(name)
        if key not in self._indexes:
            self._indexes[key] = self.layout.layer(*key)
        return self._indexes[key]

    def box(self, name, x1, y1, x2, y2) -> None:
        left, right = sorted((tech.snap(x1), tech.snap(x2)))
        bottom, top = sorted((tech.snap(y1), tech.snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty {name} box ({x1}, {y1}; {x2}, {y2})")
        shape = db.DBox(left, bottom, right, top).transformed(self.transform)
        self.cell.shapes(self.index(name)).insert(shape)

    def ring(self, name, outer, width) -> None:
        """A closed rectangular loop of the given width inside the outer box."""
        x1, y1, x2, y2 = outer
        self.box(name, x1, y1, x2, y1 + width)
        self.box(name, x1, y2 - width, x2, y2)
        self.box(name, x1, y1 + width, x1 + width, y2 - width)
        self.box(name, x2 - width, y1 + width, x2, y2 - width)

    def text(self, name, string, x, y) -> None:
        where = self.transform * db.DPoint(tech.snap(x), tech.snap(y))
        self.cell.shapes(self.index(name)).insert(db.DText(string, where.x, where.y))

    def place(self, cell, x, y) -> None:
        """An unrotated instance of a cell of this canvas's layout."""
        where = self.transform * db.DPoint(tech.snap(x), tech.snap(y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(where.x, where.y)))

    def bbox(self):
        """Bounding box of everything drawn and placed, in microns."""
        return self.cell.dbbox()

    def write(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        # Without context the kit's PCells are written as plain cells
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path
