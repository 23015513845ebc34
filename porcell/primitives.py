"""Guard rings, current mirrors and differential pairs."""

from dataclasses import dataclass, field

import klayout.db as db

from porcell import patterns, tech
from porcell.canvas import Canvas
from porcell.devices import TRACK_WIDTH, MosRow, DeviceError, draw_mos_row, tap
from porcell.tech import rule

RING_WIDTH = 0.36           # one contact row with 0.10 um of Activ around it
RING_CLEARANCE = 0.80       # from the contents to the ring, above pSD.j1 and M1.e
ROW_GAP = 0.60              # between the track channels of two rows (Mn.b)
STRAP_PITCH = 0.60
STRAP_WIDTH = 0.30
VIA = rule("Vn.a")


@dataclass
class Cell:
    """A drawn cell: its canvas, its ports in schematic order and its device groups."""
    canvas: Canvas
    ports: list
    groups: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.canvas.cell.name

    def write(self, path):
        return self.canvas.write(path)


def _grid(value: float, step: float = 0.01) -> float:
    return round(round(value / step) * step, 6)


def guard_ring(canvas, inner, kind: str, net: str) -> tuple:
    """A closed tie ring around the inner box, made of four taps; returns its outer box.
    Kind 'p' is a substrate ring, 'n' a well ring (the caller draws the NWell)."""
    if not isinstance(inner, (tuple, list)) or len(inner) != 4:
        raise DeviceError(f"guard ring inner box {inner!r} is not four numbers")
    for value, what in zip(inner, ("x1", "y1", "x2", "y2")):
        tech.check_finite(value, f"guard ring inner {what}", DeviceError)
    x1, y1, x2, y2 = (_grid(v) for v in inner)
    width = RING_WIDTH
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    # Bottom and top sides own the corners
    tap(canvas, ox1, oy1, ox2, y1, kind)
    tap(canvas, ox1, y2, ox2, oy2, kind)
    tap(canvas, ox1, y1, x1, y2, kind)
    tap(canvas, x2, y1, ox2, y2, kind)
    canvas.text("Metal1.text", net, (ox1 + ox2) / 2, oy1 + width / 2)
    return ox1, oy1, ox2, oy2


def mos_array(name, device, pattern, finger_w, finger_l, source, gates, drains, ring_net, ports, names=None):
    """Rows of sg13_hv units after a pattern, each net on a Metal2 track, inside a guard ring.
    names maps a unit letter to its group name on the markers, such as the schematic's."""
    texts = patterns.parse(pattern)
    if len(texts) > 2:
        raise patterns.PatternError("mos_array draws one or two rows")
    rows = [MosRow(device, finger_w, finger_l, text, source, gates, drains) for text in texts]
    width = rows[0].width
    shared = [net for net in rows[0].nets() if len(rows) > 1 and net in rows[1].nets()]
    straps = {net: tech.snap(width + 0.8 + index * STRAP_PITCH) for index, net in enumerate(shared)}
    canvas = Canvas(name)

    def span(net):
        right = straps[net] + STRAP_WIDTH / 2 + 0.05 if net in straps else width + 0.3
        return (-0.3, right)

    # Lower row, gate heads up. Its tracks reach past the straps, so that a block can take
    # every net at the array's right end without crossing a strap on Metal3.
    first = rows[0]
    reach = tech.snap(max(straps.values()) + STRAP_WIDTH / 2 + 2 * STRAP_PITCH) if straps else width + 0.3
    tracks = {0: draw_mos_row(canvas, first, first.nets(), {n: (-0.3, reach) for n in first.nets()}, names)}
    if len(rows) == 2:
        # Upper row turned over about its own axis, channel facing the lower one
        second = rows[1]
        lower_top = first.channel_top(len(first.nets()))
        offset = tech.snap(lower_top + ROW_GAP + second.channel_top(len(second.nets())))
        canvas.transform = db.DCplxTrans(1, 0, True, db.DVector(0, offset))
        local = draw_mos_row(canvas, second, second.nets(), {n: span(n) for n in second.nets()}, names)
        canvas.transform = db.DCplxTrans()
        tracks[1] = {net: tech.snap(offset - y) for net, y in local.items()}
        for net, x in straps.items():
            low, high = tracks[0][net], tracks[1][net]
            canvas.box("Metal3", x - STRAP_WIDTH / 2, low - VIA / 2 - 0.05, x + STRAP_WIDTH / 2,
                       high + VIA / 2 + 0.05)
            for y in (low, high):
                canvas.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # Ports on the lower channel
    for net in ports:
        if net in tracks[0]:
            canvas.text("Metal2.text", net, 0.0, tracks[0][net])
        elif net != ring_net:
            raise DeviceError(f"port {net} is on no track of {name}")

    _enclose(canvas, device, ring_net, [tracks[0][ring_net]] if ring_net in tracks[0] else [])

    groups = {}
    for row in rows:
        for group, _ in row.fingers:
            group = (names or {}).get(group, group)
            groups[group] = groups.get(group, 0) + 1
    return Cell(canvas, list(ports), groups)


