"""Common-centroid check of the marked device groups of a layout."""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from porcell.checks.gds import CheckError, device_area, load, point_um, region, report_files, texts
from porcell.tech import MARKER

TOLERANCE_UM = 0.010


@dataclass(frozen=True)
class GroupCentroid:
    name: str
    units: int
    area_um2: float
    x_um: float
    y_um: float
    dx_um: float
    dy_um: float
    passed: bool

    @property
    def offset_um(self) -> float:
        return max(abs(self.dx_um), abs(self.dy_um))


@dataclass(frozen=True)
class CentroidReport:
    path: Path
    cell: str
    centre_um: tuple
    tolerance_um: float
    groups: tuple

    @property
    def worst(self) -> GroupCentroid:
        return max(self.groups, key=lambda group: group.offset_um)

    @property
    def passed(self) -> bool:
        return all(group.passed for group in self.groups)

    def lines(self) -> list:
        result = []
        for group in self.groups:
            verdict = "pass" if group.passed else "FAIL"
            result.append(f"{self.cell} {group.name} {group.dx_um * 1000:+.2f} "
                          f"{group.dy_um * 1000:+.2f} {verdict}")
        worst = self.worst
        result.append(
            f"{self.path}: cell {self.cell}, {len(self.groups)} groups, centre "
            f"({self.centre_um[0]:.4f}, {self.centre_um[1]:.4f}) um, worst {worst.name} "
            f"{worst.offset_um * 1000:.2f} nm: {'pass' if self.passed else 'FAIL'}")
        return result


def moments(area: kdb.Region) -> tuple:
    """Twice the area and six times the first moments, in integer dbu."""
    twice_area = x_moment = y_moment = 0
    for polygon in area.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            contour_area = contour_x = contour_y = 0
            for here, there in zip(points, points[1:] + points[:1]):
                cross = here.x * there.y - there.x * here.y
                contour_area += cross
                contour_x += (here.x + there.x) * cross
                contour_y += (here.y + there.y) * cross
            # Hull and holes may run either way round; holes subtract.
            sign = 1 if (contour_area > 0) == (number == 0) else -1
            twice_area += sign * contour_area
            x_moment += sign * contour_x
            y_moment += sign * contour_y
    return twice_area, x_moment, y_moment


def marked_units(path: Path, layout: kdb.Layout, cell: kdb.Cell) -> list:
    """(group name, marker polygon) for every marker box, each box holding one text."""
    boxes = list(region(layout, cell, MARKER).each())
    labels = texts(layout, cell, MARKER)
    if not boxes:
        raise CheckError(f"{path}: no marker on layer {MARKER[0]}/{MARKER[1]}")
    units = []
    for box in boxes:
        inside = [label for label in labels if box.inside(label.position())]
        where = point_um(layout, box.bbox().center())
        if not inside:
            raise CheckError(f"{path}: marker box at {where} has no text")
        if len(inside) > 1:
            names = ", ".join(sorted(label.string for label in inside))
            raise CheckError(f"{path}: marker box at {where} has several texts ({names})")
        name = inside[0].string.strip()
        if not name:
            raise CheckError(f"{path}: marker box at {where} has an empty text")
        units.append((name, box))
    for label in labels:
        if not any(box.inside(label.position()) for box in boxes):
            raise CheckError(f"{path}: text {label.string!r} at "
                             f"{point_um(layout, label.position())} lies outside any marker box")
    return units


def check(path, tolerance_um: float = TOLERANCE_UM) -> CentroidReport:
    path = Path(path)
    layout, cell = load(path)
    devices = device_area(layout, cell)
    units = marked_units(path, layout, cell)

    # Device area per group
    areas = {}
    counts = {}
    for name, box in units:
        device = kdb.Region(box) & devices
        if device.is_empty():
            raise CheckError(f"{path}: marker box {name} at "
                             f"{point_um(layout, box.bbox().center())} holds no device area")
        areas.setdefault(name, kdb.Region()).insert(device)
        counts[name] = counts.get(name, 0) + 1
    names = sorted(areas)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            shared = areas[first] & areas[second]
            if not shared.is_empty():
                raise CheckError(f"{path}: groups {first} and {second} share device area at "
                                 f"{point_um(layout, shared.bbox().center())}")

    # Array centre
    bounds = kdb.Box()
    for area in areas.values():
        bounds += area.bbox()
    centre_x = Fraction(bounds.left + bounds.right, 2)
    centre_y = Fraction(bounds.bottom + bounds.top, 2)

    # Offsets stay exact fractions of a dbu, so an offset of exactly the
    # tolerance passes whatever the float rounding of the inputs.
    dbu = Fraction(repr(layout.dbu))
    limit = Fraction(repr(tolerance_um)) / dbu
    groups = []
    for name in names:
        twice_area, x_moment, y_moment = moments(areas[name])
        x = Fraction(x_moment, 3 * twice_area)
        y = Fraction(y_moment, 3 * twice_area)
        dx = x - centre_x
        dy = y - centre_y
        groups.append(GroupCentroid(
            name=name,
            units=counts[name],
            area_um2=float(Fraction(twice_area, 2) * dbu * dbu),
            x_um=float(x * dbu),
            y_um=float(y * dbu),
            dx_um=float(dx * dbu),
            dy_um=float(dy * dbu),
            passed=abs(dx) <= limit and abs(dy) <= limit,
        ))
    return CentroidReport(
        path=path,
        cell=cell.name,
        centre_um=(float(centre_x * dbu), float(centre_y * dbu)),
        tolerance_um=tolerance_um,
        groups=tuple(groups),
    )


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m porcell.checks.centroid",
        description="Check that every marked device group shares the array's centroid.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    parser.add_argument("--tolerance-um", type=float, default=TOLERANCE_UM)
    arguments = parser.parse_args(argv)
    return report_files(arguments.files, lambda path: check(path, arguments.tolerance_um))


if __name__ == "__main__":
    sys.exit(main())
