"""Common-centroid check of the marked device groups of a layout, and their unit count."""

import argparse
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path
from typing import Optional

import klayout.db as kdb

from porcell.checks.gds import CheckError, device_area, load, point_um, region, report_files, texts
from porcell.tech import MARKER

TOLERANCE_UM = 0.010
DUMMY = "dummy"
UNIT_INSTANCE = re.compile(r"X(\w+)_(\d+)", re.ASCII | re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(^|\s)\$.*|;.*")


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
class ArrayCentroid:
    cell: str
    centre_um: tuple
    groups: tuple

    @property
    def worst(self) -> GroupCentroid:
        return max(self.groups, key=lambda group: group.offset_um)

    @property
    def passed(self) -> bool:
        return all(group.passed for group in self.groups)


@dataclass(frozen=True)
class UnitCount:
    name: str
    layout: int
    schematic: int

    @property
    def passed(self) -> bool:
        return self.layout == self.schematic


@dataclass(frozen=True)
class CentroidReport:
    path: Path
    cell: str
    tolerance_um: float
    arrays: tuple
    schematic: Optional[Path] = None
    counts: tuple = ()
    ignored: int = 0

    @property
    def groups(self) -> tuple:
        return tuple(group for array in self.arrays for group in array.groups)

    @property
    def worst(self) -> GroupCentroid:
        return max(self.groups, key=lambda group: group.offset_um)

    @property
    def centre_um(self) -> tuple:
        if len(self.arrays) != 1:
            raise ValueError(f"{self.path} holds {len(self.arrays)} arrays, each with its own centre")
        return self.arrays[0].centre_um

    @property
    def passed(self) -> bool:
        return (all(array.passed for array in self.arrays)
                and all(count.passed for count in self.counts))

    def lines(self) -> list:
        result = []
        for array in self.arrays:
            for group in array.groups:
                verdict = "pass" if group.passed else "FAIL"
                result.append(f"{array.cell} {group.name} {group.dx_um * 1000:+.2f} "
                              f"{group.dy_um * 1000:+.2f} {verdict}")
            worst = array.worst
            result.append(
                f"{self.path}: cell {array.cell}, {len(array.groups)} groups, centre "
                f"({array.centre_um[0]:.4f}, {array.centre_um[1]:.4f}) um, worst {worst.name} "
                f"{worst.offset_um * 1000:.2f} nm: {'pass' if array.passed else 'FAIL'}")
        if self.schematic is not None:
            for count in self.counts:
                result.append(f"{self.cell} {count.name} units layout {count.layout} "
                              f"schematic {count.schematic} {'pass' if count.passed else 'FAIL'}")
            counted = all(count.passed for count in self.counts)
            result.append(f"{self.path}: schematic {self.schematic}, subckt {self.cell}, "
                          f"{len(self.counts)} groups counted, {self.ignored} other device lines "
                          f"ignored: {'pass' if counted else 'FAIL'}")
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


def array_cells(path: Path, layout: kdb.Layout, top: kdb.Cell) -> list:
    """Cells that hold marker shapes of their own or place unit cells, sorted by name.

    A cell other than the top whose hierarchy holds a single marker box is a
    unit of the array that places it, not an array of its own.
    """
    index = layout.find_layer(kdb.LayerInfo(*MARKER))
    if index is None:
        raise CheckError(f"{path}: no marker on layer {MARKER[0]}/{MARKER[1]}")

    # Marker boxes below each cell
    own = {}
    boxes = {}
    for number in layout.each_cell_bottom_up():
        cell = layout.cell(number)
        shapes = cell.shapes(index)
        own[number] = shapes.size()
        boxes[number] = sum(1 for _ in shapes.each(kdb.Shapes.SRegions)) + sum(
            boxes[instance.cell_index] * instance.size() for instance in cell.each_inst())
    units = {number for number in boxes if number != top.cell_index() and boxes[number] == 1}
    arrays = [layout.cell(number) for number in boxes if number not in units and (
        own[number] or any(instance.cell_index in units for instance in layout.cell(number).each_inst()))]
    if not arrays:
        raise CheckError(f"{path}: no marker on layer {MARKER[0]}/{MARKER[1]}")

    # Nested arrays
    chosen = {cell.cell_index(): cell for cell in arrays}
    for cell in arrays:
        below = sorted(chosen[number].name for number in chosen.keys() & set(cell.called_cells()))
        if below:
            raise CheckError(f"{path}: cell {cell.name} holds markers and also the array cell "
                             f"{below[0]}, whose groups would then count in both arrays")
    return sorted(arrays, key=lambda cell: cell.name)


def placements(layout: kdb.Layout, top: kdb.Cell) -> dict:
    """How many times each cell appears in the top cell, every member of an instance array counted."""
    count = {top.cell_index(): 1}
    for number in layout.each_cell_top_down():
        for instance in layout.cell(number).each_inst():
            count[instance.cell_index] = (count.get(instance.cell_index, 0)
                                          + count.get(number, 0) * instance.size())
    return count


def marked_units(source: str, layout: kdb.Layout, cell: kdb.Cell) -> list:
    """(group name, marker polygon) for every marker box, each box holding one text."""
    boxes = list(region(layout, cell, MARKER).each())
    labels = texts(layout, cell, MARKER)
    if not boxes:
        raise CheckError(f"{source}: no marker on layer {MARKER[0]}/{MARKER[1]}")
    units = []
    for box in boxes:
        inside = [label for label in labels if box.inside(label.position())]
        where = point_um(layout, box.bbox().center())
        if not inside:
            raise CheckError(f"{source}: marker box at {where} has no text")
        if len(inside) > 1:
            names = ", ".join(sorted(label.string for label in inside))
            raise CheckError(f"{source}: marker box at {where} has several texts ({names})")
        name = inside[0].string.strip()
        if not name:
            raise CheckError(f"{source}: marker box at {where} has an empty text")
        units.append((name, box))
    for label in labels:
        if not any(box.inside(label.position()) for box in boxes):
            raise CheckError(f"{source}: text {label.string!r} at "
                             f"{point_um(layout, label.position())} lies outside any marker box")
    return units


def check_array(source: str, layout: kdb.Layout, cell: kdb.Cell, tolerance_um: float) -> ArrayCentroid:
    devices = device_area(layout, cell)
    units = marked_units(source, layout, cell)

    # Device area per group
    areas = {}
    counts = {}
    for name, box in units:
        device = kdb.Region(box) & devices
        if device.is_empty():
            raise CheckError(f"{source}: marker box {name} at "
                             f"{point_um(layout, box.bbox().center())} holds no device area")
        areas.setdefault(name, kdb.Region()).insert(device)
        counts[name] = counts.get(name, 0) + 1
    names = sorted(areas)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            shared = areas[first] & areas[second]
            if not shared.is_empty():
                raise CheckError(f"{source}: groups {first} and {second} share device area at "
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
    return ArrayCentroid(
        cell=cell.name,
        centre_um=(float(centre_x * dbu), float(centre_y * dbu)),
        groups=tuple(groups),
    )


def statements(path: Path, text: str) -> list:
    """(line number, text) of each netlist statement, continuations joined and comments dropped."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise CheckError(f"{path}:{number}: continuation line with no line before it")
            first, joined = result[-1]
            result[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            result.append((number, line))
    return result


def schematic_units(path: Path, top: str) -> tuple:
    """Units per group in the .subckt named after the top cell, with those of the subcircuits
    that it places, once for each instance; and the count of its other device lines.

    Groups are keyed in upper case, each with the name as first written.
    """
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read netlist: {error}") from None

    # Device lines of each .subckt: (line number, name, model)
    bodies = {}
    blocks = []
    for number, line in statements(path, text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            blocks.append(words[1])
            if len(blocks) == 1:
                if words[1].upper() in bodies:
                    raise CheckError(f"{path}:{number}: .subckt {words[1]} is defined twice")
                bodies[words[1].upper()] = []
            continue
        if keyword == ".ends":
            if not blocks:
                raise CheckError(f"{path}:{number}: .ends outside any .subckt")
            blocks.pop()
            continue
        if len(blocks) != 1 or keyword.startswith("."):
            continue
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if not name[0].isalpha() or "=" in name or len(positional) < 2:
            raise CheckError(f"{path}:{number}: cannot read device line {line!r}, "
                             f"which needs a name, nets and a model")
        bodies[blocks[0].upper()].append((number, name, positional[-1]))
    if blocks:
        raise CheckError(f"{path}: .subckt {blocks[-1]} has no .ends")
    if top.upper() not in bodies:
        raise CheckError(f"{path}: no .subckt {top}")

    def count(cell, inside):
        units, seen, ignored = {}, set(), 0
        for number, name, model in bodies[cell]:
            if name.upper() in seen:
                raise CheckError(f"{path}:{number}: instance {name} is listed twice")
            seen.add(name.upper())
            if model.upper() in bodies and name[0].upper() == "X":
                if model.upper() in inside:
                    raise CheckError(f"{path}:{number}: .subckt {model} places itself")
                below, _ = count(model.upper(), inside | {model.upper()})
                for key, (known, number_below) in below.items():
                    found, total = units.get(key, (known, 0))
                    units[key] = (found, total + number_below)
                continue
            match = UNIT_INSTANCE.fullmatch(name)
            if match is None or match.group(1).upper() == DUMMY.upper():
                ignored += 1
                continue
            group = match.group(1)
            known, total = units.get(group.upper(), (group, 0))
            units[group.upper()] = (known, total + 1)
        return units, ignored

    return count(top.upper(), {top.upper()})


def check(path, tolerance_um: float = TOLERANCE_UM, schematic=None) -> CentroidReport:
    path = Path(path)
    layout, top = load(path)
    cells = array_cells(path, layout, top)
    arrays = []
    for cell in cells:
        source = str(path) if cell.cell_index() == top.cell_index() else f"{path} cell {cell.name}"
        arrays.append(check_array(source, layout, cell, tolerance_um))
    report = CentroidReport(path=path, cell=top.name, tolerance_um=tolerance_um, arrays=tuple(arrays))
    if schematic is None:
        return report
    schematic = Path(schematic)
    drawn, ignored = schematic_units(schematic, top.name)

    # Layout units, every placement counted
    placed = placements(layout, top)
    units = {}
    for cell, array in zip(cells, arrays):
        times = placed[cell.cell_index()]
        for group in array.groups:
            if group.name.upper() == DUMMY.upper():
                continue
            known, count = units.get(group.name.upper(), (group.name, 0))
            if known != group.name:
                raise CheckError(f"{path}: groups {known} and {group.name} differ only in case, "
                                 f"so the schematic cannot tell them apart")
            units[group.name.upper()] = (known, count + group.units * times)
    if not units and not drawn:
        raise CheckError(f"{path}: no unit group to count in the layout or in {schematic}")

    counts = []
    for key in sorted(units.keys() | drawn.keys()):
        name = (units.get(key) or drawn[key])[0]
        counts.append(UnitCount(name, units.get(key, (name, 0))[1], drawn.get(key, (name, 0))[1]))
    return CentroidReport(path=path, cell=top.name, tolerance_um=tolerance_um, arrays=tuple(arrays),
                          schematic=schematic, counts=tuple(counts), ignored=ignored)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m porcell.checks.centroid",
        description="Check that every marked device group shares its array's centroid, and "
                    "with a schematic, that each group has as many units as the schematic.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    parser.add_argument("--tolerance-um", type=float, default=TOLERANCE_UM)
    parser.add_argument("--schematic", type=Path, metavar="NETLIST.spice",
                        help="netlist holding a .subckt named after each file's top cell")
    arguments = parser.parse_args(argv)
    return report_files(arguments.files,
                        lambda path: check(path, arguments.tolerance_um, arguments.schematic))


if __name__ == "__main__":
    sys.exit(main())
