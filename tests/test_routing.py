"""Tests of placement and routing in a block."""

import klayout.db as kdb
import pytest

from porcell import patterns, tech
from porcell.canvas import Canvas
from porcell.passives import rppd_array
from porcell.primitives import Cell, current_mirror
from porcell.routing import METALS, Pin, RoutingError, Router, place
from porcell.tech import rule


def region(canvas, name, flat=True):
    index = canvas.layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    if flat:
        return kdb.Region(canvas.cell.begin_shapes_rec(index))
    return kdb.Region(canvas.cell.shapes(index))


def um2(area_dbu):
    return area_dbu * tech.DBU_UM ** 2


def boxes_of(canvas, name):
    return [polygon.bbox() for polygon in region(canvas, name, flat=False).each()]


def pad_cell(name, net, layer="Metal2", size=1.0):
    """A primitive of one labelled square."""
    canvas = Canvas(name)
    canvas.box(layer, 0, 0, size, size)
    canvas.text(f"{layer}.text", net, size / 2, size / 2)
    return Cell(canvas, [net])


def mirror():
    return current_mirror("mirror", "nmos", (1, 1), patterns.common_centroid((2, 2)), 1.0, 0.5)


def two_pads(layer="Metal2", net="N"):
    """A block with one pad of net N at the left and one 10 um to the right."""
    block = Canvas("block")
    cell = pad_cell("pad", net, layer)
    left = place(block, cell, 0, 0, name="left").pin(net)
    right = place(block, cell, 10, 0, name="right").pin(net)
    return block, left, right


# Placement

def test_placement_drops_labels_keeps_markers_and_reads_pins():
    array = rppd_array()
    block = Canvas("block")
    placed = place(block, array, 5.0, -3.0)
    copy = block.layout.cell(placed.name)
    kit_layers = set(tech.layer_table().values())
    for index in block.layout.layer_indexes():
        info = block.layout.get_info(index)
        if (info.layer, info.datatype) in kit_layers:
            assert not list(copy.shapes(index).each(kdb.Shapes.STexts)), info
    # No label layer text is left anywhere in the block
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = block.layout.find_layer(*tech.layer(f"{name}.text"))
        if index is not None:
            assert kdb.Texts(block.cell.begin_shapes_rec(index)).is_empty()
    # Markers: one box and one text per unit
    marker = block.layout.find_layer(*tech.MARKER)
    texts = [text.string for text in kdb.Texts(block.cell.begin_shapes_rec(marker)).each()]
    assert sorted(texts) == sorted(group for group, count in array.groups.items() for _ in range(count))
    assert kdb.Region(block.cell.begin_shapes_rec(marker)).count() == len(texts)
    assert {group: len(boxes) for group, boxes in placed.units.items()} == array.groups
    # Kit PCells came along with their own texts, which the kit's LVS reads
    (child,) = [block.layout.cell(index) for index in copy.each_child_cell()]
    text_layer = block.layout.find_layer(*tech.layer("TEXT"))
    assert [text.string for text in kdb.Texts(child.begin_shapes_rec(text_layer)).each()][0].startswith("rppd")
    # Each pin is a rectangle of its layer in block coordinates, under its label
    assert sorted(placed.pins) == sorted(array.ports)
    for index in array.canvas.layout.layer_indexes():
        info = array.canvas.layout.get_info(index)
        for shape in array.canvas.cell.shapes(index).each(kdb.Shapes.STexts):
            if (info.layer, info.datatype) == tech.MARKER:
                continue
            point = shape.text.position().to_dtype(tech.DBU_UM) + kdb.DVector(5.0, -3.0)
            pins = placed.pins[shape.text_string]
            assert any(kdb.DBox(*pin.box).contains(point) for pin in pins)
    metal3 = region(block, "Metal3").merged()
    pin = placed.pin("A1")
    assert pin.layer == "Metal3"
    assert (metal3 & kdb.Region(kdb.DBox(*pin.box).to_itype(tech.DBU_UM))).area() == \
        kdb.DBox(*pin.box).to_itype(tech.DBU_UM).area()


