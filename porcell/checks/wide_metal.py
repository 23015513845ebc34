"""Wide-metal spacing check: M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import klayout.db as kdb

from porcell.checks.gds import load, point_um, region, report_files, to_dbu
from porcell.tech import layer, rule


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    space_um: float
    wider_than_um: float
    run_above_um: float
    exempt: tuple = ()


METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

# Widths and runs from "SG13G2 Layout Rules", sections 5.16, 5.17 and 5.25
WIDE_RULES = (
    WideRule("M1.e", ("Metal1",), rule("M1.e"), 0.30, 1.0),
    WideRule("M1.f", ("Metal1",), rule("M1.f"), 10.0, 10.0),
    WideRule("Mn.e", METALS, rule("Mn.e"), 0.39, 1.0),
    WideRule("Mn.f", METALS, rule("Mn.f"), 10.0, 10.0),
    # A recommended rule, "not checked within IND regions". As in the kit's
    # deck, TopMetal2 within IND never counts as wide but still counts as a
    # neighbour of a wide line outside it.
    WideRule("TM2.bR", ("TopMetal2",), rule("TM2.bR"), 5.0, 50.0, exempt=("IND",)),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    space_um: float
    required_um: float
    where: str

    @property
    def shortfall_um(self) -> float:
        return round(self.required_um - self.space_um, 6)


@dataclass(frozen=True)
class WideMetalReport:
    path: Path
    cell: str
    reasons: tuple
    violations: tuple

    @property
    def passed(self) -> bool:
        return not self.reasons

    @property
    def worst(self) -> Optional[Violation]:
        if not self.violations:
            return None
        return max(self.violations, key=lambda violation: violation.shortfall_um)

    def lines(self) -> list:
        result = [f"{self.cell} {reason}" for reason in self.reasons]
        worst = self.worst
        if worst is None:
            summary = "no wide-metal violation"
        else:
            summary = (f"{len(self.violations)} wide-metal violations, worst {worst.layer} "
                       f"{worst.space_um:.3f} um of {worst.required_um} um ({worst.rule}) "
                       f"near {worst.where}")
        result.append(f"{self.path}: cell {self.cell}, {summary}: "
                      f"{'pass' if self.passed else 'FAIL'}")
        return result


def overlap(edge: kdb.Edge, other: kdb.Edge) -> float:
    """Length of other projected onto edge, within edge."""
    length = edge.length()
    if length == 0:
        return 0.0
    along = edge.d()
    first = (along.x * (other.p1.x - edge.p1.x) + along.y * (other.p1.y - edge.p1.y)) / length
    second = (along.x * (other.p2.x - edge.p1.x) + along.y * (other.p2.y - edge.p1.y)) / length
    return max(0.0, min(length, max(first, second)) - max(0.0, min(first, second)))


def wide_run(side: kdb.Edge, other: kdb.Edge, zone: kdb.Region) -> float:
    """Parallel run between the wide parts of side and the facing edge."""
    run = 0.0
    for part in (kdb.Edges([side]) & zone).merged().each():
        run = max(run, overlap(part, other), overlap(other, part))
    return run


def find(metal: kdb.Region, exempt: kdb.Region, wide_rule: WideRule, layout: kdb.Layout) -> list:
    """Spaces below the rule beside the wide lines of one layer, as (space, where)."""
    half = to_dbu(layout, wide_rule.wider_than_um / 2)
    # Opening by half the width keeps the parts wider than the threshold,
    # as the kit's deck does; a line exactly at the threshold vanishes.
    wide = (metal - exempt).sized(-half).sized(half)
    if wide.is_empty():
        return []
    # Opening a diagonal edge may move it by a database unit, so the wide
    # parts grow by one before they claim an edge.
    zone = wide.sized(1)
    run_above = to_dbu(layout, wide_rule.run_above_um)
    # The kit's deck measures metal against the wide parts alone (sep with
    # projection_limits); there a wide line's own edges shield it, so two wide
    # lines are never flagged. Spaces are taken here over all metal, with
    # shielding, and kept where either side is wide along a run above the limit.
    pairs = metal.space_check(to_dbu(layout, wide_rule.space_um), False,
                              kdb.Metrics.Euclidian, None, None, None)
    found = []
    for pair in pairs.each():
        run = max(wide_run(pair.first, pair.second, zone), wide_run(pair.second, pair.first, zone))
        if run > run_above:
            found.append((pair.distance(), point_um(layout, pair.bbox().center())))
    return found


def check(path) -> WideMetalReport:
    path = Path(path)
    layout, cell = load(path)
    dbu = layout.dbu
    reasons = []
    violations = []
    for wide_rule in WIDE_RULES:
        exempt = kdb.Region()
        for name in wide_rule.exempt:
            exempt += region(layout, cell, layer(name))
        for name in wide_rule.layers:
            metal = region(layout, cell, layer(name)).merged()
            found = sorted(find(metal, exempt, wide_rule, layout))
            if not found:
                continue
            violations += [Violation(wide_rule.name, name, space * dbu, wide_rule.space_um, where)
                           for space, where in found]
            space, where = found[0]
            more = f", {len(found) - 1} more" if len(found) > 1 else ""
            reasons.append(f"{name} space {space * dbu:.3f} um beside a line wider than "
                           f"{wide_rule.wider_than_um} um over a run above "
                           f"{wide_rule.run_above_um} um, below {wide_rule.space_um} um "
                           f"({wide_rule.name}) near {where}{more}")
    return WideMetalReport(path, cell.name, tuple(reasons), tuple(violations))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m porcell.checks.wide_metal",
        description="Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    return report_files(arguments.files, check)


if __name__ == "__main__":
    sys.exit(main())
