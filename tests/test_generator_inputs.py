import math
import re
from functools import partial

import klayout.db as db
import pytest

from porcell import passives, patterns, tech
from porcell.canvas import Canvas
from porcell.devices import DeviceError, MosRow, draw_mos_row, tap
from porcell.kit import KitError
from porcell.passives import PassiveError, cmim_array, rppd_array
from porcell.patterns import PatternError
from porcell.primitives import current_mirror, differential_pair, guard_ring, hbt_array, mos_array
from support import groups_in

NUMBERS = [math.nan, math.inf, -math.inf]
HBT_PATTERN = "DDDDD/DBBBD/DBABD/DBBBD/DDDDD"


def mirror(**change):
    values = dict(name="m", device="nmos", ratio=(1, 4), pattern="DBBABBD", finger_w=2.0, finger_l=1.0)
    return current_mirror(**{**values, **change})


def pair(**change):
    values = dict(name="p", device="nmos", pattern="DABBAD/DBAABD", finger_w=2.0, finger_l=1.0)
    return differential_pair(**{**values, **change})


def array(**change):
    values = dict(name="a", device="nmos", pattern="DABAD", finger_w=2.0, finger_l=1.0, source="S",
                  gates={"A": "G", "B": "G"}, drains={"A": "X", "B": "Y"}, ring_net="VSS",
                  ports=["G", "X", "Y", "S"])
    return mos_array(**{**values, **change})


def ring(corner, value):
    inner = [0.0, 0.0, 5.0, 5.0]
    inner[corner] = value
    return guard_ring(Canvas("r"), tuple(inner), "p", "VSS")


def tie(corner, value):
    box = [0.0, 0.0, 1.0, 1.0]
    box[corner] = value
    return tap(Canvas("t"), *box, "p")


def row(span):
    unit = MosRow("nmos", 2.0, 1.0, "DAD", "S", {"A": "G"}, {"A": "X"})
    return draw_mos_row(Canvas("r"), unit, unit.nets(), span)


LENGTHS = [
    ("mirror finger_w", lambda value: mirror(finger_w=value), DeviceError, "finger_w"),
    ("mirror finger_l", lambda value: mirror(finger_l=value), DeviceError, "finger_l"),
    ("pair finger_w", lambda value: pair(finger_w=value), DeviceError, "finger_w"),
    ("pair finger_l", lambda value: pair(finger_l=value), DeviceError, "finger_l"),
    ("mos_array finger_w", lambda value: array(finger_w=value), DeviceError, "finger_w"),
    ("mos_array finger_l", lambda value: array(finger_l=value), DeviceError, "finger_l"),
    ("rppd_array w", lambda value: rppd_array(w=value), PassiveError, "rppd width w"),
    ("rppd_array l", lambda value: rppd_array(l=value), PassiveError, "rppd length l"),
    ("cmim_array w", lambda value: cmim_array(w=value), PassiveError, "cmim width w"),
    ("cmim_array l", lambda value: cmim_array(l=value), PassiveError, "cmim length l"),
    ("draw_mos_row track_span", lambda value: row((0.0, value)), DeviceError, "track_span of S"),
] + [
    (f"guard_ring inner {name}", partial(ring, corner), DeviceError, f"guard ring inner {name}")
    for corner, name in enumerate(("x1", "y1", "x2", "y2"))
] + [
    (f"tap {name}", partial(tie, corner), DeviceError, f"tap corner {name}")
    for corner, name in enumerate(("x1", "y1", "x2", "y2"))
]


@pytest.mark.parametrize("value", NUMBERS, ids=str)
@pytest.mark.parametrize("make, error, name", [pytest.param(*case[1:], id=case[0]) for case in LENGTHS])
def test_length_that_is_no_finite_number_fails(make, error, name, value):
    with pytest.raises(error, match=re.escape(f"{name} is {value!r}")):
        make(value)


RATIOS = [
    ("current_mirror", lambda ratio: mirror(ratio=ratio)),
    ("hbt_array", lambda ratio: hbt_array("h", ratio, HBT_PATTERN)),
    ("rppd_array", lambda ratio: rppd_array(ratio=ratio)),
    ("cmim_array", lambda ratio: cmim_array(ratio=ratio)),
    ("interdigitated", patterns.interdigitated),
    ("common_centroid", patterns.common_centroid),
    ("check_ratio", partial(patterns.check_ratio, "ABBCCCC")),
]


@pytest.mark.parametrize("value", NUMBERS, ids=str)
@pytest.mark.parametrize("make", [pytest.param(make, id=case) for case, make in RATIOS])
def test_ratio_part_that_is_no_whole_number_fails(make, value):
    ratio = (1, value, 4)
    with pytest.raises(PatternError, match=re.escape(f"ratio {ratio!r}")):
        make(ratio)


def block(index, value):
    shape = [3, 3, 1, 1]
    shape[index] = value
    return patterns.centred_block(*shape)


