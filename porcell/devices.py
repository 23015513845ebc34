"""sg13_hv MOS finger rows with shared diffusion, drawn by our own code."""

from dataclasses import dataclass, field

from porcell import tech
from porcell.patterns import DUMMY, PatternError
from porcell.tech import rule

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MIN_LENGTH = {"nmos": rule("Gat.a3"), "pmos": rule("Gat.a4")}

CONTACT = rule("Cnt.a")
CONTACT_SPACE = rule("Cnt.b")
STRIP_WIDTH = 0.21          # Metal1 over a contact column, wide enough for Via1 (V1.c)
VIA = rule("V1.a")
VIA_END = rule("V1.c1")
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
TRACK_CLEARANCE = 0.45      # from the gate heads to the first track centre
HEAD = rule("Cnt.e") + CONTACT + rule("Cnt.d")   # poly above Activ holding the gate contact


class DeviceError(ValueError):
    pass


@dataclass
class MosRow:
    """One row of sg13_hv fingers. Each letter is a unit of two fingers around a
    shared drain; 'D' is a single dummy finger tied to the row's source net."""
    device: str
    finger_w: float
    finger_l: float
    units: str
    source: str
    gates: dict
    drains: dict
    strips: list = field(default_factory=list)
    fingers: list = field(default_factory=list)

    def __post_init__(self):
        if self.device not in MODELS:
            raise DeviceError(f"device {self.device!r} is not one of {sorted(MODELS)}")
        tech.check_finite(self.finger_w, "finger width finger_w", DeviceError)
        tech.check_finite(self.finger_l, "gate length finger_l", DeviceError)
        minimum_w = tech.snap(CONTACT + 2 * rule("Cnt.c"))
        if self.finger_w < minimum_w - 1e-9:
            raise DeviceError(f"finger width {self.finger_w} um is under {minimum_w} um (Cnt.a, Cnt.c)")
        if self.finger_l < MIN_LENGTH[self.device] - 1e-9:
            raise DeviceError(f"gate length {self.finger_l} um is under {MIN_LENGTH[self.device]} um "
                              f"({'Gat.a3' if self.device == 'nmos' else 'Gat.a4'})")
        for value, what in ((self.finger_w, "finger width"), (self.finger_l, "gate length")):
            if abs(round(value / 0.01) * 0.01 - value) > 1e-9:
                raise DeviceError(f"{what} {value} um is not a multiple of 0.01 um")
        if not self.units or any(not ("A" <= letter <= "Z") for letter in self.units):
            raise PatternError(f"row {self.units!r} must be capital letters")
        for letter in set(self.units) - {DUMMY}:
            if letter not in self.gates or letter not in self.drains:
                raise DeviceError(f"unit {letter} of row {self.units!r} has no gate or drain net")
        self.strips = [self.source]
        self.fingers = []
        for letter in self.units:
            if letter == DUMMY:
                self.fingers.append(("dummy", self.source))
                self.strips.append(self.source)
            else:
                self.fingers += [(letter, self.gates[letter])] * 2
                self.strips += [self.drains[letter], self.source]

    @property
    def pitch(self) -> float:
        return tech.snap(self.finger_l + 2 * rule("Cnt.f") + CONTACT)

    @property
    def width(self) -> float:
        return tech.snap(len(self.fingers) * self.pitch + CONTACT + 2 * rule("Cnt.c"))

    def strip_x(self, index: int) -> float:
        return tech.snap(CONTACT / 2 + rule("Cnt.c") + index * self.pitch)

    def gate_x(self, index: int) -> float:
        return tech.snap(self.strip_x(index) + self.pitch / 2)

    def nets(self) -> list:
        """Nets of the row in track order: source, drains, then gates."""
        order = [self.source]
        for net in [self.drains[u] for u in self.units if u != DUMMY] + [g for _, g in self.fingers]:
            if net not in order:
                order.append(net)
        return order

    def head_top(self) -> float:
        return tech.snap(self.finger_w + HEAD)

    def track_y(self, position: int) -> float:
        return tech.snap(self.head_top() + TRACK_CLEARANCE + position * TRACK_PITCH)

    def channel_top(self, tracks: int) -> float:
        return tech.snap(self.track_y(tracks - 1) + TRACK_WIDTH / 2)


def _contacts_along(length: float, enclosure: float, space: float = CONTACT_SPACE) -> list:
    """Centres of a contact column that fits the length with the enclosure at both ends."""
    pitch = CONTACT + space
    number = int((length - 2 * enclosure + space) / pitch + 1e-9)
    if number < 1:
        return []
    span = number * pitch - space
    start = (length - span) / 2 + CONTACT / 2
    return [tech.snap(start + index * pitch) for index in range(number)]


