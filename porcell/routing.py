"""Placement of primitive cells in a block, and the metal that wires them."""

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from porcell import tech
from porcell.canvas import Canvas
from porcell.passives import DUMMY_GROUP
from porcell.primitives import Cell
from porcell.tech import rule

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
WIRE_STEP = 0.01            # widths and pad sides, so that both edges of a centred box stay on the grid
# The groups of a matched array may differ in covered fraction by this part of the largest fraction
COVERAGE_TOLERANCE = Fraction(1, 10 ** 6)

ARRAY_LINES = 3             # V1.b1 and Vn.b1 hold beyond this many rows and columns
# Line widths above which the wide-line spaces hold (M1_e_w, Mn_e_w, M1_f_w, Mn_f_w of the deck)
WIDER_THAN = {"M1.e": 0.30, "M1.f": 10.0, "Mn.e": 0.39, "Mn.f": 10.0}


class RoutingError(ValueError):
    pass


def _metal_rules(metal: str) -> str:
    return "M1" if metal == "Metal1" else "Mn"


def _via_rules(via: str) -> str:
    return "V1" if via == "Via1" else "Vn"


def _level(name) -> int:
    if name not in METALS:
        raise RoutingError(f"layer {name!r} is no routing metal; use one of {', '.join(METALS)}")
    return METALS.index(name)


def _dbu(value_um: float) -> int:
    return int(round(value_um / tech.DBU_UM))


def _um(value_dbu: int) -> float:
    return round(value_dbu * tech.DBU_UM, 6)


def _region(boxes) -> db.Region:
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))
    return region


def _where(box: db.Box) -> str:
    centre = box.center()
    return f"({_um(centre.x):.3f}, {_um(centre.y):.3f}) um"


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: tuple

    @property
    def centre(self) -> tuple:
        x1, y1, x2, y2 = self.box
        return tech.snap((x1 + x2) / 2), tech.snap((y1 + y2) / 2)


@dataclass
class Placed:
    """A primitive placed in a block; pins by block net and marked unit boxes by group, in block
    coordinates."""
    name: str
    bbox: tuple
    pins: dict
    units: dict

    def pin(self, net: str, layer: str = None) -> Pin:
        found = [pin for pin in self.pins.get(net, []) if layer is None or pin.layer == layer]
        if len(found) != 1:
            where = f" on {layer}" if layer else ""
            raise RoutingError(f"{self.name} has {len(found)} pins of net {net!r}{where}, not one")
        return found[0]


def _check_canvas(canvas) -> None:
    if not isinstance(canvas, Canvas):
        raise RoutingError(f"{canvas!r} is not a Canvas")
    # Pins and checks are in the canvas cell's own coordinates
    if not canvas.transform.is_unity():
        raise RoutingError(f"canvas {canvas.cell.name} draws through a transformation")


def _label_layers(layout) -> list:
    """(layer index, net layer name) of every kit text layer in the layout, as 'Metal3.text' -> 'Metal3'."""
    names = {key: name for name, key in tech.layer_table().items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), "")
        if name.endswith(".text"):
            found.append((index, name[:-len(".text")]))
    return found


def _pins(cell: Cell, shift: db.Trans, nets: dict) -> dict:
    """Each label of the cell's top cell with the rectangle under its point, moved by shift,
    on the block net that nets gives its port."""
    layout, top = cell.canvas.layout, cell.canvas.cell
    pins = {}
    for index, metal in _label_layers(layout):
        metal_index = layout.find_layer(*tech.layer(metal))
        shapes = [] if metal_index is None else list(db.Region(top.begin_shapes_rec(metal_index)).each())
        for text in top.shapes(index).each(db.Shapes.STexts):
            point = text.text.position()
            where = f"({_um(point.x):.3f}, {_um(point.y):.3f}) um"
            if text.text_string not in cell.ports:
                raise RoutingError(f"label {text.text_string!r} of {cell.name} at {where} names no port")
            under = [shape for shape in shapes if shape.is_box() and shape.inside(point)]
            if not under:
                raise RoutingError(f"label {text.text_string} of {cell.name} at {where} lies on no "
                                   f"{metal} rectangle")
            box = max(under, key=lambda shape: shape.area()).bbox().transformed(shift)
            net = nets.get(text.text_string, text.text_string)
            pin = Pin(net, metal, (_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)))
            pins.setdefault(text.text_string, []).append(pin)
    missing = [port for port in cell.ports if port not in pins]
    if missing:
        raise RoutingError(f"ports {missing} of {cell.name} have no label")
    found = {}
    for port, port_pins in pins.items():
        found.setdefault(nets.get(port, port), []).extend(port_pins)
    return found