def test_placement_names_and_instance_box():
    block = Canvas("block")
    cell = pad_cell("pad", "N")
    placed = place(block, cell, 1.0, 2.0)
    assert placed.bbox == (1.0, 2.0, 2.0, 3.0)
    with pytest.raises(RoutingError, match="already holds a cell pad"):
        place(block, cell, 5.0, 2.0)
    assert place(block, cell, 5.0, 2.0, name="pad2").pin("N").box == (5.0, 2.0, 6.0, 3.0)


def test_mirrored_placement_turns_pins_markers_and_box_about_the_origin():
    canvas = Canvas("marked")
    canvas.box("Metal2", 1, 0, 2, 1)
    canvas.text("Metal2.text", "N", 1.5, 0.5)
    canvas.box("marker", 3, 0, 4, 1)
    canvas.text("marker", "A", 3.5, 0.5)
    block = Canvas("block")
    placed = place(block, Cell(canvas, ["N"]), 10.0, 0.0, mirror=True)
    assert placed.pin("N").box == (8.0, 0.0, 9.0, 1.0)
    assert placed.units == {"A": [(6.0, 0.0, 7.0, 1.0)]}
    assert placed.bbox == (6.0, 0.0, 9.0, 1.0)
    instance = next(block.cell.each_inst())
    assert instance.trans.is_mirror()


@pytest.mark.parametrize("mirror", [1, "yes", None])
def test_mirror_must_be_true_or_false(mirror):
    with pytest.raises(RoutingError, match="not true or false"):
        place(Canvas("block"), pad_cell("pad", "N"), 0, 0, mirror=mirror)


def labelled(layer_of_box, label_layer, x, y, ports=("N",), net="N"):
    canvas = Canvas("bad")
    canvas.box(layer_of_box, 0, 0, 1, 1)
    canvas.text(label_layer, net, x, y)
    return Cell(canvas, list(ports))


def marked(boxes, texts):
    canvas = Canvas("bad")
    canvas.box("Metal2", 0, 0, 1, 1)
    canvas.text("Metal2.text", "N", 0.5, 0.5)
    for box in boxes:
        canvas.box("marker", *box)
    for name, x, y in texts:
        canvas.text("marker", name, x, y)
    return Cell(canvas, ["N"])


@pytest.mark.parametrize("cell, message", [
    (labelled("Metal2", "Metal2.text", 1.5, 0.5), "lies on no Metal2 rectangle"),
    (labelled("Metal1", "Metal2.text", 0.5, 0.5), "lies on no Metal2 rectangle"),
    (labelled("Metal2", "Metal2.text", 0.5, 0.5, ports=("N", "M")), r"ports \['M'\] .* have no label"),
    (labelled("Metal2", "Metal2.text", 0.5, 0.5, ports=("M",)), "names no port"),
    (marked([(2, 0, 3, 1)], []), "no box holding one group name"),
    (marked([(2, 0, 3, 1)], [("A", 2.5, 0.5), ("B", 2.6, 0.5)]), "no box holding one group name"),
    (marked([(2, 0, 3, 1)], [("A", 2.5, 0.5), ("B", 5, 5)]), "lies in no marker box"),
])
def test_garbled_primitive_is_refused(cell, message):
    block = Canvas("block")
    with pytest.raises(RoutingError, match=message):
        place(block, cell, 0, 0)
    assert not block.layout.has_cell("bad")


@pytest.mark.parametrize("x, y, name", [
    (float("nan"), 0, None), (0, float("inf"), None), ("1.0", 0, None), (None, 0, None), (0, 0, ""),
])
def test_bad_placement_input(x, y, name):
    with pytest.raises(RoutingError):
        place(Canvas("block"), pad_cell("pad", "N"), x, y, name)


def test_placement_of_no_cell():
    with pytest.raises(RoutingError, match="not a primitive Cell"):
        place(Canvas("block"), Canvas("pad"), 0, 0)


# Via stacks

def enclosures(via, pad):
    return (via.left - pad.left, pad.right - via.right, via.bottom - pad.bottom, pad.top - via.top)


