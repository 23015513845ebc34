"""rppd resistor arrays and cap_cmim capacitor arrays of the kit's PCells."""

from collections import deque
from dataclasses import dataclass

import klayout.db as db

from porcell import kit, patterns, tech
from porcell.canvas import Canvas
from porcell.primitives import RING_CLEARANCE, RING_WIDTH, Cell, guard_ring
from porcell.tech import rule

DUMMY_GROUP = "dummy"
VIA = rule("Vn.a")              # Via1 is the same 0.19 um (V1.a)
VIA_SPACE = rule("Vn.b")
VIA_END = rule("Mn.c1")
RING_PAD = 0.80                 # Metal2 to Metal4 pads of a stack on the ring (Mn.d area)
RING_STACK_PITCH = 4.0

# rppd rows
RPPD_GAP = 1.0                  # between bodies: SalBlock 0.2 um beyond each body and Sal.b 0.42 um
TRACK_WIDTH = 0.38              # under the 0.39 um that calls for Mn.e
TRACK_PITCH = 0.70
TRACK_CLEARANCE = 0.60          # from the outer edge of a head to its first track centre
SEGMENT_GAP = 0.60              # between two nets on one track

# cap_cmim grids
MIM_AREA_MAX = rule("MIM.g")
PLATE_SPACE = rule("Mn.f")      # plates wider and longer than 10 um
RIM_PAD_LENGTH = 1.20           # Metal4 under the Via4 row in a bottom plate's rim
RIM_PAD_HEIGHT = 0.30
FRAME_WIDTH = 2.0               # Metal5 of the dummy ring beyond its plates
LINE_WIDTH = 0.50
LINE_PITCH = 1.00               # Mn.e between lines wider than 0.39 um
LINE_OFFSET = 1.00              # from a MIM's lower edge to its row's first line
STUB_WIDTH = 0.50
BAR_WIDTH = 0.50
BAR_PITCH = 1.20
BAR_CLEARANCE = 1.50            # from the dummy frame to the nearest bar
CMIM_CORE = "BCD/CAC/DCB"


class PassiveError(ValueError):
    pass


def _microns(text: str) -> float:
    if not isinstance(text, str) or not text.endswith("u"):
        raise kit.KitError(f"kit length {text!r} is not in microns")
    return float(text[:-1])


def kit_minimum(device: str, parameter: str) -> float:
    """A minimum that the kit's PCell declares, such as rppd Wmin, in um."""
    kit.load_library()
    declaration = db.Library.library_by_name(kit.LIBRARY).layout().pcell_declaration(device)
    if declaration is None:
        raise kit.KitError(f"{kit.LIBRARY} has no PCell {device}")
    for item in declaration.get_parameters():
        if item.name == parameter:
            return _microns(item.default)
    raise kit.KitError(f"{kit.LIBRARY} {device} declares no {parameter}")


def check_size(device: str, w: float, l: float) -> None:
    tech.check_finite(w, f"{device} width w", PassiveError)
    tech.check_finite(l, f"{device} length l", PassiveError)
    for value, what, parameter in ((w, "width", "Wmin"), (l, "length", "Lmin")):
        least = kit_minimum(device, parameter)
        if value < least - 1e-9:
            raise PassiveError(f"{device} {what} {value} um is under the kit's minimum of {least} um")
        # The PCells draw broken devices off this grid
        if abs(round(value / 0.01) * 0.01 - value) > 1e-9:
            raise PassiveError(f"{device} {what} {value} um is not a multiple of 0.01 um")


def _length(value: float) -> str:
    return f"{value:g}u"


def _via_row(canvas, name, x1, x2, y, space=VIA_SPACE, end=VIA_END) -> None:
    """A centred row of square vias between x1 and x2 at height y."""
    number = int((x2 - x1 - 2 * end + space) / (VIA + space) + 1e-9)
    if number < 1:
        raise PassiveError(f"no room for {name} between {x1} and {x2} um")
    start = (x1 + x2) / 2 - (number * VIA + (number - 1) * space) / 2
    for index in range(number):
        left = start + index * (VIA + space)
        canvas.box(name, left, y - VIA / 2, left + VIA, y + VIA / 2)