def mos_rows(name, device, rows, ring_net, ports):
    """Rows of unmatched sg13_hv devices inside one guard ring: each row a MosRow of its own
    finger size, source and nets, with its track channel above it, labelled at its left end.
    No row is a matched group, so none carries markers."""
    if not isinstance(rows, (list, tuple)) or not rows:
        raise DeviceError(f"{name} has no rows")
    for row in rows:
        if not isinstance(row, MosRow):
            raise DeviceError(f"{row!r} of {name} is not a MosRow")
        if row.device != device:
            raise DeviceError(f"row {row.units!r} of {name} is {row.device}, not {device}")
    canvas = Canvas(name)
    labelled = set()
    ring_tracks = []
    y = 0.0
    for row in rows:
        nets = row.nets()
        canvas.transform = db.DCplxTrans(db.DVector(0, y))
        tracks = draw_mos_row(canvas, row, nets, {net: (-0.3, row.width + 0.3) for net in nets}, marked=False)
        canvas.transform = db.DCplxTrans()
        for net, track in tracks.items():
            if net in ports:
                canvas.text("Metal2.text", net, 0.0, y + track)
                labelled.add(net)
        if ring_net in tracks:
            ring_tracks.append(tech.snap(y + tracks[ring_net]))
        y = tech.snap(y + row.channel_top(len(nets)) + ROW_GAP + rule("Gat.c"))
    missing = [net for net in ports if net != ring_net and net not in labelled]
    if missing:
        raise DeviceError(f"ports {missing} are on no track of {name}")

    _enclose(canvas, device, ring_net, ring_tracks)
    return Cell(canvas, list(ports), {})