def test_via_stack_meets_enclosure_width_and_area_rules():
    block = Canvas("block")
    pads = Router(block).via_stack(1.0, 2.0, "Metal1", "Metal5")
    assert list(pads) == list(METALS)
    least = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
    for metal, area in least.items():
        (pad,) = boxes_of(block, metal)
        assert pad.to_dtype(tech.DBU_UM) == kdb.DBox(*pads[metal])
        assert pad.center() == kdb.Point(1000, 2000)
        assert um2(pad.area()) >= area - 1e-12
        # Smallest legal pad: 10 nm off its shorter side breaks the area rule
        short = min(pad.width(), pad.height()) - 10
        assert um2(short * max(pad.width(), pad.height())) < area
        assert min(pad.width(), pad.height()) * tech.DBU_UM >= rule("M1.a" if metal == "Metal1" else "Mn.a")
    for number in range(1, 5):
        (via,) = boxes_of(block, f"Via{number}")
        assert via.width() == via.height() == 190
        below, above = boxes_of(block, METALS[number - 1])[0], boxes_of(block, METALS[number])[0]
        normal_below = rule("V1.c") if number == 1 else 0.005
        for pad, normal in ((below, normal_below), (above, rule("Mn.c"))):
            sides = [side * tech.DBU_UM for side in enclosures(via, pad)]
            assert min(sides) >= normal
            assert min(sides[:2]) >= 0.05 or min(sides[2:]) >= 0.05


@pytest.mark.parametrize("bottom, top, pad, message", [
    ("Metal1", "Metal2", (0.21, 0.70), None),
    ("Metal1", "Metal2", (0.20, 0.70), r"encloses Via1 by 0.005 um, under 0.01 um \(V1.c\)"),
    ("Metal2", "Metal3", (0.20, 0.72), None),
    ("Metal2", "Metal3", (0.20, 0.71), r"0.142 um2, under 0.144 um2 \(Mn.d\)"),
    ("Metal2", "Metal3", (0.72, 0.20), None),
    ("Metal2", "Metal3", (0.71, 0.20), r"\(Mn.d\)"),
])
def test_via_stack_pad_just_past_each_limit(bottom, top, pad, message):
    router = Router(Canvas("block"))
    if message is None:
        pads = router.via_stack(0, 0, bottom, top, pad=pad)
        assert all(round(box[2] - box[0], 6) == pad[0] for box in pads.values())
    else:
        with pytest.raises(RoutingError, match=message):
            router.via_stack(0, 0, bottom, top, pad=pad)
        assert router.canvas.cell.is_empty()


@pytest.mark.parametrize("bottom, pad, message", [
    ("Metal1", (0.70, 0.28), None),
    ("Metal1", (0.69, 0.28), r"no pair of opposite sides .* \(V1.c1\)"),
    ("Metal2", (0.70, 0.28), None),
    ("Metal2", (0.69, 0.28), r"\(Vn.c1\)"),
])
def test_via_stack_endcap_on_two_opposite_sides(bottom, pad, message):
    router = Router(Canvas("block"))
    top = METALS[METALS.index(bottom) + 1]
    if message is None:
        router.via_stack(0, 0, bottom, top, columns=2, pad=pad)
        assert len(boxes_of(router.canvas, "Via1" if bottom == "Metal1" else "Via2")) == 2
    else:
        with pytest.raises(RoutingError, match=message):
            router.via_stack(0, 0, bottom, top, columns=2, pad=pad)


@pytest.mark.parametrize("rows, columns, space", [(3, 4, "V1.b"), (4, 3, "V1.b"), (4, 4, "V1.b1")])
def test_via_array_space(rows, columns, space):
    block = Canvas("block")
    Router(block).via_stack(0, 0, "Metal1", "Metal3", rows=rows, columns=columns)
    vias = sorted((box.left, box.bottom) for box in boxes_of(block, "Via1"))
    assert len(vias) == rows * columns
    expected = {"V1.b": 0.22, "V1.b1": 0.29}[space]
    gaps = {round((b[0] - a[0]) * tech.DBU_UM - 0.19, 6) for a, b in zip(vias, vias[1:]) if b[0] > a[0]}
    assert gaps == {expected}
    via_region = region(block, "Via1")
    assert via_region.space_check(tech.to_dbu(expected)).is_empty()
    assert not via_region.space_check(tech.to_dbu(expected) + 5).is_empty()
    # The pads still hold the endcap enclosure around the whole array
    for metal in ("Metal1", "Metal2"):
        (pad,) = boxes_of(block, metal)
        array = via_region.bbox()
        assert min(enclosures(array, pad)) * tech.DBU_UM >= 0.05