def _mark(canvas, group: str, box) -> None:
    """Group marker over one unit's device body, read by the centroid check."""
    x1, y1, x2, y2 = box
    canvas.box("marker", x1, y1, x2, y2)
    canvas.text("marker", group, (x1 + x2) / 2, (y1 + y2) / 2)


def _ring_stack(canvas, x, y, vertical: bool, top: str) -> None:
    """Vias from the guard ring's Metal1 up to the given metal, centred on (x, y)."""
    half_long, half_short = RING_PAD / 2, RING_WIDTH / 2
    half_x, half_y = (half_short, half_long) if vertical else (half_long, half_short)
    levels = [("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")]
    for via, metal in levels:
        canvas.box(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if metal == top:
            return
        canvas.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
    raise PassiveError(f"no via stack reaches {top}")


def _unit_heads(layout, cell, length: float) -> tuple:
    """The two Metal1 heads of an rppd PCell, bottom first."""
    heads = [shape.dbox for shape in cell.shapes(layout.layer(*tech.layer("Metal1"))).each()
             if shape.is_box()]
    bottom = [box for box in heads if box.top <= 0]
    top = [box for box in heads if box.bottom >= length]
    if len(bottom) != 1 or len(top) != 1:
        raise kit.KitError(f"rppd PCell {cell.name} has no single Metal1 head at each end")
    return bottom[0], top[0]


def _pack(segments: dict) -> dict:
    """Tracks for net segments (x1, x2), nearest first, so that no two overlap on one track."""
    ends = []
    tracks = {}
    for net, (x1, x2) in sorted(segments.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if x1 >= end + SEGMENT_GAP:
                tracks[net] = index
                ends[index] = x2
                break
        else:
            tracks[net] = len(ends)
            ends.append(x2)
    return tracks


def rppd_array(name="rppd_array", ratio=(1, 4, 4), pattern=None, w=1.0, l=10.0, ring_net="VSS"):
    """One row of rppd units after a pattern. Each group's units are in series between its
    ports X1 and X2, turning at alternate ends; the dummies lie on the ring net."""
    if pattern is None:
        pattern = patterns.with_dummies(patterns.interdigitated(ratio))
    rows = patterns.parse(pattern)
    if len(rows) != 1:
        raise PassiveError(f"rppd_array draws one row, not pattern {pattern!r}")
    patterns.check_ratio(pattern, ratio)
    patterns.check_centroid(pattern)
    check_size("rppd", w, l)
    row = rows[0]
    letters = sorted(patterns.groups(pattern))
    ports = [f"{letter}{end}" for letter in letters for end in (1, 2)] + [ring_net]

    canvas = Canvas(name)
    unit = kit.pcell(canvas.layout, "rppd", {"w": _length(w), "l": _length(l)})
    bottom_head, top_head = _unit_heads(canvas.layout, unit, l)
    pitch = tech.snap(w + RPPD_GAP)

    # Head nets: each chain enters at the bottom and turns at alternate ends
    heads = {}
    for letter in letters:
        chain = [index for index, found in enumerate(row) if found == letter]
        for position, index in enumerate(chain):
            entry, leave = ("bottom", "top") if position % 2 == 0 else ("top", "bottom")
            heads[index, entry] = f"{letter}1" if position == 0 else f"{letter}.{position - 1}"
            heads[index, leave] = f"{letter}2" if position == len(chain) - 1 else f"{letter}.{position}"
    for index, found in enumerate(row):
        if found == patterns.DUMMY:
            heads[index, "bottom"] = heads[index, "top"] = ring_net

    # Units and their markers
    for index, found in enumerate(row):
        x = index * pitch
        canvas.place(unit, x, 0)
        _mark(canvas, DUMMY_GROUP if found == patterns.DUMMY else found, (x, 0, x + w, l))

    # Stubs from every head to its net's Metal3 track, the ring net outermost. Every head,
    # ports included, has the same Via1, stub and Via2, so a group's wiring resistance grows
    # with its unit count and only the Metal3 bridges between units differ.
    ring_tracks = {}
    for side, head, sign in (("bottom", bottom_head, -1), ("top", top_head, 1)):
        segments = {}
        for (index, where), net in heads.items():
            if where == side:
                x = index * pitch
                low, high = segments.get(net, (x + head.left, x + head.right))
                segments[net] = (min(low, x + head.left), max(high, x + head.right))
        ring_segment = segments.pop(ring_net, None)
        tracks = _pack(segments)
        if ring_segment:
            tracks[ring_net] = len(set(tracks.values()))
            segments[ring_net] = ring_segment
        edge = head.bottom if sign < 0 else head.top
        inner = head.top if sign < 0 else head.bottom
        centres = {net: tech.snap(edge + sign * (TRACK_CLEARANCE + track * TRACK_PITCH))
                   for net, track in tracks.items()}
        for (index, where), net in heads.items():
            if where != side:
                continue
            x = index * pitch
            y = centres[net]
            far = y + sign * TRACK_WIDTH / 2
            canvas.box("Metal2", x + head.left, inner, x + head.right, far)
            _via_row(canvas, "Via1", x + head.left, x + head.right, head.center().y)
            _via_row(canvas, "Via2", x + head.left, x + head.right, y)
        for net, (x1, x2) in segments.items():
            y = centres[net]
            canvas.box("Metal3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
            if net in ports and net != ring_net:
                canvas.text("Metal3.text", net, (x1 + x2) / 2, y)
        if ring_segment:
            ring_tracks[side] = centres[ring_net]

    # Substrate ring, and the dummies' tracks down to it at both sides
    content = canvas.bbox()
    outer = guard_ring(canvas, (content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
                                content.right + RING_CLEARANCE, content.top + RING_CLEARANCE),
                       "p", ring_net)
    for y in ring_tracks.values():
        for x in (outer[0] + RING_WIDTH / 2, outer[2] - RING_WIDTH / 2):
            _ring_stack(canvas, x, y, True, "Metal3")
        canvas.box("Metal3", outer[0] + RING_WIDTH / 2 - VIA / 2 - VIA_END, y - TRACK_WIDTH / 2,
                   outer[2] - RING_WIDTH / 2 + VIA / 2 + VIA_END, y + TRACK_WIDTH / 2)

    return Cell(canvas, ports, _unit_counts(row))


def _unit_counts(text: str) -> dict:
    counts = {}
    for letter in text:
        group = DUMMY_GROUP if letter == patterns.DUMMY else letter
        counts[group] = counts.get(group, 0) + 1
    return counts


def ringed(core: str) -> str:
    """A core pattern inside a ring of dummy units."""
    rows = patterns.parse(core)
    full = patterns.DUMMY * (len(rows[0]) + 2)
    return "/".join([full] + [patterns.DUMMY + text + patterns.DUMMY for text in rows] + [full])


def _check_grid(rows: list) -> None:
    """The outer ring is all dummies and every other dummy reaches it through dummies."""
    height, width = len(rows), len(rows[0])
    border = {(column, row) for row in range(height) for column in range(width)
              if row in (0, height - 1) or column in (0, width - 1)}
    if height < 3 or width < 3 or any(rows[row][column] != patterns.DUMMY for column, row in border):
        raise PassiveError(f"pattern {'/'.join(rows)!r} needs a full ring of dummies")
    reached = set(border)
    queue = deque(border)
    while queue:
        column, row = queue.popleft()
        for near in ((column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1)):
            if (near not in reached and 0 <= near[0] < width and 0 <= near[1] < height
                    and rows[near[1]][near[0]] == patterns.DUMMY):
                reached.add(near)
                queue.append(near)
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter == patterns.DUMMY and (column, row) not in reached:
                raise PassiveError(f"dummy at column {column}, row {row} of pattern {'/'.join(rows)!r} "
                                   "touches no other dummy")


def _margins(layout, cell, name: str) -> tuple:
    """How far a layer of a cmim PCell reaches beyond its MIM, across and along (x, y).
    The kit's PCell centres a grid of Vmim vias on the MIM and draws TopMetal1 0.42 um
    (TV1.d) around that grid, so TopMetal1 reaches out by a different amount in x and in y
    when w differs from l, and may end inside the MIM. Each axis is still centred."""
    mim = cell.dbbox_per_layer(layout.layer(*tech.layer("MIM")))
    box = cell.dbbox_per_layer(layout.layer(*tech.layer(name)))
    if mim.empty() or box.empty():
        raise kit.KitError(f"cmim PCell {cell.name} has no MIM or no {name}")
    left, right = round(mim.left - box.left, 6), round(box.right - mim.right, 6)
    bottom, top = round(mim.bottom - box.bottom, 6), round(box.top - mim.top, 6)
    if left != right or bottom != top:
        raise kit.KitError(f"cmim PCell {cell.name} draws its {name} off the centre of its MIM")
    return left, bottom


def cmim_array(name="cmim_array", ratio=(1, 2, 4), pattern=None, w=10.0, l=10.0, common="TOP",
               ring_net="VSS", names=None):
    """A grid of cap_cmim units of w x l um after a pattern whose first row is the top. The top
    plates of all units form one TopMetal1 sheet on the common net; each group's bottom plates
    are in parallel on its own net; the dummies' bottom plates lie on the ring net. A unit may
    be rectangular. Every unit has the same orientation, and the sheet ends as far beyond the
    outer MIMs as the kit's PCell draws TopMetal1 in each axis. names maps a group letter to
    its name on the markers, such as the schematic's."""
    if pattern is None:
        pattern = ringed(CMIM_CORE)
    rows = patterns.parse(pattern)
    patterns.check_ratio(pattern, ratio)
    patterns.check_centroid(pattern)
    check_size("cmim", w, l)
    if w * l > MIM_AREA_MAX:
        raise PassiveError(f"cmim of {w} x {l} um exceeds the {MIM_AREA_MAX:g} um2 of MIM.g")
    _check_grid(rows)
    letters = sorted(patterns.groups(pattern))
    lines_per_row = max(len(set(text) - {patterns.DUMMY}) for text in rows)
    if 2 * LINE_OFFSET + (lines_per_row - 1) * LINE_PITCH > l + 1e-9:
        raise PassiveError(f"cmim length {l} um holds no {lines_per_row} group lines under a unit")

    canvas = Canvas(name)
    unit = kit.pcell(canvas.layout, "cmim", {"w": _length(w), "l": _length(l)})
    plate_x, plate_y = _margins(canvas.layout, unit, "Metal5")
    if plate_x != plate_y:
        raise kit.KitError(f"cmim PCell {unit.name} has no even Metal5 margin around its MIM")
    grid = _CmimGrid(rows, w, l, plate_x)

    # Units and their markers
    for column, row, letter in grid.units():
        x, y = grid.corner(column, row)
        canvas.place(unit, x, y)
        group = DUMMY_GROUP if letter == patterns.DUMMY else (names or {}).get(letter, letter)
        _mark(canvas, group, (x, y, x + w, y + l))

    # Common top plate over every unit
    x1, y1, x2, y2 = grid.extent(*_margins(canvas.layout, unit, "TopMetal1"))
    canvas.box("TopMetal1", x1, y1, x2, y2)
    canvas.text("TopMetal1.text", common, (x1 + x2) / 2, (y1 + y2) / 2)

    frame = _dummy_plates(canvas, grid)
    if common == ring_net:
        _tie_sheet(canvas, grid, (y1, y2))
    bars = {letter: tech.snap(frame[0] - BAR_CLEARANCE - index * BAR_PITCH)
            for index, letter in enumerate(letters)}
    _group_lines(canvas, grid, letters, bars)

    # Substrate ring; the frame reaches over its right, bottom and top sides
    content = canvas.bbox()
    outer = guard_ring(canvas, (content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
                                content.right + RING_CLEARANCE, content.top + RING_CLEARANCE),
                       "p", ring_net)
    left, bottom, right, top = frame
    canvas.box("Metal5", right, bottom, outer[2], top)
    canvas.box("Metal5", left, outer[1], outer[2], bottom)
    canvas.box("Metal5", left, top, outer[2], outer[3])
    for index in range(int((top - bottom) / RING_STACK_PITCH)):
        _ring_stack(canvas, outer[2] - RING_WIDTH / 2, bottom + (index + 0.5) * RING_STACK_PITCH,
                    True, "Metal5")
    for y in (outer[1] + RING_WIDTH / 2, outer[3] - RING_WIDTH / 2):
        for index in range(int((right - left) / RING_STACK_PITCH)):
            _ring_stack(canvas, left + (index + 0.5) * RING_STACK_PITCH, y, False, "Metal5")

    ports = [common] + letters + [ring_net]
    groups = {(names or {}).get(group, group): count for group, count in _unit_counts("".join(rows)).items()}
    return Cell(canvas, ports, groups)


class _CmimGrid:
    """Unit places of a cmim pattern; plates of neighbours keep PLATE_SPACE apart."""

    def __init__(self, rows, w, l, plate_margin):
        self.rows, self.w, self.l, self.plate_margin = rows, w, l, plate_margin
        self.pitch_x = tech.snap(w + 2 * plate_margin + PLATE_SPACE)
        self.pitch_y = tech.snap(l + 2 * plate_margin + PLATE_SPACE)

    def units(self):
        for row, text in enumerate(self.rows):
            for column, letter in enumerate(text):
                yield column, row, letter

    def corner(self, column, row) -> tuple:
        """Lower left corner of a unit's MIM; row 0 is the top row."""
        return column * self.pitch_x, (len(self.rows) - 1 - row) * self.pitch_y

    def letter(self, column, row) -> str:
        inside = 0 <= row < len(self.rows) and 0 <= column < len(self.rows[0])
        return self.rows[row][column] if inside else ""

    def extent(self, grow_x, grow_y) -> tuple:
        """The MIMs of the whole grid, grown by a margin in x and one in y."""
        right, top = self.corner(len(self.rows[0]) - 1, 0)
        return -grow_x, -grow_y, right + self.w + grow_x, top + self.l + grow_y


def _dummy_plates(canvas, grid) -> tuple:
    """Join the dummies' bottom plates: a Metal5 frame over the outer ring of units, grown by
    FRAME_WIDTH so that the group lines leave under it, and bridges to the inner dummies.
    Returns the frame's outer box. The dummies sit on the ring net, not on the common net:
    there they would couple to the edges of the plates beside them, and the units next to
    dummies would gain capacitance that the centre unit lacks."""
    margin = grid.plate_margin
    left, bottom, right, top = grid.extent(margin + FRAME_WIDTH, margin + FRAME_WIDTH)
    last_column, last_row = grid.corner(len(grid.rows[0]) - 1, 0)
    canvas.box("Metal5", left, bottom, right, grid.l + margin)
    canvas.box("Metal5", left, last_row - margin, right, top)
    canvas.box("Metal5", left, bottom, grid.w + margin, top)
    canvas.box("Metal5", last_column - margin, bottom, right, top)
    for column, row, letter in grid.units():
        if letter != patterns.DUMMY:
            continue
        x, y = grid.corner(column, row)
        if grid.letter(column + 1, row) == patterns.DUMMY:
            canvas.box("Metal5", x + grid.w + margin, y - margin, x + grid.pitch_x - margin,
                       y + grid.l + margin)
        if grid.letter(column, row + 1) == patterns.DUMMY:
            canvas.box("Metal5", x - margin, y - grid.pitch_y + grid.l + margin, x + grid.w + margin,
                       y - margin)
    return left, bottom, right, top


def _tie_sheet(canvas, grid, sheet) -> None:
    """TopVia1 columns from the common sheet down to the dummy frame, in the gaps between the
    units of the top and the bottom row, for a common net that is the ring net. The sheet may
    end inside the outer MIMs, so each column keeps TV1.d to the sheet's ends."""
    size, space, enclosure = rule("TV1.a"), rule("TV1.b"), rule("TV1.d")
    for row in (0, len(grid.rows) - 1):
        _, y = grid.corner(0, row)
        low = max(y, sheet[0]) + enclosure
        high = min(y + grid.l, sheet[1]) - enclosure
        number = int((high - low + space) / (size + space))
        first = low + (high - low - number * (size + space) + space) / 2
        for column in range(len(grid.rows[0]) - 1):
            x, _ = grid.corner(column, row)
            middle = x + grid.w + (grid.pitch_x - grid.w) / 2
            for index in range(number):
                bottom = first + index * (size + space)
                canvas.box("TopVia1", middle - size / 2, bottom, middle + size / 2, bottom + size)


def _group_lines(canvas, grid, letters, bars) -> None:
    """Each group's bottom plates down to one Metal3 line in each row that holds the group,
    and the lines out to the group's Metal2 bar at the left, which carries its port.
    The lines run under the plates, whose Metal5 shields them from the common sheet;
    in the open they would add to their group's capacitance."""
    spans = {}
    for row, text in enumerate(grid.rows):
        _, y = grid.corner(0, row)
        present = [letter for letter in letters if letter in text]
        for position, letter in enumerate(present):
            line = tech.snap(y + LINE_OFFSET + position * LINE_PITCH)
            columns = [column for column, found in enumerate(text) if found == letter]
            end = grid.corner(columns[-1], row)[0] + grid.w / 2 + STUB_WIDTH / 2
            bar = bars[letter]
            canvas.box("Metal3", bar - BAR_WIDTH / 2, line - LINE_WIDTH / 2, end, line + LINE_WIDTH / 2)
            canvas.box("Via2", bar - VIA / 2, line - VIA / 2, bar + VIA / 2, line + VIA / 2)
            low, high = spans.get(letter, (line, line))
            spans[letter] = (min(low, line), max(high, line))
            for column in columns:
                middle = grid.corner(column, row)[0] + grid.w / 2
                _plate_stub(canvas, middle, y - grid.plate_margin / 2, line)
    for letter, (low, high) in spans.items():
        x = bars[letter]
        canvas.box("Metal2", x - BAR_WIDTH / 2, low - BAR_WIDTH / 2, x + BAR_WIDTH / 2,
                   high + BAR_WIDTH / 2)
        canvas.text("Metal2.text", letter, x, low)


def _plate_stub(canvas, x, rim, line) -> None:
    """Via4 in the bottom plate's lower rim, clear of the MIM, and a Metal4 stub up to the
    Via3 on the group line."""
    canvas.box("Metal4", x - RIM_PAD_LENGTH / 2, rim - RIM_PAD_HEIGHT / 2, x + RIM_PAD_LENGTH / 2,
               rim + RIM_PAD_HEIGHT / 2)
    _via_row(canvas, "Via4", x - RIM_PAD_LENGTH / 2, x + RIM_PAD_LENGTH / 2, rim)
    canvas.box("Metal4", x - STUB_WIDTH / 2, rim - RIM_PAD_HEIGHT / 2, x + STUB_WIDTH / 2,
               line + STUB_WIDTH / 2)
    canvas.box("Via3", x - VIA / 2, line - VIA / 2, x + VIA / 2, line + VIA / 2)


@dataclass(frozen=True)
class Resistor:
    """A group of a two-row rppd array: strands in parallel from start to end, each of units
    in series. name labels its units, as the schematic names them (X<name>_<n>)."""
    name: str
    start: str
    end: str
    series: int = 1
    parallel: int = 1


PORT_REACH = 1.0                # port tracks beyond the ring's outer edge
STUB_WIDTH_RPPD = 0.38


def rppd_rows(name, resistors: dict, pattern: str, w=1.0, l=12.5, ring_net="VSS"):
    """An even number of rows of rppd units, each row the one opposite it about the centre
    turned by 180 degrees, and every other row shifted by half a pitch, so that the heads of two
    rows meet in the channel between them without two stubs in one column. resistors maps each
    pattern letter to its Resistor. A strand in parallel lies in one row; a single strand runs
    up through the rows that hold its group, turning in the channel between two rows, so every
    row between its first and last must hold an odd number of its units. Internal links stay in
    the channels; every group's end nets leave on Metal3 tracks through the left side of the
    ring, labelled there, and the ring net's tracks drop to the ring on both sides."""
    rows = patterns.parse(pattern)
    count = len(rows)
    if count % 2 or any(rows[count - 1 - row] != rows[row][::-1] for row in range(count)):
        raise PassiveError(f"rppd_rows draws an even number of rows, each the one opposite it reversed, "
                           f"not {pattern!r}")
    patterns.check_centroid(pattern)
    check_size("rppd", w, l)
    letters = sorted(patterns.groups(pattern))
    if set(letters) != set(resistors):
        raise PassiveError(f"pattern {pattern!r} holds groups {letters}, the resistors are {sorted(resistors)}")
    found = patterns.counts(pattern)
    for letter in letters:
        resistor = resistors[letter]
        for value, what in ((resistor.series, "series"), (resistor.parallel, "parallel")):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise PassiveError(f"resistor {resistor.name}: {what} is {value!r}, not a whole number")
        if resistor.series * resistor.parallel != found[letter]:
            raise PassiveError(f"resistor {resistor.name} needs {resistor.series * resistor.parallel} units, "
                               f"pattern {pattern!r} holds {found[letter]}")
        if resistor.parallel > 1 and resistor.parallel % 2:
            raise PassiveError(f"resistor {resistor.name}: {resistor.parallel} strands do not split over "
                               f"the two halves of the rows")
    names = [resistors[letter].name for letter in letters]
    if len(set(names)) != len(names) or DUMMY_GROUP in names:
        raise PassiveError(f"resistor names {names} must differ and may not be {DUMMY_GROUP!r}")

    canvas = Canvas(name)
    unit = kit.pcell(canvas.layout, "rppd", {"w": _length(w), "l": _length(l)})
    bottom_head, top_head = _unit_heads(canvas.layout, unit, l)
    pitch = tech.snap(w + RPPD_GAP)
    heads = _row_heads(rows, resistors, ring_net)
    ports = sorted({net for resistor in resistors.values() for net in (resistor.start, resistor.end)}
                   | {ring_net})
    columns = len(rows[0])

    # Channel c lies below row c; channel count lies above the last row
    def x_of(row, column):
        return column * pitch + (pitch / 2 if row % 2 else 0.0)

    def channel(row, side):
        return row + (1 if side == "top" else 0)

    spans = [{} for _ in range(count + 1)]
    left_edge = -pitch
    right_edge = x_of(1, columns - 1) + w + pitch
    for (row, column, side), net in heads.items():
        head = top_head if side == "top" else bottom_head
        x = x_of(row, column) + head.center().x
        low, high = spans[channel(row, side)].get(net, (x, x))
        spans[channel(row, side)][net] = (min(low, x), max(high, x))
    segments, tracks = [], []
    for found_spans in spans:
        segment = {}
        for net, (low, high) in found_spans.items():
            if net == ring_net:
                low, high = left_edge, right_edge
            elif net in ports:
                low = left_edge
            segment[net] = (low - STUB_WIDTH_RPPD, high + STUB_WIDTH_RPPD)
        segments.append(segment)
        tracks.append(_pack(segment))

    # Rows and track heights; channels opposite each other are as high, so that the rows
    # stay point-symmetric
    head_reach = max(-bottom_head.bottom, top_head.top - l)
    used = [len(set(found.values())) for found in tracks]
    row_y = [0.0]
    for number in range(1, count):
        lines = max(used[number], used[count - number], 1)
        row_y.append(tech.snap(row_y[-1] + l + 2 * head_reach + 2 * TRACK_CLEARANCE + (lines - 1) * TRACK_PITCH))
    centres = []
    for number, found in enumerate(tracks):
        if number == 0:
            centres.append({net: tech.snap(-head_reach - TRACK_CLEARANCE - track * TRACK_PITCH)
                            for net, track in found.items()})
        else:
            base = row_y[number - 1] + l + head_reach + TRACK_CLEARANCE
            centres.append({net: tech.snap(base + track * TRACK_PITCH) for net, track in found.items()})

    # Units and their markers
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            x, y = x_of(row, column), row_y[row]
            canvas.place(unit, x, y)
            group = DUMMY_GROUP if letter == patterns.DUMMY else resistors[letter].name
            _mark(canvas, group, (x, y, x + w, y + l))

    # Stubs from every head to its net's track
    for (row, column, side), net in heads.items():
        head = top_head if side == "top" else bottom_head
        x = x_of(row, column) + head.center().x
        y_head = row_y[row] + head.center().y
        y_track = centres[channel(row, side)][net]
        reach = VIA / 2 + VIA_END
        low, high = sorted((y_head, y_track))
        canvas.box("Metal2", x - STUB_WIDTH_RPPD / 2, low - reach, x + STUB_WIDTH_RPPD / 2, high + reach)
        canvas.box("Via1", x - VIA / 2, y_head - VIA / 2, x + VIA / 2, y_head + VIA / 2)
        canvas.box("Via2", x - VIA / 2, y_track - VIA / 2, x + VIA / 2, y_track + VIA / 2)
    for number, segment in enumerate(segments):
        for net, (x1, x2) in segment.items():
            if net in ports:
                continue
            y = centres[number][net]
            canvas.box("Metal3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

    # Substrate ring; ports leave through its left side, the ring net drops to it
    content = canvas.bbox()
    outer = guard_ring(canvas, (content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
                                content.right + RING_CLEARANCE, content.top + RING_CLEARANCE),
                       "p", ring_net)
    for number, segment in enumerate(segments):
        for net, (x1, x2) in segment.items():
            y = centres[number][net]
            if net == ring_net:
                for x in (outer[0] + RING_WIDTH / 2, outer[2] - RING_WIDTH / 2):
                    _ring_stack(canvas, x, y, True, "Metal3")
                canvas.box("Metal3", outer[0] + RING_WIDTH / 2 - VIA / 2 - VIA_END, y - TRACK_WIDTH / 2,
                           outer[2] - RING_WIDTH / 2 + VIA / 2 + VIA_END, y + TRACK_WIDTH / 2)
            elif net in ports:
                start = outer[0] - PORT_REACH
                canvas.box("Metal3", start, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
                canvas.text("Metal3.text", net, start + TRACK_WIDTH / 2, y)

    groups = {letter if letter == DUMMY_GROUP else resistors[letter].name: count
              for letter, count in _unit_counts("".join(rows)).items()}
    return Cell(canvas, ports, groups)


def _row_heads(rows, resistors, ring_net) -> dict:
    """The net of every head as (row, column, 'bottom' or 'top'). A unit entered at one end
    leaves at the other, and the next unit of its strand is entered on the side it left."""
    count = len(rows)
    heads = {}
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter == patterns.DUMMY:
                heads[row, column, "bottom"] = heads[row, column, "top"] = ring_net
    opposite = {"bottom": "top", "top": "bottom"}
    for letter, resistor in resistors.items():
        places = [[(row, column) for column, found in enumerate(rows[row]) if found == letter]
                  for row in range(count)]
        held = [row for row in range(count) if places[row]]
        if resistor.parallel == 1:
            # Up through the rows, turning in each channel, each row the other way along
            if held != list(range(held[0], held[-1] + 1)):
                raise PassiveError(f"resistor {resistor.name} skips a row between rows {held[0]} and {held[-1]}")
            for row in held[1:-1]:
                if len(places[row]) % 2 == 0:
                    raise PassiveError(f"resistor {resistor.name} has {len(places[row])} units in row {row}; "
                                       f"a strand passes through a row only with an odd number")
            units = []
            for number, row in enumerate(held):
                units += places[row] if number % 2 == 0 else places[row][::-1]
            first = len(places[held[0]])
            entry = "bottom" if len(held) == 1 or first % 2 else "top"
            strands = [(units, entry)]
        else:
            strands = []
            for row in held:
                if len(places[row]) % resistor.series:
                    raise PassiveError(f"resistor {resistor.name} has {len(places[row])} units in row {row}, "
                                       f"no whole number of strands of {resistor.series}")
                for first in range(0, len(places[row]), resistor.series):
                    units = places[row][first:first + resistor.series]
                    # Both ends in the channel toward the centre where the count allows it
                    middle = "top" if row < count // 2 else "bottom"
                    entry = middle if resistor.series % 2 == 0 else opposite[middle]
                    strands.append((units, entry))
        for number, (units, entry) in enumerate(strands):
            side = entry
            for index, (row, column) in enumerate(units):
                if index and row != units[index - 1][0]:
                    side = "bottom"
                before = resistor.start if index == 0 else f"{resistor.name}.{number}.{index}"
                after = resistor.end if index == len(units) - 1 else f"{resistor.name}.{number}.{index + 1}"
                heads[row, column, side] = before
                side = opposite[side]
                heads[row, column, side] = after
    return heads