def _enclose(canvas, device, ring_net, ring_tracks) -> None:
    """Guard ring, thick oxide and well around what the canvas holds, and each track of the
    ring net, which starts at x = -0.3, joined to the ring's left side."""
    content = canvas.bbox()
    inner = (content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
             content.right + RING_CLEARANCE, content.top + RING_CLEARANCE)
    outer = guard_ring(canvas, inner, "n" if device == "pmos" else "p", ring_net)
    for y in ring_tracks:
        canvas.box("Metal2", outer[0], y - TRACK_WIDTH / 2, -0.3, y + TRACK_WIDTH / 2)
        x = outer[0] + RING_WIDTH / 2
        canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    if device == "pmos":
        grow = max(rule("NW.e1"), rule("NW.c1"))
        canvas.box("NWell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    else:
        grow = rule("TGO.a")
    canvas.box("ThickGateOx", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)


def current_mirror(name, device, ratio, pattern, finger_w, finger_l, rail="VSS"):
    """A mirror whose group A is the diode-connected input IN; the other groups drive
    OUT (one output) or OUT1, OUT2, ... Sources, bulk and ring are on the rail."""
    patterns.check_ratio(pattern, ratio)
    patterns.check_centroid(pattern)
    letters = patterns.groups(pattern)
    outputs = ["OUT"] if len(letters) == 2 else [f"OUT{index}" for index in range(1, len(letters))]
    drains = dict(zip(sorted(letters), ["IN"] + outputs))
    gates = {letter: "IN" for letter in letters}
    ports = ["IN"] + outputs + [rail]
    return mos_array(name, device, pattern, finger_w, finger_l, rail, gates, drains, rail, ports)


def differential_pair(name, device, pattern, finger_w, finger_l, bulk="VSS"):
    """A pair: group A has gate INP and drain OUTP, group B gate INN and drain OUTN,
    both sources on TAIL; the dummies sit on TAIL too."""
    patterns.check_ratio(pattern, (1, 1))
    patterns.check_centroid(pattern)
    gates, drains = {"A": "INP", "B": "INN"}, {"A": "OUTP", "B": "OUTN"}
    ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", bulk]
    return mos_array(name, device, pattern, finger_w, finger_l, "TAIL", gates, drains, bulk, ports)


# npn13G2 units (the kit's PCell, Nx = 1) abut on their pSD frames.
HBT_PITCH = (6.70, 7.11)
HBT_COLLECTOR_Y = 1.90      # via row above the collector bar
HBT_BASE_Y = -1.90          # via row below the base bar
HBT_TRACKS = {"C": (-1.50, -2.10), "B": (1.50, 2.10)}
# The PCell's p+ frame has no contact, so it is no substrate tie for LU.b. Its side
# bands (2.65 to 3.15 um from the unit centre, 3.13 um below it to 3.58 um above)
# get a contact column and a Metal1 strip that runs to the ring.
HBT_FRAME_X = 2.90
HBT_FRAME_Y = (-3.13, 3.58)
BUS_PITCH = 0.80


def _via(canvas, name, x, y, size=VIA):
    half = size / 2
    canvas.box(name, x - half, y - half, x + half, y + half)


def _contact_centres(low, high):
    """A column of contacts inside an Activ span, at the tie pitch."""
    enclosure, size, space = rule("Cnt.c"), rule("Cnt.a"), rule("Cnt.b1")
    number = int((high - low - 2 * enclosure + space) / (size + space) + 1e-9)
    first = low + (high - low - number * (size + space) + space) / 2 + size / 2
    return [tech.snap(first + index * (size + space)) for index in range(number)]


def _pad(canvas, name, x, y, size=0.40):
    """A square landing pad, large enough for the Metal2 area rule (M2.d)."""
    canvas.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hbt_array(name, ratio, pattern, rail="VSS", names=None):
    """npn13G2 units after a pattern, group A against group B. Each group's collectors
    and bases run on Metal3 columns to Metal4 buses CA, BA, CB, BB; every emitter, the
    dummies and the substrate ring sit on the rail. names maps A and B to the group
    names on the markers."""
    from porcell import kit

    patterns.check_ratio(pattern, ratio)
    patterns.check_centroid(pattern)
    letters = patterns.groups(pattern)
    if sorted(letters) != ["A", "B"]:
        raise patterns.PatternError(f"an HBT array holds groups A and B, not {letters}")
    rows = patterns.parse(pattern)
    canvas = Canvas(name)
    unit = kit.pcell(canvas.layout, "npn13G2", {"Nx": 1})
    pitch_x, pitch_y = HBT_PITCH

    # Units, their terminal stubs and groups
    spans = {}
    for row_index, text in enumerate(rows):
        y = (len(rows) - 1 - row_index) * pitch_y
        for column, letter in enumerate(text):
            x = column * pitch_x
            canvas.place(unit, x, y)
            for terminal, stub, bar in (("C", HBT_COLLECTOR_Y, 1.01), ("B", HBT_BASE_Y, -1.02)):
                stub_y = y + stub
                low, high = sorted((y + bar, stub_y + (0.145 if stub > 0 else -0.145)))
                canvas.box("Metal1", x - 0.2, low, x + 0.2, high)
                _via(canvas, "Via1", x, stub_y)
                if letter == patterns.DUMMY:
                    _pad(canvas, "Metal2", x, stub_y)
                    _via(canvas, "Via2", x, stub_y)
                    continue
                track = x + HBT_TRACKS[terminal][letters.index(letter)]
                left, right = sorted((x, track))
                canvas.box("Metal2", left - 0.15, stub_y - 0.15, right + 0.15, stub_y + 0.15)
                _via(canvas, "Via2", track, stub_y)
                net = f"{terminal}{letter}"
                low_y, high_y = spans.get((net, track), (stub_y, stub_y))
                spans[(net, track)] = (min(low_y, stub_y), max(high_y, stub_y))
            _via(canvas, "Via2", x, y)
            canvas.box("marker", x - 0.5, y - 0.6, x + 0.5, y + 0.6)
            canvas.text("marker", "dummy" if letter == patterns.DUMMY else (names or {}).get(letter, letter), x, y)

    # Buses above and below the array
    top = (len(rows) - 1) * pitch_y + unit.dbbox().top + 0.6
    bottom = unit.dbbox().bottom - 0.6
    buses = {}
    for index, letter in enumerate(letters):
        buses[f"C{letter}"] = tech.snap(top + index * BUS_PITCH)
        buses[f"B{letter}"] = tech.snap(bottom - index * BUS_PITCH)
    left = min(track for _, track in spans) - 0.3
    right = max(track for _, track in spans) + 0.3
    for net, y in buses.items():
        canvas.box("Metal4", left, y - 0.15, right, y + 0.15)
        canvas.text("Metal4.text", net, left + 0.15, y)
    for (net, track), (low, high) in spans.items():
        bus = buses[net]
        canvas.box("Metal3", track - 0.15, min(low, bus) - 0.145, track + 0.15, max(high, bus) + 0.145)
        _via(canvas, "Via3", track, bus)

    # Substrate ring, and the rail columns down to it
    content = canvas.bbox()
    inner = (content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
             content.right + RING_CLEARANCE, content.top + RING_CLEARANCE)
    outer = guard_ring(canvas, inner, "p", rail)
    ties = [-HBT_FRAME_X] + [column * pitch_x + HBT_FRAME_X for column in range(len(rows[0]))]
    for x in ties:
        canvas.box("Metal1", x - 0.15, outer[1] + RING_WIDTH / 2, x + 0.15, outer[3] - RING_WIDTH / 2)
        for row in range(len(rows)):
            for y in _contact_centres(row * pitch_y + HBT_FRAME_Y[0], row * pitch_y + HBT_FRAME_Y[1]):
                _via(canvas, "Cont", x, y, rule("Cnt.a"))
    for column in range(len(rows[0])):
        x = column * pitch_x
        for y in (outer[1] + RING_WIDTH / 2, outer[3] - RING_WIDTH / 2):
            _pad(canvas, "Metal2", x, y)
            _via(canvas, "Via1", x, y)
            _via(canvas, "Via2", x, y)
        canvas.box("Metal3", x - 0.15, outer[1] + RING_WIDTH / 2 - 0.145, x + 0.15,
                   outer[3] - RING_WIDTH / 2 + 0.145)

    groups = {(names or {}).get(letter, letter): count for letter, count in patterns.counts(pattern).items()}
    groups["dummy"] = "".join(rows).count(patterns.DUMMY)
    return Cell(canvas, ["CA", "BA", "CB", "BB", rail], dict(groups))