@pytest.mark.parametrize("call, message", [
    (lambda router: router.via_stack(0, 0, "Metal3", "Metal2"), "not above its bottom"),
    (lambda router: router.via_stack(0, 0, "Metal2", "Metal2"), "not above its bottom"),
    (lambda router: router.via_stack(0, 0, "Poly", "Metal2"), "no routing metal"),
    (lambda router: router.via_stack(0, 0, "Metal4", "TopMetal1"), "no routing metal"),
    (lambda router: router.via_stack(0, 0, None, "Metal2"), "no routing metal"),
    (lambda router: router.via_stack(float("nan"), 0, "Metal1", "Metal2"), "not a finite number"),
    (lambda router: router.via_stack(0, "0.5", "Metal1", "Metal2"), "not a finite number"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", rows=0), "rows is 0"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", columns=1.5), "columns is 1.5"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", rows=True), "rows is True"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", pad=(0.5,)), "not a width and a height"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", pad=(0.5, float("nan"))), "not a finite"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", pad=(0.5, 0.505)), "multiple of 0.01"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", pad=(0.5, -0.5)), "positive multiple"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", pins=Pin("N", "Metal1", (0, 0, 1, 1))),
     "not a list of pins"),
    (lambda router: router.via_stack(0, 0, "Metal1", "Metal2", pins=[(0, 0, 1, 1)]), "not a Pin"),
])
def test_bad_via_stack_input(call, message):
    router = Router(Canvas("block"))
    with pytest.raises(RoutingError, match=message):
        call(router)
    assert router.canvas.cell.is_empty()


def test_via_stack_refuses_to_land_off_its_pins():
    block, left, _ = two_pads()
    router = Router(block)
    with pytest.raises(RoutingError, match="Metal2 at .* would touch a shape off its pins"):
        router.via_stack(0.5, 0.5, "Metal2", "Metal3")
    pads = router.via_stack(0.5, 0.5, "Metal2", "Metal3", pins=[left])
    assert set(pads) == {"Metal2", "Metal3"}


# Straps

def two_mirrors():
    """The first mirror's OUT and the second's IN on block net MID."""
    block = Canvas("block")
    first = place(block, mirror(), 0, 0, name="first", nets={"OUT": "MID"})
    second = place(block, mirror(), 12, 0, name="second", nets={"IN": "MID"})
    router = Router(block)
    router.add_array(first)
    router.add_array(second)
    return block, router, first, second


def test_strap_between_mirrors_lands_on_both_pins_and_nothing_else():
    block, router, first, second = two_mirrors()
    before = {name: region(block, name).merged() for name in ("Metal2", "Metal3", "Metal4", "Via2", "Via3")}
    start, end = first.pin("MID"), second.pin("MID")
    wire = router.strap(start, end, "Metal4", 0.3)
    assert len(wire) == 2
    new = {name: region(block, name, flat=False) for name in before}
    # Metal4 is one wire; each end has a via stack down to its pin
    assert new["Metal4"].merged().count() == 1
    for via in ("Via2", "Via3"):
        assert new[via].count() == 2
    start_box = kdb.Region(kdb.DBox(*start.box).to_itype(tech.DBU_UM))
    end_box = kdb.Region(kdb.DBox(*end.box).to_itype(tech.DBU_UM))
    assert not new["Metal2"].interacting(start_box).is_empty()
    assert not new["Metal2"].interacting(end_box).is_empty()
    assert (new["Via2"] - start_box - end_box).is_empty()
    # The only old polygons that the new shapes reach are those of the two pins
    touched = before["Metal2"].interacting(new["Metal2"])
    assert touched.count() == 2
    assert touched.interacting(start_box).count() == 1 and touched.interacting(end_box).count() == 1
    for name in ("Metal3", "Metal4", "Via2", "Via3"):
        assert before[name].interacting(new[name]).is_empty()
    # Nothing else within the space rule
    space = tech.to_dbu(rule("Mn.b"))
    assert new["Metal2"].merged().separation_check(before["Metal2"].not_interacting(new["Metal2"]),
                                                   space).is_empty()