COUNTS = [
    ("common_centroid rows", lambda value: patterns.common_centroid((2, 2), rows=value), "rows"),
    ("with_dummies count", lambda value: patterns.with_dummies("AB", value), "dummy count"),
] + [
    (f"centred_block {name}", partial(block, index), name)
    for index, name in enumerate(("rows", "columns", "inner_rows", "inner_columns"))
]


@pytest.mark.parametrize("value", NUMBERS, ids=str)
@pytest.mark.parametrize("make, name", [pytest.param(*case[1:], id=case[0]) for case in COUNTS])
def test_count_that_is_no_whole_number_fails(make, name, value):
    with pytest.raises(PatternError, match=rf"(^|[^_]){re.escape(f'{name} is {value!r}')}"):
        make(value)


@pytest.mark.parametrize("make, error, message", [
    (lambda: cmim_array(w=None), PassiveError, "w is None"),
    (lambda: rppd_array(l="10"), PassiveError, "l is '10'"),
    (lambda: mirror(finger_w=True), DeviceError, "finger_w is True"),
    (lambda: pair(finger_l="1u"), DeviceError, "finger_l is '1u'"),
    (lambda: ring(2, None), DeviceError, "inner x2 is None"),
    (lambda: guard_ring(Canvas("r"), (0.0, 0.0, 5.0), "p", "VSS"), DeviceError, "not four numbers"),
    (lambda: tie(1, "0"), DeviceError, "corner y1 is '0'"),
    (lambda: row({"S": (0.0, 5.0), "G": (0.0, 5.0)}), DeviceError, "track_span of X is None"),
    (lambda: row((0.0,)), DeviceError, "not a left and a right end"),
    (lambda: mirror(ratio=None), PatternError, "ratio None"),
    (lambda: patterns.interdigitated((1, 2.5)), PatternError, "positive whole"),
    (lambda: patterns.centred_block(3, "3", 1, 1), PatternError, "columns is '3'"),
    (lambda: patterns.with_dummies("AB", 0.5), PatternError, "dummy count is 0.5"),
])
def test_missing_or_garbled_number_fails(make, error, message):
    with pytest.raises(error, match=re.escape(message)):
        make()


@pytest.mark.parametrize("make, error, message", [
    (lambda: mirror(finger_w=0.0), DeviceError, "under 0.3"),
    (lambda: pair(finger_l=-1.0), DeviceError, "Gat.a3"),
    (lambda: rppd_array(w=0.0), PassiveError, "under the kit's minimum"),
    (lambda: cmim_array(l=-10.0), PassiveError, "under the kit's minimum"),
    (lambda: ring(2, -1.0), DeviceError, "narrower"),
    (lambda: tie(3, 0.0), DeviceError, "narrower"),
    (lambda: mirror(ratio=(1, 0)), PatternError, "positive whole"),
    (lambda: patterns.centred_block(0, 3, 1, 1), PatternError, "does not fit"),
    (lambda: patterns.with_dummies("AB", -1), PatternError, "must not be negative"),
])
def test_zero_or_negative_size_fails(make, error, message):
    with pytest.raises(error, match=re.escape(message)):
        make()


def region(path, name):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer(name)))
    return db.Region(shapes).merged(), layout.dbu


@pytest.mark.parametrize("w, l", [(10.01, 10.0), (10.0, 10.01), (12.5, 8.0), (8.0, 12.5), (20.0, 10.0)])
def test_rectangular_cmim_units_build(tmp_path, w, l):
    path = cmim_array("rectangle", w=w, l=l).write(tmp_path / "rectangle.gds")
    assert groups_in(path) == {"A": 1, "B": 2, "C": 4, "dummy": 18}
    # The kit's deck checks TV1.d on TopVia1 only, not on the PCell's Vmim
    vias, dbu = region(path, "Vmim")
    sheet, _ = region(path, "TopMetal1")
    assert vias.count() > 0 and sheet.count() == 1
    assert (vias - sheet).is_empty()
    assert vias.enclosed_check(sheet, round(0.42 / dbu)).is_empty()


def unit(mim, box):
    layout = db.Layout()
    cell = layout.create_cell("unit")
    cell.shapes(layout.layer(*tech.layer("MIM"))).insert(db.DBox(*mim))
    if box:
        cell.shapes(layout.layer(*tech.layer("TopMetal1"))).insert(db.DBox(*box))
    return layout, cell


def test_margins_of_a_rectangular_unit():
    layout, cell = unit((0, 0, 10.01, 10), (-0.035, -0.04, 10.045, 10.04))
    assert passives._margins(layout, cell, "TopMetal1") == (0.035, 0.04)


@pytest.mark.parametrize("box, message", [
    ((-0.035, -0.04, 10.05, 10.04), "off the centre"),
    ((-0.035, -0.04, 10.045, 10.045), "off the centre"),
    (None, "no MIM or no TopMetal1"),
])
def test_margins_off_the_centre_or_missing_fail(box, message):
    with pytest.raises(KitError, match=message):
        passives._margins(*unit((0, 0, 10.01, 10), box), "TopMetal1")
