"""Layout of bandgap_core: the 4:32 HBT array, the ratio resistors and trim segments in one
two-row rppd array, and the trim switches, wired through a bay of Metal4 trunks."""

import sys

from blocks.bandgap.circuit import CORE_PORTS, SWITCH_FINGERS, SWITCH_UNITS, TRIM_BITS, TRIM_SEGMENTS
from blocks.bandgap.make_sch import sizes as design_sizes
from porcell import patterns, tech
from porcell.canvas import Canvas
from porcell.passives import Resistor, rppd_rows
from porcell.primitives import RING_WIDTH, Cell, hbt_array, mos_array
from porcell.routing import Pin, Router, place

CELL = "bandgap_core"
SWITCH_L = 0.45
TRUNK_WIDTH = 0.30
TRUNK_PITCH = 1.00
STRAP_WIDTH = 0.38
RING_STRAP_WIDTH = 0.36
GAP = 3.0                   # between the rings of two primitives
BAY_MARGIN = 2.0            # from a primitive's ring to the nearest trunk
# Trunks from left to right: the switches' nets nearest the switches, the HBT array's nearest it
TRUNKS = ["VS", "T1", "T2", "T3", "T4", "VC", "VREF", "NB", "NQ", "NA"]
PORT_LABELS = ("VREF", "NA", "NB")
PORT_REACH = 2.0            # of the ports' trunks above the arrays


def resistors(chosen) -> dict:
    """Pattern letter to Resistor, every group of the rppd array."""
    found = {"R1": Resistor("R1", "NB", "NQ", chosen["r1_units"]),
             "R2A": Resistor("R2A", "VS", "NA", chosen["r2_units"]),
             "R2B": Resistor("R2B", "VS", "NB", chosen["r2_units"]),
             "RTOP": Resistor("RTOP", "VREF", "VC", chosen["rtop_units"]),
             "RBOT": Resistor("RBOT", "VC", "VSS", chosen["rbot_units"])}
    for bit in range(TRIM_BITS):
        upper = "VC" if bit == TRIM_BITS - 1 else f"T{bit + 1}"
        lower = f"T{bit}" if bit else "VS"
        series, parallel = TRIM_SEGMENTS[bit]
        found[f"RT{bit}"] = Resistor(f"RT{bit}", upper, lower, series, parallel)
    letters = [letter for letter in "ABCEFGHIJKLMNOPQRSTUVWXYZ"]
    return {letters[index]: resistor for index, resistor in enumerate(found.values())}