def test_strap_through_a_mirror_strap_of_another_net_is_refused():
    block, router, first, second = two_mirrors()
    # On Metal3 the wire runs into the first mirror's own Metal3 straps
    with pytest.raises(RoutingError, match=r"Metal3 at \(.*\) um would touch a shape off its pins"):
        router.strap(first.pin("MID"), second.pin("MID"), "Metal3", 0.3)
    assert region(block, "Metal3", flat=False).is_empty()


def test_strap_between_ports_on_different_block_nets_is_refused():
    block, router, first, second = two_mirrors()
    with pytest.raises(RoutingError, match=r"nets \['IN', 'MID'\]"):
        router.strap(first.pin("IN"), second.pin("MID"), "Metal4", 0.3)
    # Ports left out of the map keep their names, so the two VSS rails are one net
    router.strap(first.pin("VSS", "Metal1"), second.pin("VSS", "Metal1"), "Metal1", 0.36)
    assert region(block, "Metal1", flat=False).count() == 1


@pytest.mark.parametrize("nets, message", [
    ({"OUTX": "MID"}, "'OUTX' is no port of mirror"),
    ({"OUT": ""}, "is given net ''"),
    ({"OUT": None}, "is given net None"),
    ([("OUT", "MID")], "no map from ports"),
])
def test_bad_net_map(nets, message):
    with pytest.raises(RoutingError, match=message):
        place(Canvas("block"), mirror(), 0, 0, nets=nets)


def test_straight_and_l_straps():
    block = Canvas("block")
    cell = pad_cell("pad", "N")
    a = place(block, cell, 0, 0, name="a").pin("N")
    b = place(block, cell, 10, 0.5, name="b").pin("N")
    c = place(block, cell, 20, 10, name="c").pin("N")
    router = Router(block)
    assert router.strap(a, b, "Metal2", 0.2) == [(0.4, 0.65, 10.6, 0.85)]
    assert router.strap(b, c, "Metal2", 0.2) == [(10.4, 0.9, 20.6, 1.1), (20.4, 0.9, 20.6, 10.6)]
    assert region(block, "Metal2").merged().count() == 1


def third_shape(block, layer, gap, below, height):
    """A shape of no pin's net, gap um above a wire whose upper edge is at below, and longer
    than it is high."""
    block.box(layer, 3, below + gap, 5 + height, below + gap + height)


SPACES = [
    # layer, wire width, other shape's height, gap, refused with
    ("Metal2", 0.20, 0.20, 0.21, None),
    ("Metal2", 0.20, 0.20, 0.205, r"0.205 um .* under 0.21 um \(Mn.b\)"),
    ("Metal2", 0.20, 0.20, 0.0, "would touch"),
    ("Metal2", 0.20, 0.20, -0.1, "would touch"),
    ("Metal2", 0.40, 0.20, 0.24, None),
    ("Metal2", 0.40, 0.20, 0.235, r"under 0.24 um \(Mn.e\)"),
    ("Metal2", 0.20, 0.40, 0.24, None),
    ("Metal2", 0.20, 0.40, 0.235, r"under 0.24 um \(Mn.e\)"),
    ("Metal2", 0.38, 0.38, 0.21, None),
    ("Metal5", 0.40, 0.20, 0.235, r"\(Mn.e\)"),
    ("Metal1", 0.16, 0.16, 0.18, None),
    ("Metal1", 0.16, 0.16, 0.175, r"under 0.18 um \(M1.b\)"),
    ("Metal1", 0.32, 0.16, 0.22, None),
    ("Metal1", 0.32, 0.16, 0.215, r"under 0.22 um \(M1.e\)"),
    ("Metal1", 0.16, 0.32, 0.215, r"\(M1.e\)"),
    ("Metal1", 0.30, 0.30, 0.18, None),
    ("Metal2", 0.20, 10.10, 0.60, None),
    ("Metal2", 0.20, 10.10, 0.595, r"under 0.6 um \(Mn.f\)"),
    ("Metal2", 0.20, 10.00, 0.595, None),
    ("Metal1", 0.16, 10.10, 0.595, r"under 0.6 um \(M1.f\)"),
    ("Metal1", 0.16, 10.00, 0.595, None),
]