TAP_SPACE = rule("Cnt.b1")     # holds for contact arrays of any size
TAP_ENCLOSURE = 0.10


def tap(canvas, x1, y1, x2, y2, kind: str) -> int:
    """A substrate ('p') or well ('n') tie: Activ, a contact array and Metal1 over the box.
    Returns the number of contacts; the caller draws the NWell around an 'n' tie."""
    if kind not in ("p", "n"):
        raise DeviceError(f"tap kind {kind!r} must be 'p' or 'n'")
    for value, what in ((x1, "x1"), (y1, "y1"), (x2, "x2"), (y2, "y2")):
        tech.check_finite(value, f"tap corner {what}", DeviceError)
    least = tech.snap(CONTACT + 2 * TAP_ENCLOSURE)
    if x2 - x1 < least - 1e-9 or y2 - y1 < least - 1e-9:
        raise DeviceError(f"tap ({x1}, {y1}; {x2}, {y2}) is narrower than {least} um")
    canvas.box("Activ", x1, y1, x2, y2)
    canvas.box("Metal1", x1, y1, x2, y2)
    if kind == "p":
        grow = rule("pSD.c1")
        canvas.box("pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    columns = _contacts_along(x2 - x1, TAP_ENCLOSURE, TAP_SPACE)
    rows = _contacts_along(y2 - y1, TAP_ENCLOSURE, TAP_SPACE)
    half = CONTACT / 2
    for x in columns:
        for y in rows:
            canvas.box("Cont", x1 + x - half, y1 + y - half, x1 + x + half, y1 + y + half)
    return len(columns) * len(rows)


def draw_mos_row(canvas, row: MosRow, tracks: list, track_span: tuple, names=None, marked=True) -> dict:
    """Draw the row in canvas coordinates (gate heads toward +y) with its track
    channel above; return the track centre of each net. names gives a unit letter's
    group name on the marker, where it is not the letter itself; an unmarked row
    holds no matched group and gets no markers."""
    w, l = row.finger_w, row.finger_l
    track_of = {net: row.track_y(position) for position, net in enumerate(tracks)}
    missing = set(row.nets()) - set(track_of)
    if missing:
        raise DeviceError(f"no track for nets {sorted(missing)}")
    spans = track_span if isinstance(track_span, dict) else {net: track_span for net in track_of}
    for net in track_of:
        span = spans.get(net)
        if not isinstance(span, (tuple, list)) or len(span) != 2:
            raise DeviceError(f"track_span of {net} is {span!r}, not a left and a right end")
        for value in span:
            tech.check_finite(value, f"track_span of {net}", DeviceError)

    canvas.box("Activ", 0, 0, row.width, w)
    if row.device == "pmos":
        canvas.box("pSD", -rule("pSD.c"), -rule("pSD.i1"), row.width + rule("pSD.c"),
                   max(w + rule("pSD.i1"), row.head_top()))

    # Source and drain strips
    centres = _contacts_along(w, rule("Cnt.c"))
    for index, net in enumerate(row.strips):
        x = row.strip_x(index)
        for y in centres:
            canvas.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        _stub(canvas, x, centres[0] - CONTACT / 2 - rule("M1.c1"), track_of[net])

    # Gates with their contact heads
    for index, (group, net) in enumerate(row.fingers):
        x = row.gate_x(index)
        canvas.box("GatPoly", x - l / 2, -rule("Gat.c"), x + l / 2, row.head_top())
        y = w + rule("Cnt.e")
        canvas.box("Cont", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        _stub(canvas, x, y - rule("M1.c1"), track_of[net])

    # Device groups
    index = 0
    for letter in row.units if marked else "":
        count = 1 if letter == DUMMY else 2
        left = row.gate_x(index) - l / 2
        right = row.gate_x(index + count - 1) + l / 2
        canvas.box("marker", left, 0, right, w)
        group = "dummy" if letter == DUMMY else (names or {}).get(letter, letter)
        canvas.text("marker", group, (left + right) / 2, w / 2)
        index += count

    # Track channel
    for net, y in track_of.items():
        left, right = spans[net]
        canvas.box("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    return track_of


def _stub(canvas, x: float, bottom: float, track: float) -> None:
    """Metal1 column from a contact up to its net's track, with the Via1 there."""
    top = track + VIA / 2 + VIA_END
    canvas.box("Metal1", x - STRIP_WIDTH / 2, bottom, x + STRIP_WIDTH / 2, top)
    canvas.box("Via1", x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2)