def row_shares(groups: dict) -> dict:
    """Units of each group in the outer and the inner row of the lower half; the upper half
    holds them turned about the centre. A single strand passes the inner rows with an odd
    number of units; strands in parallel go inner row first. The rows are then balanced by
    moving strands or pairs of units between them."""
    shares = {}
    for letter, resistor in groups.items():
        half = resistor.series * resistor.parallel // 2
        if resistor.parallel == 1:
            inner = max(1, min(half, 2 * (half // 4) + 1))
            shares[letter] = [half - inner, inner]
        else:
            strands = resistor.parallel // 2
            inner = (strands + 1) // 2
            shares[letter] = [(strands - inner) * resistor.series, inner * resistor.series]

    def difference():
        return sum(outer - inner for outer, inner in shares.values())

    # Moves that keep every strand whole and every inner count odd, smallest first
    moves = []
    for letter, resistor in groups.items():
        step = 2 if resistor.parallel == 1 else resistor.series
        moves.append((step, letter))
    for step, letter in sorted(moves):
        while difference() != 0:
            outer, inner = shares[letter]
            sign = -1 if difference() > 0 else 1
            if abs(difference()) < 2 * step:
                break
            new = [outer + sign * step, inner - sign * step]
            if min(new) < 0 or (groups[letter].parallel == 1 and new[1] < 1):
                break
            shares[letter] = new
    return shares


def rppd_pattern(groups: dict) -> str:
    """Four rows: each spreads its groups' units evenly, with a dummy at each end, and the
    upper two are the lower two turned about the centre. A row left shorter is padded with
    dummies at its ends."""
    shares = row_shares(groups)
    rows = []
    for index in range(2):
        slots = []
        for letter, counts in shares.items():
            number = counts[index]
            slots += [((position + 0.5) / number, letter) for position in range(number)]
        rows.append("".join(letter for _, letter in sorted(slots)))
    longest = max(len(row) for row in rows)
    padded = []
    for row in rows:
        extra = longest - len(row)
        left, right = patterns.DUMMY * (extra // 2 + 1), patterns.DUMMY * (extra - extra // 2 + 1)
        padded.append(left + row + right)
    return "/".join(padded + [row[::-1] for row in padded[::-1]])


def end_pin(pin: Pin, side: str, length: float = 0.6) -> Pin:
    """The last length of a horizontal pin at its left or right end."""
    x1, y1, x2, y2 = pin.box
    box = (x1, y1, x1 + length, y2) if side == "left" else (x2 - length, y1, x2, y2)
    return Pin(pin.net, pin.layer, box)


def draw() -> Cell:
    """bandgap_core as a cell that a block can place, labelled on its ports."""
    chosen = design_sizes()
    groups = resistors(chosen)
    canvas = Canvas(CELL)
    router = Router(canvas)

    # Primitives
    array = rppd_rows("rppd_core", groups, rppd_pattern(groups), w=1.0, l=chosen["unit_l"])
    hbt = hbt_array("hbt_core", (4, 32), patterns.with_dummy_ring(patterns.centred_block(6, 6, 2, 2)),
                    names={"A": "QA", "B": "QB"})
    finger_w = tech.snap(chosen["w_switch"] / SWITCH_FINGERS)
    units = patterns.DUMMY + "A" * SWITCH_UNITS + patterns.DUMMY
    switches = []
    for bit in range(TRIM_BITS):
        upper = "VC" if bit == TRIM_BITS - 1 else f"T{bit + 1}"
        lower = f"T{bit}" if bit else "VS"
        switches.append(mos_array(f"switch{bit}", "nmos", units, finger_w, SWITCH_L, lower,
                                  {"A": f"TRIMB{bit}"}, {"A": upper}, "VSS",
                                  [upper, f"TRIMB{bit}", lower, "VSS"], names={"A": f"MSW{bit}"}))

    # Floorplan: switches, then the bay, then the HBT array under the rppd array
    hbt_box, array_box = hbt.canvas.bbox(), array.canvas.bbox()
    switch_boxes = [cell.canvas.bbox() for cell in switches]
    switch_width = max(box.width() for box in switch_boxes)
    bay_left = switch_width + BAY_MARGIN
    bay_right = bay_left + (len(TRUNKS) - 1) * TRUNK_PITCH
    right = tech.snap(bay_right + BAY_MARGIN)
    placed_hbt = place(canvas, hbt, right - hbt_box.left, -hbt_box.bottom, "hbt_core", {"CA": "NA", "BA": "NA",
                                                                                         "CB": "NQ", "BB": "NQ"})
    array_y = tech.snap(placed_hbt.bbox[3] + GAP - array_box.bottom)
    placed_array = place(canvas, array, right - array_box.left, array_y, "rppd_core")
    router.add_array(placed_array)
    router.add_array(placed_hbt)
    placed_switches = []
    y = 0.0
    for cell, box in zip(switches, switch_boxes):
        placed_switches.append(place(canvas, cell, -box.left, tech.snap(y - box.bottom), cell.name))
        y = tech.snap(y + box.height() + GAP)
    trunk_x = {net: tech.snap(bay_left + index * TRUNK_PITCH) for index, net in enumerate(TRUNKS)}

    # Connections to the trunks: (pin to strap from, its layer of approach)
    reaches = {net: [] for net in TRUNKS}
    for net, pins in placed_array.pins.items():
        if net in reaches:
            reaches[net] += [(end_pin(pin, "left"), "Metal3") for pin in pins]
    for net in ("NA", "NQ"):
        reaches[net] += [(end_pin(pin, "left"), "Metal5") for pin in placed_hbt.pins[net]]
    for placed in placed_switches:
        for net, pins in placed.pins.items():
            if net in reaches:
                reaches[net] += [(end_pin(pin, "right"), "Metal5") for pin in pins]

    # Trunks, then the straps onto them. The ports' trunks run up past the arrays, where the
    # block takes them.
    trunks = {}
    top = tech.snap(max(placed_array.bbox[3], placed_hbt.bbox[3]) + PORT_REACH)
    for net, found in reaches.items():
        ys = [pin.centre[1] for pin, _ in found]
        low, high = min(ys) - 1.0, max(ys) + 1.0
        if net in PORT_LABELS:
            high = top
        trunks[net] = router.trunk(net, trunk_x[net], low, high, "Metal4", TRUNK_WIDTH)
    for net, found in reaches.items():
        for pin, layer in found:
            router.reach(pin, trunks[net], layer, STRAP_WIDTH)

    # Trim gates out to the left edge
    for bit, placed in enumerate(placed_switches):
        gate = end_pin(placed.pins[f"TRIMB{bit}"][0], "left")
        x1, y1, x2, y2 = gate.box
        outside = Pin(gate.net, "Metal2", (-4.0, y1, -3.4, y2))
        router.strap(gate, outside, "Metal2", y2 - y1)
        canvas.text("Metal2.text", gate.net, -3.7, (y1 + y2) / 2)

    # Substrate rings joined on Metal1
    hbt_ring = placed_hbt.bbox
    for placed in placed_switches:
        x1, y1, x2, y2 = placed.bbox
        middle = tech.snap((y1 + y2) / 2)
        start = Pin("VSS", "Metal1", (x2 - RING_WIDTH, middle - 0.3, x2, middle + 0.3))
        end = Pin("VSS", "Metal1", (hbt_ring[0], middle - 0.3, hbt_ring[0] + RING_WIDTH, middle + 0.3))
        router.strap(start, end, "Metal1", RING_STRAP_WIDTH)
    array_ring = placed_array.bbox
    for x in (hbt_ring[0] + 5.0, tech.snap((hbt_ring[0] + hbt_ring[2]) / 2), hbt_ring[2] - 5.0):
        start = Pin("VSS", "Metal1", (x - 0.3, hbt_ring[3] - RING_WIDTH, x + 0.3, hbt_ring[3]))
        end = Pin("VSS", "Metal1", (x - 0.3, array_ring[1], x + 0.3, array_ring[1] + RING_WIDTH))
        router.strap(start, end, "Metal1", RING_STRAP_WIDTH)
    canvas.text("Metal1.text", "VSS", hbt_ring[0] + 5.0, tech.snap((hbt_ring[3] + array_ring[1]) / 2))

    # Port labels on their trunks
    for net in PORT_LABELS:
        x1, y1, x2, y2 = trunks[net].box
        canvas.text("Metal4.text", net, (x1 + x2) / 2, y2 - 0.3)
    return Cell(canvas, [port for port, _ in CORE_PORTS])


def build(path=f"build/gds/{CELL}.gds"):
    return draw().write(path)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
