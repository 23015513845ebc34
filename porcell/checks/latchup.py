"""Latch-up check LU.b: every part of N+ Activ in PWell lies near a substrate tie."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import klayout.db as kdb

from porcell.checks.gds import CheckError, load, point_um, region, report_files, to_dbu
from porcell.tech import layer, rule

# Points on a full circle of growth. Corners round inward, so the grown ties
# lie inside the true reach: off the axes a distance may read up to 0.002 um
# long, never short; along the axes it is exact to the database unit.
CIRCLE_STEPS = 512


@dataclass(frozen=True)
class LatchupReport:
    path: Path
    cell: str
    reasons: tuple
    ties: int
    max_distance_um: Optional[float]
    farthest: Optional[str]

    @property
    def passed(self) -> bool:
        return not self.reasons

    def lines(self) -> list:
        result = [f"{self.cell} {reason}" for reason in self.reasons]
        if self.max_distance_um is None:
            distance = "no N+ Activ in PWell" if self.passed else "no distance"
        else:
            distance = f"largest distance {self.max_distance_um:.3f} um near {self.farthest}"
        result.append(f"{self.path}: cell {self.cell}, {self.ties} substrate ties, {distance}: "
                      f"{'pass' if self.passed else 'FAIL'}")
        return result


def substrate_layers(layout: kdb.Layout, cell: kdb.Cell) -> tuple:
    """(N+ Activ in PWell, substrate ties), derived as the kit's DRC deck derives them.

    The deck takes PWell as everything outside NWell and PWell:block and leaves
    out PWell:drawing, which the rules name as part of PWell but reserve for
    internal use. N+ Activ is Activ not under pSD or nSD:block. A tie here is
    P+ Activ in PWell with a Cont on it; the deck counts P+ Activ without one.
    """
    activ = region(layout, cell, layer("Activ"))
    psd = region(layout, cell, layer("pSD"))
    outside = region(layout, cell, layer("NWell")) + region(layout, cell, layer("PWell.block"))
    nplus = activ - psd - region(layout, cell, layer("nSD.block")) - outside
    pplus = (activ & psd) - outside
    ties = pplus.overlapping(region(layout, cell, layer("Cont")))
    return nplus, ties


def convex_pieces(ties: kdb.Region) -> list:
    """Convex pieces of the ties as counterclockwise point lists."""
    pieces = []
    for polygon in ties.each_merged():
        for piece in polygon.decompose_convex():
            points = list(piece.each_point())
            twice_area = sum(a.x * b.y - b.x * a.y
                             for a, b in zip(points, points[1:] + points[:1]))
            pieces.append(points if twice_area > 0 else points[::-1])
    return pieces


def grown(points: list, radius: int) -> kdb.Polygon:
    """A convex piece grown by radius in every direction, corners rounded on a circle."""
    step = 2 * math.pi / CIRCLE_STEPS
    count = len(points)
    # Outward normal of the edge leaving each corner.
    normals = []
    for index, start in enumerate(points):
        end = points[(index + 1) % count]
        normals.append(math.atan2(end.y - start.y, end.x - start.x) - math.pi / 2)
    outline = []
    for index, corner in enumerate(points):
        first = normals[index - 1]
        last = normals[index]
        while last < first:
            last += 2 * math.pi
        angles = [first]
        turn = math.floor(first / step) + 1
        while turn * step < last:
            angles.append(turn * step)
            turn += 1
        angles.append(last)
        for angle in angles:
            # int() rounds toward the corner, keeping the outline inside the circle.
            outline.append(kdb.Point(corner.x + int(radius * math.cos(angle)),
                                     corner.y + int(radius * math.sin(angle))))
    return kdb.Polygon(outline)


def reach(nplus: kdb.Region, ties: kdb.Region, limit: int) -> tuple:
    """Largest distance from a point of N+ Activ to its nearest tie, and the N+ Activ found there.

    The ties grow by a trial distance until they cover all N+ Activ; the
    distance is bisected to one database unit, with the limit as the first trial.
    The rule text asks this of any portion of N+ Activ. The kit's deck flags
    only shapes wholly beyond ties grown in octagon steps, so a long N+ Activ
    shape with one end near a tie passes there and may fail here.
    """
    pieces = convex_pieces(ties)

    def beyond(radius: int) -> kdb.Region:
        cover = kdb.Region()
        for piece in pieces:
            cover.insert(grown(piece, radius))
        return nplus - cover

    farthest = beyond(limit)
    if farthest.is_empty():
        low, high, farthest = 0, limit, nplus
    else:
        span = nplus.bbox() + ties.bbox()
        low = limit
        high = int(math.ceil(math.hypot(span.width(), span.height()))) + 2
        if not beyond(high).is_empty():
            raise CheckError(f"ties grown by {high} database units still leave N+ Activ uncovered")
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(middle)
        if rest.is_empty():
            high = middle
        else:
            low, farthest = middle, rest
    return high, farthest


def farthest_point(rest: kdb.Region, ties: kdb.Region) -> kdb.Point:
    """The corner of the uncovered N+ Activ farthest from every tie."""
    edges = list(ties.edges().each())

    def distance(point: kdb.Point) -> int:
        return min(edge.euclidian_distance(point) for edge in edges)

    return max((point for polygon in rest.each() for point in polygon.each_point_hull()),
               key=distance)


def check(path) -> LatchupReport:
    path = Path(path)
    layout, cell = load(path)
    dbu = layout.dbu
    nplus, ties = substrate_layers(layout, cell)
    tie_count = ties.merged().count()
    if nplus.is_empty():
        return LatchupReport(path, cell.name, (), tie_count, None, None)
    if ties.is_empty():
        where = point_um(layout, nplus.bbox().center())
        return LatchupReport(path, cell.name,
                             (f"N+ Activ in PWell near {where} has no substrate tie",),
                             0, None, None)

    limit_um = rule("LU.b")
    distance, farthest = reach(nplus, ties, to_dbu(layout, limit_um))
    where = point_um(layout, farthest_point(farthest, ties))
    reasons = []
    if distance > to_dbu(layout, limit_um):
        reasons.append(f"N+ Activ near {where} lies {distance * dbu:.3f} um from the nearest "
                       f"substrate tie, beyond {limit_um} um (LU.b)")
    return LatchupReport(path, cell.name, tuple(reasons), tie_count, distance * dbu, where)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m porcell.checks.latchup",
        description="Check that all N+ Activ in PWell lies within reach of a substrate tie (LU.b).")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    return report_files(arguments.files, check)


if __name__ == "__main__":
    sys.exit(main())