def _units(cell: Cell, shift: db.Trans) -> dict:
    """Marker boxes by group name, moved by shift; each box holds one text."""
    layout, top = cell.canvas.layout, cell.canvas.cell
    index = layout.find_layer(*tech.MARKER)
    if index is None:
        return {}
    boxes = list(db.Region(top.begin_shapes_rec(index)).each())
    labels = list(db.Texts(top.begin_shapes_rec(index)).each())
    units = {}
    for box in boxes:
        inside = [label.string for label in labels if box.inside(label.position())]
        if not box.is_box() or len(inside) != 1:
            raise RoutingError(f"marker at {_where(box.bbox())} of {cell.name} is no box holding one "
                               f"group name, it holds {inside}")
        moved = box.bbox().transformed(shift)
        units.setdefault(inside[0], []).append(
            (_um(moved.left), _um(moved.bottom), _um(moved.right), _um(moved.top)))
    for label in labels:
        if not any(box.inside(label.position()) for box in boxes):
            raise RoutingError(f"marker text {label.string!r} of {cell.name} lies in no marker box")
    return units


def place(canvas, cell, x, y, name=None, nets=None, mirror=False) -> Placed:
    """Copy a primitive into the block's layout as a subcell and place its origin at (x, y),
    unrotated, or mirrored about the vertical axis through its origin.
    The copy keeps its markers but loses the texts on kit layers of its top cell, its labels.
    Nets maps ports to block nets; a port left out keeps its own name as its net."""
    _check_canvas(canvas)
    if not isinstance(cell, Cell):
        raise RoutingError(f"{cell!r} is not a primitive Cell")
    tech.check_finite(x, "placement x", RoutingError)
    tech.check_finite(y, "placement y", RoutingError)
    name = cell.name if name is None else name
    if not isinstance(name, str) or not name.strip():
        raise RoutingError(f"placement name {name!r} is empty")
    nets = {} if nets is None else nets
    if not isinstance(nets, dict):
        raise RoutingError(f"nets {nets!r} is no map from ports to block nets")
    for port, net in nets.items():
        if port not in cell.ports:
            raise RoutingError(f"{port!r} is no port of {cell.name}; its ports are {cell.ports}")
        if not isinstance(net, str) or not net.strip():
            raise RoutingError(f"port {port} of {cell.name} is given net {net!r}")
    if canvas.layout.has_cell(name):
        raise RoutingError(f"the block already holds a cell {name}; give this placement another name")
    if cell.canvas.layout.dbu != canvas.layout.dbu:
        raise RoutingError(f"{cell.name} is drawn in units of {cell.canvas.layout.dbu} um")
    if not isinstance(mirror, bool):
        raise RoutingError(f"mirror {mirror!r} is not true or false")
    x, y = tech.snap(x), tech.snap(y)
    shift = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, _dbu(x), _dbu(y))
    pins = _pins(cell, shift, nets)
    units = _units(cell, shift)

    # Copy without labels; the kit's PCells keep their texts, which its LVS reads to
    # recognise devices
    target = canvas.layout.create_cell(name)
    target.copy_tree(cell.canvas.cell)
    kit_layers = set(tech.layer_table().values())
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        if (info.layer, info.datatype) in kit_layers:
            shapes = target.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    canvas.cell.insert(db.CellInstArray(target.cell_index(), shift))
    box = target.bbox().transformed(shift)
    return Placed(name, (_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)), pins, units)


def _check_width(layer: str, width) -> float:
    tech.check_finite(width, f"{layer} width", RoutingError)
    if width <= 0:
        raise RoutingError(f"{layer} width {width} um is not positive")
    name = f"{_metal_rules(layer)}.a"
    if width < rule(name) - 1e-9:
        raise RoutingError(f"{layer} width {width} um is under {rule(name)} um ({name})")
    if abs(round(width / WIRE_STEP) * WIRE_STEP - width) > 1e-9:
        raise RoutingError(f"{layer} width {width} um is not a multiple of {WIRE_STEP} um")
    return round(width, 6)


def _check_pins(pins) -> None:
    for pin in pins:
        if not isinstance(pin, Pin):
            raise RoutingError(f"{pin!r} is not a Pin")
        _level(pin.layer)
    nets = sorted({pin.net for pin in pins})
    if len(nets) != 1:
        raise RoutingError(f"pins of nets {nets} cannot share one wire")