@pytest.mark.parametrize("layer, width, height, gap, message", SPACES)
def test_strap_keeps_the_space_to_other_shapes(layer, width, height, gap, message):
    block, left, right = two_pads(layer)
    upper_edge = 0.5 + width / 2
    third_shape(block, layer, gap, upper_edge, height)
    router = Router(block)
    if message is None:
        router.strap(left, right, layer, width)
        assert region(block, layer).merged().count() == 2
    else:
        with pytest.raises(RoutingError, match=message):
            router.strap(left, right, layer, width)
        assert region(block, layer, flat=False).count() == 1


def test_strap_stack_keeps_the_space_on_the_middle_metal():
    block, left, right = two_pads("Metal2")
    # A Metal3 shape beside where the Metal3 pad of the stack on the left pin goes
    block.box("Metal3", 0.5 + 0.19 + 0.2, 0, 1.5, 1)
    with pytest.raises(RoutingError, match=r"Metal3 .* 0.2 um .* \(Mn.b\)"):
        Router(block).strap(left, right, "Metal4", 0.2)
    assert region(block, "Via2", flat=False).is_empty()


@pytest.mark.parametrize("call, message", [
    (lambda pins: Router(pins[0]).strap(pins[1], pins[3], "Metal2", 0.2), r"nets \['M', 'N'\]"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal9", 0.2), "no routing metal"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "TopMetal1", 1.0), "no routing metal"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal2", 0), "not positive"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal2", -0.2), "not positive"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal2", float("nan")), "not a finite"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal2", "0.2"), "not a finite"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal2", 0.19), r"under 0.2 um \(Mn.a\)"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal1", 0.15), r"under 0.16 um \(M1.a\)"),
    (lambda pins: Router(pins[0]).strap(pins[1], pins[2], "Metal2", 0.205), "multiple of 0.01"),
    (lambda pins: Router(pins[0]).strap(pins[1], (0, 0, 1, 1), "Metal2", 0.2), "not a Pin"),
    (lambda pins: Router(pins[0]).strap(pins[1], Pin("N", "Poly", (10, 0, 11, 1)), "Metal2", 0.2),
     "no routing metal"),
    (lambda pins: Router(pins[0]).bus([pins[1], pins[2], pins[3]], "Metal3", 0.2, y=3), "nets"),
    (lambda pins: Router(pins[0]).bus([pins[1]], "Metal3", 0.2, y=3), "two or more pins"),
    (lambda pins: Router(pins[0]).bus(pins[1], "Metal3", 0.2, y=3), "two or more pins"),
    (lambda pins: Router(pins[0]).bus([pins[1], pins[2]], "Metal3", 0.2), "by x or by y"),
    (lambda pins: Router(pins[0]).bus([pins[1], pins[2]], "Metal3", 0.2, x=1, y=3), "by x or by y"),
    (lambda pins: Router(pins[0]).bus([pins[1], pins[2]], "Metal3", 0.2, y=float("nan")), "not a finite"),
    (lambda pins: Router(pins[0]).bus([pins[1], pins[2]], "Metal3", 0, y=3), "not positive"),
    (lambda pins: Router(None), "not a Canvas"),
])
def test_bad_strap_and_bus_input(call, message):
    block, left, right = two_pads()
    other = place(block, pad_cell("other", "M"), 5, 5).pin("M")
    before = region(block, "Metal2").count()
    with pytest.raises(RoutingError, match=message):
        call((block, left, right, other))
    assert region(block, "Metal2").count() == before
    assert region(block, "Metal3").is_empty()


def test_bus_joins_pins_on_two_metals():
    block = Canvas("block")
    pins = [place(block, pad_cell(f"pad{index}", "N", layer), 3 * index, 0).pin("N")
            for index, layer in enumerate(("Metal1", "Metal2", "Metal3"))]
    wire = Router(block).bus(pins, "Metal3", 0.3, y=4)
    assert wire[0] == (0.35, 3.85, 6.65, 4.15)
    assert len(wire) == 4
    merged = region(block, "Metal3").merged()
    assert merged.count() == 1
    # A stack on the Metal1 and Metal2 pins, none on the Metal3 pin
    assert region(block, "Via1", flat=False).count() == 1
    assert region(block, "Via2", flat=False).count() == 2


