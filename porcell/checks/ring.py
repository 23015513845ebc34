"""Guard ring check: a closed Activ, Cont and Metal1 loop around every device of a cell."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import klayout.db as kdb

from porcell.checks.centroid import array_cells
from porcell.checks.gds import device_area, load, point_um, region, report_files, to_dbu
from porcell.tech import MARKER, layer, rule

# The layers device_area draws a device from, besides Activ
DEVICE_LAYERS = ("GatPoly", "EmWind", "PolyRes", "MIM")


@dataclass(frozen=True)
class CellRing:
    cell: str
    reasons: tuple
    contacts: int
    min_contact_space_um: Optional[float]
    max_reach_um: Optional[float]

    @property
    def passed(self) -> bool:
        return not self.reasons

    def lines(self, path) -> list:
        result = [f"{self.cell} {reason}" for reason in self.reasons]
        space = "-" if self.min_contact_space_um is None else f"{self.min_contact_space_um:.3f} um"
        reach = "-" if self.max_reach_um is None else f"{self.max_reach_um:.3f} um"
        result.append(f"{path}: cell {self.cell}, {self.contacts} ring contacts, "
                      f"min space {space}, max reach {reach}: "
                      f"{'pass' if self.passed else 'FAIL'}")
        return result


@dataclass(frozen=True)
class RingReport:
    path: Path
    cell: str
    rings: tuple
    strays: tuple = ()

    @property
    def in_subcells(self) -> bool:
        """Whether the rings are those of array cells below the top cell."""
        return [ring.cell for ring in self.rings] != [self.cell]

    @property
    def ring(self) -> CellRing:
        if len(self.rings) != 1:
            raise ValueError(f"{self.path} holds {len(self.rings)} ring cells, "
                             f"each with its own report")
        return self.rings[0]

    @property
    def reasons(self) -> tuple:
        return self.ring.reasons + self.strays

    @property
    def contacts(self) -> int:
        return self.ring.contacts

    @property
    def min_contact_space_um(self) -> Optional[float]:
        return self.ring.min_contact_space_um

    @property
    def max_reach_um(self) -> Optional[float]:
        return self.ring.max_reach_um

    @property
    def passed(self) -> bool:
        return all(ring.passed for ring in self.rings) and not self.strays

    def lines(self) -> list:
        result = [line for ring in self.rings for line in ring.lines(self.path)]
        if not self.in_subcells:
            return result
        result += [f"{self.cell} {stray}" for stray in self.strays]
        result.append(f"{self.path}: cell {self.cell}, {len(self.rings)} ring cells, "
                      f"{len(self.strays)} cells with devices outside every ring: "
                      f"{'pass' if self.passed else 'FAIL'}")
        return result


def find_ring(activ: kdb.Region, devices: kdb.Region) -> Optional[kdb.Polygon]:
    """The outermost Activ loop whose hole holds every device; failing that, the outermost loop."""
    loops = [polygon for polygon in activ.each_merged() if polygon.holes() > 0]
    if not loops:
        return None
    enclosing = [loop for loop in loops
                 if devices.not_inside(kdb.Region(loop).holes()).is_empty()]
    return max(enclosing or loops, key=lambda loop: loop.bbox().area())


def min_space(contacts: kdb.Region, searches: tuple) -> Optional[int]:
    """Smallest edge to edge space between contacts, or None if none within the last search."""
    # A short search first: a full one on a dense ring yields a pair for every
    # neighbour within reach.
    for search in searches:
        pairs = contacts.space_check(search)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each())
    return None


def reach(ring: kdb.Region, contacts: kdb.Region, step: int) -> tuple:
    """Largest distance from a point of the ring to its nearest contact, and where it is.

    Contacts grow with square corners inside the ring, in steps no longer than
    the Activ space, as the kit's LU.d1 rule does; so the distance follows the
    ring and never cuts across its hole. Returns (None, region) when growth
    stalls with part of the ring unreached.
    """
    reached = contacts & ring
    farthest = ring - reached
    if farthest.is_empty():
        return 0, farthest
    total = 0
    while True:
        grown = reached.sized(step) & ring
        if (ring - grown).is_empty():
            break
        if grown.area() == reached.area():
            return None, ring - grown
        reached = grown
        total += step
    # Bisect the last step.
    low, high = 0, step
    farthest = ring - reached
    while high - low > 1:
        middle = (low + high) // 2
        rest = ring - reached.sized(middle)
        if rest.is_empty():
            high = middle
        else:
            low, farthest = middle, rest
    return total + high, farthest


def check_ring(layout: kdb.Layout, cell: kdb.Cell) -> tuple:
    """The cell's ring report and its ring Activ polygon, None when there is no loop."""
    dbu = layout.dbu
    activ = region(layout, cell, layer("Activ")).merged()
    devices = (device_area(layout, cell) + region(layout, cell, MARKER)).merged()

    ring = find_ring(activ, devices)
    if ring is None:
        return CellRing(cell.name, ("no closed Activ loop",), 0, None, None), None
    ring_activ = kdb.Region(ring)
    interior = ring_activ.holes()
    reasons = []

    # Metal1 loop
    metal = region(layout, cell, layer("Metal1")).merged()
    uncovered = ring_activ - metal
    if not uncovered.is_empty():
        reasons.append(f"Metal1 leaves {uncovered.area() * dbu * dbu:.4f} um2 of the ring Activ "
                       f"uncovered near {point_um(layout, uncovered.bbox().center())}")
    closed = any(polygon.holes() > 0 and (interior - kdb.Region(polygon).hulls()).is_empty()
                 for polygon in metal.overlapping(ring_activ).each())
    if not closed:
        reasons.append("Metal1 over the ring is not a closed loop")

    # Ring contacts
    contacts = region(layout, cell, layer("Cont")).merged().inside(ring_activ & metal)
    count = contacts.count()
    space = None
    distance = None
    if count == 0:
        reasons.append("no contact on the ring")
    else:
        space_rule = rule("Cnt.b")
        reach_rule = rule("LU.d1")
        too_close = contacts.space_check(to_dbu(layout, space_rule))
        space = min_space(contacts, (to_dbu(layout, 1.0), to_dbu(layout, 2 * reach_rule)))
        if not too_close.is_empty():
            reasons.append(f"contact space {space * dbu:.3f} um below {space_rule} um (Cnt.b) "
                           f"near {point_um(layout, too_close.bbox().center())}")
        distance, farthest = reach(ring_activ, contacts, to_dbu(layout, rule("Act.b")))
        if distance is None:
            reasons.append(f"ring Activ near {point_um(layout, farthest.bbox().center())} "
                           f"is out of reach of every contact")
        elif distance > to_dbu(layout, reach_rule):
            reasons.append(f"ring Activ reaches {distance * dbu:.3f} um from the nearest contact "
                           f"near {point_um(layout, farthest.bbox().center())}, "
                           f"beyond {reach_rule} um (LU.d1)")

    # Enclosure of devices
    if devices.is_empty():
        reasons.append("no device in the cell")
    else:
        stray = devices.not_inside(interior)
        if not stray.is_empty():
            first = next(iter(stray.each()))
            more = f", {stray.count() - 1} more" if stray.count() > 1 else ""
            reasons.append(f"device not inside the ring near "
                           f"{point_um(layout, first.bbox().center())}{more}")

    report = CellRing(
        cell=cell.name,
        reasons=tuple(reasons),
        contacts=count,
        min_contact_space_um=None if space is None else space * dbu,
        max_reach_um=None if distance is None else distance * dbu,
    )
    return report, ring