def _segment(start: tuple, end: tuple, width: float) -> tuple:
    """The box of a wire between two points on one line, with square ends half a width long."""
    half = width / 2
    (x1, y1), (x2, y2) = start, end
    return (tech.snap(min(x1, x2) - half), tech.snap(min(y1, y2) - half),
            tech.snap(max(x1, x2) + half), tech.snap(max(y1, y2) + half))


class Router:
    """Metal on a block canvas; every call checks its shapes against what is drawn and
    against the declared matched arrays before it draws any of them."""

    def __init__(self, canvas):
        _check_canvas(canvas)
        self.canvas = canvas
        self.arrays = []

    def add_array(self, placed) -> None:
        """Declare a placed array whose groups every later wire must cross alike."""
        if not isinstance(placed, Placed):
            raise RoutingError(f"{placed!r} is not a Placed primitive")
        groups = [group for group in placed.units if group != DUMMY_GROUP]
        if len(groups) < 2:
            raise RoutingError(f"{placed.name} has marked groups {groups}; a matched array needs two or more")
        self.arrays.append(placed)

    def via_stack(self, x, y, bottom, top, rows=1, columns=1, pad=None, pins=()) -> dict:
        """Vias from metal bottom to metal top centred on (x, y), with a pad on every metal.
        Pad is the (width, height) of all pads, else each metal gets its smallest legal pad.
        The stack may land only on the given pins. Returns the pad box of each metal."""
        if not isinstance(pins, (list, tuple)):
            raise RoutingError(f"pins {pins!r} is not a list of pins")
        if pins:
            _check_pins(pins)
        plan = []
        pads = self._stack(plan, x, y, bottom, top, rows, columns, pad)
        self._draw(plan, pins)
        return pads

    def strap(self, start, end, layer, width) -> list:
        """A wire from the centre of one pin to the other's: straight when the pins face each
        other over the width, else an L that leaves start along x. Returns its boxes."""
        _level(layer)
        width = _check_width(layer, width)
        _check_pins([start, end])
        (x1, y1), (x2, y2) = start.centre, end.centre
        a, b = (tuple(_dbu(value) for value in pin.box) for pin in (start, end))
        across_x = min(a[2], b[2]) - max(a[0], b[0])
        across_y = min(a[3], b[3]) - max(a[1], b[1])
        if across_x >= _dbu(width) and (across_y < _dbu(width) or abs(y2 - y1) >= abs(x2 - x1)):
            x = tech.snap(_um(min(a[2], b[2]) + max(a[0], b[0])) / 2)
            points = [(x, y1), (x, y2)]
        elif across_y >= _dbu(width):
            y = tech.snap(_um(min(a[3], b[3]) + max(a[1], b[1])) / 2)
            points = [(x1, y), (x2, y)]
        else:
            points = [(x1, y1), (x2, y1), (x2, y2)]
            # An L whose corner is on a pin's centre is a straight wire
            points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
        wire = [_segment(here, there, width) for here, there in zip(points, points[1:] or points)]
        plan = [(layer, box) for box in wire]
        for pin, point in ((start, points[0]), (end, points[-1])):
            self._land(plan, pin, point, layer)
        self._draw(plan, [start, end])
        return wire

    def trunk(self, net, x, low, high, layer, width) -> Pin:
        """A straight wire along y at x from low to high, returned as a pin of its drawn box."""
        tech.check_finite(x, "trunk x", RoutingError)
        half = _check_width(layer, width) / 2
        ends = [Pin(net, layer, (x - half, value - 0.3, x + half, value + 0.3)) for value in (low, high)]
        box = self.strap(ends[0], ends[1], layer, width)[0]
        return Pin(net, layer, box)

    def reach(self, pin, target, layer, width) -> list:
        """A strap on the given metal from a pin to a target pin, with a via stack first where the
        pin lies on another metal. The stack comes first because a strap knows its net's shapes
        only through its pins on its own metal, and two straps of one net may meet."""
        _level(layer)
        if isinstance(pin, Pin) and pin.layer != layer:
            stacked = self.via_stack(*pin.centre, *sorted((pin.layer, layer), key=METALS.index), pins=[pin])
            pin = Pin(pin.net, layer, stacked[layer])
        return self.strap(pin, target, layer, width)

    def bus(self, pins, layer, width, x=None, y=None) -> list:
        """A trunk along y at x, or along x at y, across all pins, and a straight branch from
        each pin's centre to it. Returns the trunk's box, then the branches'."""
        _level(layer)
        width = _check_width(layer, width)
        pins = list(pins) if isinstance(pins, (list, tuple)) else []
        if len(pins) < 2:
            raise RoutingError("a bus joins two or more pins")
        _check_pins(pins)
        if (x is None) == (y is None):
            raise RoutingError("a bus trunk is given by x or by y, not both or neither")
        tech.check_finite(y if x is None else x, "bus trunk", RoutingError)
        feet = []
        for pin in pins:
            px, py = pin.centre
            feet.append((px, tech.snap(y)) if x is None else (tech.snap(x), py))
        ends = sorted(feet)
        wire = [_segment(ends[0], ends[-1], width)]
        wire += [_segment(pin.centre, foot, width) for pin, foot in zip(pins, feet)]
        plan = [(layer, box) for box in wire]
        for pin in pins:
            self._land(plan, pin, pin.centre, layer)
        self._draw(plan, pins)
        return wire

    def _land(self, plan, pin, point, layer) -> None:
        """A via stack at a wire's end when its pin lies on another metal."""
        if pin.layer != layer:
            low, high = sorted((pin.layer, layer), key=METALS.index)
            self._stack(plan, point[0], point[1], low, high, 1, 1, None)

    def _stack(self, plan, x, y, bottom, top, rows, columns, pad) -> dict:
        tech.check_finite(x, "via stack x", RoutingError)
        tech.check_finite(y, "via stack y", RoutingError)
        lower, upper = _level(bottom), _level(top)
        if upper <= lower:
            raise RoutingError(f"via stack top {top} is not above its bottom {bottom}")
        for value, what in ((rows, "rows"), (columns, "columns")):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RoutingError(f"via stack {what} is {value!r}, not a whole number of at least 1")
        centre_x, centre_y = _dbu(tech.snap(x)), _dbu(tech.snap(y))

        # Via arrays, centred
        arrays = {}
        for level in range(lower, upper):
            via = f"Via{level + 1}"
            family = _via_rules(via)
            size = _dbu(rule(f"{family}.a"))
            # The wider array space is kept both ways, though the rule asks it one way only
            big = rows > ARRAY_LINES and columns > ARRAY_LINES
            space_name = f"{family}.b1" if big else f"{family}.b"
            pitch = size + _dbu(rule(space_name))
            arrays[via] = (columns * pitch - pitch + size, rows * pitch - pitch + size)
            for row in range(rows):
                for column in range(columns):
                    left = centre_x - arrays[via][0] // 2 + column * pitch
                    bottom_edge = centre_y - arrays[via][1] // 2 + row * pitch
                    plan.append((via, (_um(left), _um(bottom_edge), _um(left + size), _um(bottom_edge + size))))

        # Pads
        pads = {}
        for level in range(lower, upper + 1):
            metal = METALS[level]
            enclosed = []
            if level < upper:
                via = f"Via{level + 1}"
                family = _via_rules(via)
                enclosed.append((via, f"{family}.c", f"{family}.c1"))
            if level > lower:
                enclosed.append((f"Via{level}", "Mn.c", "Mn.c1"))
            width, height = self._pad_size(metal, arrays, enclosed, pad)
            box = (_um(centre_x - width // 2), _um(centre_y - height // 2),
                   _um(centre_x + width // 2), _um(centre_y + height // 2))
            plan.append((metal, box))
            pads[metal] = box
        return pads

    @staticmethod
    def _pad_size(metal, arrays, enclosed, pad) -> tuple:
        """Width and height of a pad in dbu, checked against the enclosures, width and area."""
        step = _dbu(WIRE_STEP)
        area_name = f"{_metal_rules(metal)}.d"
        least_area = round(rule(area_name) / tech.DBU_UM ** 2)
        width_name = f"{_metal_rules(metal)}.a"
        if pad is None:
            # Endcap enclosure on all four sides, then the shorter side grows to the area
            width = max(arrays[via][0] + 2 * _dbu(rule(endcap)) for via, _, endcap in enclosed)
            height = max(arrays[via][1] + 2 * _dbu(rule(endcap)) for via, _, endcap in enclosed)
            width = max(width, _dbu(rule(width_name)))
            height = max(height, _dbu(rule(width_name)))
            while width * height < least_area:
                if width <= height:
                    width += step
                else:
                    height += step
        else:
            if not isinstance(pad, (tuple, list)) or len(pad) != 2:
                raise RoutingError(f"pad {pad!r} is not a width and a height")
            for value, what in zip(pad, ("width", "height")):
                tech.check_finite(value, f"pad {what}", RoutingError)
                if value <= 0 or abs(round(value / WIRE_STEP) * WIRE_STEP - value) > 1e-9:
                    raise RoutingError(f"pad {what} {value} um is not a positive multiple of {WIRE_STEP} um")
            width, height = _dbu(pad[0]), _dbu(pad[1])
        size = f"{metal} pad {_um(width)} x {_um(height)} um"
        for via, normal, endcap in enclosed:
            side_x = (width - arrays[via][0]) / 2
            side_y = (height - arrays[via][1]) / 2
            if min(side_x, side_y) < _dbu(rule(normal)):
                raise RoutingError(f"{size} encloses {via} by {_um(min(side_x, side_y))} um, under "
                                   f"{rule(normal)} um ({normal})")
            if max(side_x, side_y) < _dbu(rule(endcap)):
                raise RoutingError(f"{size} has no pair of opposite sides that enclose {via} by "
                                   f"{rule(endcap)} um ({endcap})")
        if min(width, height) < _dbu(rule(width_name)):
            raise RoutingError(f"{size} is narrower than {rule(width_name)} um ({width_name})")
        if width * height < least_area:
            raise RoutingError(f"{size} has {round(width * height * tech.DBU_UM ** 2, 6)} um2, under "
                               f"{rule(area_name)} um2 ({area_name})")
        return width, height

    def _draw(self, plan, pins) -> None:
        _check_canvas(self.canvas)
        shapes = {}
        for layer, box in plan:
            shapes.setdefault(layer, db.Region()).insert(_region([box]))
        for layer, region in shapes.items():
            self._check_clear(layer, region.merged(), pins)
        self._check_arrays(shapes)
        for layer, box in plan:
            self.canvas.box(layer, *box)

    def _check_clear(self, layer, new, pins) -> None:
        """New shapes on a layer may touch only the polygons under the pins and keep the
        layer's space to every other polygon."""
        index = self.canvas.layout.find_layer(*tech.layer(layer))
        existing = db.Region() if index is None else db.Region(self.canvas.cell.begin_shapes_rec(index))
        existing.merge()
        seeds = _region([pin.box for pin in pins if pin.layer == layer])
        own = existing.interacting(seeds)
        foreign = existing.not_interacting(seeds)
        touched = foreign.interacting(new)
        if not touched.is_empty():
            raise RoutingError(f"{layer} at {_where(touched.bbox())} would touch a shape off its pins")
        # A polygon of the pins' net that the new shapes do not reach is held at the space too
        others = foreign + own.not_interacting(new)
        if layer in METALS:
            family = _metal_rules(layer)
            spaces = [(f"{family}.b", 0.0)] + [(f"{family}.{tier}", WIDER_THAN[f"{family}.{tier}"])
                                               for tier in ("e", "f")]
        else:
            spaces = [(f"{_via_rules(layer)}.b", 0.0)]
        for name, wider in spaces:
            space = _dbu(rule(name))
            if wider:
                # The deck also asks for a parallel run above 1 um (10 um for .f); any run counts here
                half = _dbu(wider / 2)
                pairs = [(new.interacting(new.sized(-half).sized(half)), others),
                         (new, others.interacting(others.sized(-half).sized(half)))]
            else:
                pairs = [(new, others)]
            for near, far in pairs:
                found = near.separation_check(far, space)
                if found.count():
                    closest = min(found.each(), key=lambda pair: pair.distance())
                    raise RoutingError(f"{layer} at {_where(closest.bbox())} would come "
                                       f"{_um(closest.distance())} um from a shape off its pins, "
                                       f"under {rule(name)} um ({name})")

    def _check_arrays(self, shapes) -> None:
        """Each layer of the new shapes covers the same fraction of every group's unit area of
        every declared array, or none of it."""
        for placed in self.arrays:
            groups = {group: _region(boxes) for group, boxes in sorted(placed.units.items())
                      if group != DUMMY_GROUP}
            for layer, new in shapes.items():
                covered = {}
                for group, units in groups.items():
                    if units.area() == 0:
                        raise RoutingError(f"group {group} of array {placed.name} has no unit area")
                    covered[group] = Fraction((new & units).area(), units.area())
                high, low = max(covered.values()), min(covered.values())
                if high - low > COVERAGE_TOLERANCE * high:
                    listing = ", ".join(f"{group} {float(part):.6f}" for group, part in covered.items())
                    raise RoutingError(f"{layer} over matched array {placed.name} covers its groups "
                                       f"unevenly, as parts of each group's unit area: {listing}")