def test_bus_over_one_group_of_an_array_is_refused():
    block, router, placed = mirror_block()
    pins = [place(block, pad_cell(f"end{index}", "N", "Metal4", size=0.4), x, -4.0, name=f"end{index}").pin("N")
            for index, x in enumerate((-3.0, 1.0))]
    with pytest.raises(RoutingError, match=f"array {placed.name} covers its groups unevenly"):
        router.bus(pins, "Metal4", 0.4, y=0.5)
    # The same bus below the array
    router.bus(pins, "Metal4", 0.4, y=-2.0)


def test_pin_lookup():
    _, _, placed = mirror_block()
    assert placed.pin("VSS", "Metal1").layer == "Metal1"
    with pytest.raises(RoutingError, match="2 pins of net 'VSS'"):
        placed.pin("VSS")
    with pytest.raises(RoutingError, match="0 pins of net 'VDD'"):
        placed.pin("VDD")


def test_routing_through_a_transformed_canvas_is_refused():
    block, left, right = two_pads()
    router = Router(block)
    block.transform = kdb.DCplxTrans(1, 0, True, kdb.DVector(0, 5))
    with pytest.raises(RoutingError, match="transformation"):
        router.strap(left, right, "Metal2", 0.2)


# Matched arrays

def mirror_block():
    """A two-row point-symmetric mirror, units A B over B A, declared as a matched array."""
    block = Canvas("block")
    placed = place(block, mirror(), 0, 0)
    router = Router(block)
    router.add_array(placed)
    return block, router, placed


def side_pins(block, y1, y2, left=-3.0, right=10.0):
    pins = []
    for index, x in enumerate((left, right)):
        pins.append(place(block, pad_cell(f"side{index}", "N", "Metal4", size=y2 - y1), x, y1,
                          name=f"side{index}_{y1}_{x}").pin("N"))
    return pins


def test_mirror_units_are_read_as_expected():
    _, _, placed = mirror_block()
    assert placed.units == {"A": [(0.34, 0.0, 1.72, 1.0), (2.1, 5.94, 3.48, 6.94)],
                            "B": [(2.1, 0.0, 3.48, 1.0), (0.34, 5.94, 1.72, 6.94)]}


@pytest.mark.parametrize("y1, y2", [(0.3, 0.7), (0.0, 1.0), (4.0, 4.4)])
def test_full_width_wire_over_a_row_or_in_the_gap_is_accepted(y1, y2):
    block, router, _ = mirror_block()
    start, end = side_pins(block, y1, y2)
    router.strap(start, end, "Metal4", round(y2 - y1, 6))
    assert region(block, "Metal4", flat=False).count() == 1


def test_wire_down_a_column_crosses_both_groups_alike():
    block, router, _ = mirror_block()
    pins = [place(block, pad_cell(f"end{index}", "N", "Metal4", size=0.4), 0.8, y, name=f"end{index}").pin("N")
            for index, y in enumerate((-4.0, 9.0))]
    router.strap(pins[0], pins[1], "Metal4", 0.4)
    assert region(block, "Metal4", flat=False).count() == 1


@pytest.mark.parametrize("left, right, message", [
    (-3.0, 1.0, r"A 0.500000, B 0.000000"),
    (-3.0, 1.6, r"A 0.500000, B 0.181159"),
    (1.9, 10.0, r"A 0.000000, B 0.500000"),
    (1.22, 10.0, r"A 0.181159, B 0.500000"),
])
def test_wire_over_one_group_more_than_the_other_is_refused(left, right, message):
    block, router, placed = mirror_block()
    start, end = side_pins(block, 0.0, 1.0, left, right)
    with pytest.raises(RoutingError, match=f"Metal4 over matched array {placed.name} covers its groups "
                                           f"unevenly.*{message}"):
        router.strap(start, end, "Metal4", 1.0)
    assert region(block, "Metal4", flat=False).is_empty()


def test_via_stack_over_one_unit_is_refused_and_one_beside_the_units_is_not():
    block, router, placed = mirror_block()
    with pytest.raises(RoutingError, match=f"array {placed.name}"):
        router.via_stack(1.0, 0.5, "Metal3", "Metal4")
    router.via_stack(1.0, 4.5, "Metal4", "Metal5")


