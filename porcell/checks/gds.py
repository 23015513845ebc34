"""Reading generated layouts for the checks."""

from pathlib import Path

import klayout.db as kdb

from porcell.tech import layer

# HEADER record: length 6, record type 0x00, data type 0x02 (two-byte integer).
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A layout that cannot be checked."""


def load(path) -> tuple:
    """Read a GDS file and return (layout, its only top cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    # KLayout guesses the format from the content, so a file that is not GDS
    # could still be read as something else.
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: several top cells ({names})")
    return layout, tops[0]


def region(layout: kdb.Layout, cell: kdb.Cell, source: tuple) -> kdb.Region:
    """Shapes of a (layer, datatype) through the whole hierarchy, unmerged."""
    index = layout.find_layer(kdb.LayerInfo(*source))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def texts(layout: kdb.Layout, cell: kdb.Cell, source: tuple) -> list:
    """Texts of a (layer, datatype) through the whole hierarchy."""
    index = layout.find_layer(kdb.LayerInfo(*source))
    if index is None:
        return []
    return list(kdb.Texts(cell.begin_shapes_rec(index)).each())


def to_dbu(layout: kdb.Layout, value_um: float) -> int:
    return int(round(value_um / layout.dbu))


def point_um(layout: kdb.Layout, point) -> str:
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def report_files(paths, check) -> int:
    """Print each file's report; 1 when any file fails or cannot be checked."""
    failed = False
    for path in paths:
        try:
            report = check(path)
        except CheckError as error:
            print(f"ERROR {error}")
            failed = True
            continue
        for line in report.lines():
            print(line)
        failed = failed or not report.passed
    return 1 if failed else 0


def device_area(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Region:
    """Where the devices are: MOS gates, npn13G2 emitters, rppd bodies and MIM plates."""
    area = region(layout, cell, layer("GatPoly")) & region(layout, cell, layer("Activ"))
    for name in ("EmWind", "PolyRes", "MIM"):
        area += region(layout, cell, layer(name))
    return area.merged()