def own_gates(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Region:
    """Gates that the cell draws in its own shapes, not in its subcells."""
    found = []
    for name in ("GatPoly", "Activ"):
        index = layout.find_layer(kdb.LayerInfo(*layer(name)))
        found.append(kdb.Region() if index is None else kdb.Region(cell.shapes(index)))
    return found[0] & found[1]


def owners(layout: kdb.Layout, top: kdb.Cell, polygon: kdb.Polygon) -> list:
    """Names of the cells whose device layer shapes overlap the polygon, in top cell coordinates."""
    found = set()
    area = kdb.Region(polygon)
    for source in [layer(name) for name in DEVICE_LAYERS] + [MARKER]:
        index = layout.find_layer(kdb.LayerInfo(*source))
        if index is None:
            continue
        # The overlapping search of KLayout 0.30 misses shapes in subcells that
        # cover the whole search box, so search touching and test the overlap here.
        shapes = top.begin_shapes_rec_touching(index, polygon.bbox())
        shapes.shape_flags = kdb.Shapes.SRegions
        for item in shapes.each():
            placed = item.shape().polygon.transformed(item.trans())
            if not (area & kdb.Region(placed)).is_empty():
                found.add(item.cell().name)
    return sorted(found)


def check(path) -> RingReport:
    path = Path(path)
    layout, top = load(path)
    # A layout with no marker at all is one cell to check, as before.
    if region(layout, top, MARKER).is_empty():
        cells = [top]
    else:
        cells = array_cells(path, layout, top)
    checked = [check_ring(layout, cell) for cell in cells]

    # Cells of unmatched devices that draw their own gates inside a ring of their own
    if cells != [top]:
        below = {cell.cell_index() for cell in cells}
        for cell in cells:
            below |= set(cell.called_cells())
        for cell in sorted((layout.cell(number) for number in top.called_cells()), key=lambda cell: cell.name):
            if cell.cell_index() in below or own_gates(layout, cell).is_empty():
                continue
            report, ring = check_ring(layout, cell)
            if ring is not None:
                cells.append(cell)
                checked.append((report, ring))
    rings = tuple(report for report, _ in checked)
    if [cell.cell_index() for cell in cells] == [top.cell_index()]:
        return RingReport(path, top.name, rings)

    # Array cells emptied down to their ring holes. Their devices are checked
    # against their own rings; what is left in the layout lies outside them.
    interior = layout.layer()
    for cell, (_, ring) in zip(cells, checked):
        cell.clear()
        if ring is not None:
            cell.shapes(interior).insert(kdb.Region(ring).holes())
    covered = kdb.Region(top.begin_shapes_rec(interior)).merged()

    # Devices outside every ring, by the cell that draws them
    devices = (device_area(layout, top) + region(layout, top, MARKER)).merged()
    stray = {}
    for polygon in devices.not_inside(covered).each():
        for name in owners(layout, top, polygon):
            stray.setdefault(name, []).append(polygon)
    strays = []
    for name, polygons in sorted(stray.items()):
        more = f", {len(polygons) - 1} more" if len(polygons) > 1 else ""
        strays.append(f"device in cell {name} outside every ring near "
                      f"{point_um(layout, polygons[0].bbox().center())}{more}")
    return RingReport(path, top.name, rings, tuple(strays))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m porcell.checks.ring",
        description="Check the guard ring around the devices of each layout.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    return report_files(arguments.files, check)


if __name__ == "__main__":
    sys.exit(main())