def pair_array(a_bottom, b_bottom):
    """Units A and B 1 um square side by side, each at its own height, with a pad of net N
    2 um to the left and one 2 um to the right."""
    canvas = Canvas("pair")
    canvas.box("Metal1", -1, -1, 4, -0.5)
    canvas.text("Metal1.text", "VSS", 0, -0.75)
    for group, x, y in (("A", 0, a_bottom), ("B", 2, b_bottom)):
        canvas.box("marker", x, y, x + 1, y + 1)
        canvas.text("marker", group, x + 0.5, y + 0.5)
    block = Canvas("block")
    router = Router(block)
    router.add_array(place(block, Cell(canvas, ["VSS"]), 0, 0))
    pins = [place(block, pad_cell(f"end{index}", "N", "Metal4"), x, 0, name=f"end{index}").pin("N")
            for index, x in enumerate((-3.0, 5.0))]
    return router, pins


@pytest.mark.parametrize("a_bottom, b_bottom, message", [
    (0.0, 0.0, None),
    (0.0, 0.005, r"A 1.000000, B 0.995000"),
    (0.005, 0.0, r"A 0.995000, B 1.000000"),
    (0.0, -0.005, r"A 1.000000, B 0.995000"),
])
def test_coverage_just_past_equal(a_bottom, b_bottom, message):
    router, (start, end) = pair_array(a_bottom, b_bottom)
    if message is None:
        router.strap(start, end, "Metal4", 1.0)
    else:
        with pytest.raises(RoutingError, match=f"groups unevenly.*{message}"):
            router.strap(start, end, "Metal4", 1.0)


def test_array_without_groups_is_refused():
    block = Canvas("block")
    placed = place(block, pad_cell("pad", "N"), 0, 0)
    with pytest.raises(RoutingError, match="needs two or more"):
        Router(block).add_array(placed)
    with pytest.raises(RoutingError, match="not a Placed"):
        Router(block).add_array(mirror())


# Block sanity

SPACE_RULES = {"Metal1": "M1.b", "Metal2": "Mn.b", "Metal3": "Mn.b", "Metal4": "Mn.b",
               "Via1": "V1.b", "Via2": "Vn.b", "Via3": "Vn.b"}


def test_written_block_keeps_the_space_between_nets(tmp_path):
    block, router, first, second = two_mirrors()
    router.strap(first.pin("MID"), second.pin("MID"), "Metal4", 0.3)
    path = block.write(tmp_path / "block.gds")

    layout = kdb.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    assert top.name == "block"
    for name, space in SPACE_RULES.items():
        index = layout.find_layer(*tech.layer(name))
        assert index is not None, name
        shapes = kdb.Region(top.begin_shapes_rec(index)).merged()
        # Separate polygons are taken as separate nets
        assert shapes.isolated_check(tech.to_dbu(rule(space))).is_empty(), name
    metal4 = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("Metal4")))).merged()
    assert metal4.count() == 1
    # The same assertion sees a shape 5 nm too close to the strap
    box = metal4.bbox()
    near = kdb.Box(box.left, box.top + tech.to_dbu(rule("Mn.b")) - 5, box.left + 1000, box.top + 1000)
    assert not (metal4 + kdb.Region(near)).isolated_check(tech.to_dbu(rule("Mn.b"))).is_empty()


def test_trunk_returns_the_box_it_draws():
    block = Canvas("block")
    trunk = Router(block).trunk("N", 5.0, 1.0, 9.0, "Metal4", 0.3)
    assert trunk == Pin("N", "Metal4", (4.85, 0.85, 5.15, 9.15))
    assert [box.to_s() for box in boxes_of(block, "Metal4")] == [kdb.Box(4850, 850, 5150, 9150).to_s()]


def test_reach_stacks_up_from_a_pin_on_another_metal_first():
    block, left, right = two_pads(layer="Metal2")
    router = Router(block)
    target = router.trunk("N", 10.5, -2.0, 3.0, "Metal4", 0.3)
    router.reach(left, target, "Metal5", 0.38)
    # Via2 to Via4 over the pad, Via4 again at the trunk
    assert [region(block, via).count() for via in ("Via2", "Via3", "Via4")] == [1, 1, 2]


def test_reach_refuses_a_metal_that_is_no_routing_metal():
    block, left, right = two_pads()
    with pytest.raises(RoutingError, match="no routing metal"):
        Router(block).reach(left, right, "TopMetal1", 2.0)
