"""Layout of bandgap: the core, the amplifier, the pass mirror, the bias, start-up and trim
devices and the capacitors, wired through one bay of Metal4 trunks inside a substrate ring."""

import sys

from blocks.bandgap import layout as core_layout
from blocks.bandgap.circuit import MOS_UNITS, TRIM_BITS, devices
from blocks.bandgap.make_sch import sizes as design_sizes
from porcell import patterns, tech
from porcell.canvas import Canvas
from porcell.devices import MosRow
from porcell.passives import Resistor, cmim_array, ringed, rppd_rows
from porcell.primitives import RING_WIDTH, guard_ring, mos_array, mos_rows
from porcell.routing import Pin, Router, place

CELL = "bandgap"
GAP = 4.0                   # between the rings of two primitives, above NW.b1 between their wells
BAY_MARGIN = 2.0            # from a primitive to the nearest trunk
TRUNK_WIDTH = 0.30
TRUNK_PITCH = 1.00
RAIL_WIDTH = 2.00           # of the VDD and VSS trunks
RAILS = ("VDD", "VSS")
STRAP_WIDTH = 0.38
RING_STRAP_WIDTH = 0.36
# Left column straps on Metal5, right column straps on Metal3, so that the two never meet
LEFT_LAYER, RIGHT_LAYER = "Metal5", "Metal3"
# Capacitor groups, and the columns of their core, which a ring of dummies surrounds
CAP_GROUPS = {"A": ("CC", "D1B"), "B": ("CF", "VDDT"), "C": ("COUT", "VREF")}
CAP_COLUMNS = 6
# Pass mirror groups in pattern order: the diode, the pass device, the legs and the sense copy
MIRROR_GROUPS = {"A": ("MCL", "GATE"), "B": ("MPASS", "VREF"), "C": ("MLEG1", "IBIAS1"),
                 "E": ("MLEG2", "IBIAS2"), "F": ("MSENSE", "X")}
BIAS_GROUPS = {"A": ("MB3", "VBP"), "B": ("MB4", "VBN"), "C": ("MT", "TAIL")}
PORT_TRUNKS = ("VREF", "IBIAS1", "IBIAS2") + tuple(f"TRIM{bit}" for bit in range(TRIM_BITS))


def finger(width, units):
    """Finger width of a device of the given total width drawn in units of two fingers."""
    value = tech.snap(width / units / 2)
    if abs(value * units * 2 - width) > 1e-6:
        raise ValueError(f"width {width} um does not split into {units} units of two fingers on the grid")
    return value


def unit_row(transistors, names):
    """One row of the named transistors of the schematic, one unit of two fingers each and
    lettered in order, with the sizes, source and bulk that the schematic gives them all."""
    found = [transistors[name] for name in names]
    kinds = {kind for kind, _, _ in found}
    shared = {(parameters["w"], parameters["l"], pins["S"], pins["B"]) for _, parameters, pins in found}
    if len(kinds) != 1 or len(shared) != 1:
        raise ValueError(f"transistors {names} differ in kind, size, source or bulk and share no row")
    width, length, source, _ = shared.pop()
    letters = patterns.GROUP_LETTERS[:len(names)]
    return MosRow(kinds.pop(), finger(float(width.rstrip("u")), 1), float(length.rstrip("u")), "".join(letters),
                  source, {letter: pins["G"] for letter, (_, _, pins) in zip(letters, found)},
                  {letter: pins["D"] for letter, (_, _, pins) in zip(letters, found)})


def cells(chosen) -> dict:
    """Every primitive of the block but the core, by name."""
    found = {}

    # Pass mirror, common centroid in two rows
    ratio = tuple(MOS_UNITS[name] for name, _ in MIRROR_GROUPS.values())
    pattern = patterns.with_dummies(patterns.common_centroid(ratio))
    widths = {"MCL": chosen["w_cl"], "MPASS": chosen["w_pass"], "MLEG1": chosen["w_leg"],
              "MLEG2": chosen["w_leg"], "MSENSE": chosen["w_leg"]}
    fingers = {finger(widths[name], MOS_UNITS[name]) for name, _ in MIRROR_GROUPS.values()}
    if len(fingers) != 1:
        raise ValueError(f"the pass mirror's groups have fingers of {sorted(fingers)} um")
    found["mirror"] = mos_array("mirror", "pmos", pattern, fingers.pop(), chosen["l_pass"], "VDD",
                                {letter: "GATE" for letter in MIRROR_GROUPS},
                                {letter: net for letter, (_, net) in MIRROR_GROUPS.items()}, "VDD",
                                ["VDD", "GATE", "VREF", "IBIAS1", "IBIAS2", "X"],
                                names={letter: name for letter, (name, _) in MIRROR_GROUPS.items()})

    # Bias mirror and tail, interdigitated in one row
    ratio = tuple(MOS_UNITS[name] for name, _ in BIAS_GROUPS.values())
    found["bias"] = mos_array("bias", "pmos", patterns.with_dummies(patterns.interdigitated(ratio)),
                              finger(chosen["w_tail"], MOS_UNITS["MB3"]), chosen["l_tail"], "VDD",
                              {letter: "VBP" for letter in BIAS_GROUPS},
                              {letter: net for letter, (_, net) in BIAS_GROUPS.items()}, "VDD",
                              ["VDD", "VBP", "VBN", "TAIL"],
                              names={letter: name for letter, (name, _) in BIAS_GROUPS.items()})

    # Input pair, ABBA in two rows, in a well on its tail
    found["pair"] = mos_array("pair", "pmos", "DABBAD/DBAABD", finger(chosen["w_in"], MOS_UNITS["MIA"]),
                              chosen["l_in"], "TAIL", {"A": "NA", "B": "NB"}, {"A": "D1A", "B": "D1B"}, "TAIL",
                              ["TAIL", "NA", "NB", "D1A", "D1B"], names={"A": "MIA", "B": "MIB"})

    # First-stage load, interdigitated in two rows
    found["load"] = mos_array("load", "nmos", "DABD/DBAD", finger(chosen["w_load"], MOS_UNITS["MLA"]),
                              chosen["l_load"], "VSS", {"A": "D1A", "B": "D1A"}, {"A": "D1A", "B": "D1B"}, "VSS",
                              ["VSS", "D1A", "D1B"], names={"A": "MLA", "B": "MLB"})

    # Unmatched transistors, one row each but the trim inverters' five a row, sized as the schematic
    transistors = {name: (kind, parameters, pins) for kind, name, parameters, pins in devices(chosen)
                   if kind in ("nmos", "pmos")}
    trim_nets = [f"TRIM{bit}" for bit in range(TRIM_BITS)] + [f"TRIMB{bit}" for bit in range(TRIM_BITS)]

    def rows(*groups):
        return [unit_row(transistors, group) for group in groups]

    found["pmos_rows"] = mos_rows("pmos_rows", "pmos", rows(["XMB0"], ["XMSD"], ["XMYP"]), "VDD",
                                  ["VDD", "VSS", "BS", "X", "D1B", "Y"])
    # The trim inverters' pmos sit in a well of their own, on the filtered VDDT
    well = transistors["XMTP0"][2]["B"]
    found["trim_pmos"] = mos_rows("trim_pmos", "pmos", rows([f"XMTP{bit}" for bit in range(TRIM_BITS)]), well,
                                  [well] + trim_nets)
    found["nmos_rows"] = mos_rows("nmos_rows", "nmos", rows(
        [f"XMTN{bit}" for bit in range(TRIM_BITS)], ["XMYN"], ["XMSU"], ["XMCC"], ["XMCS"], ["XMS2"], ["XMS1"],
        ["XMB2"], ["XMTH"], ["XMB1"]), "VSS",
        ["VSS"] + trim_nets + ["X", "Y", "GATE", "CSD", "VREF", "D1B", "VBP", "BS", "VBN", "NRB"])

    # Capacitors with their top plates on VSS
    ratio = (chosen["cc_units"], chosen["cf_units"], chosen["cout_units"])
    side = chosen["cap_unit_side"]
    found["caps"] = cmim_array("caps", ratio, ringed(cap_core(ratio)), side, side, "VSS", "VSS",
                               names={letter: name for letter, (name, _) in CAP_GROUPS.items()})

    # Bias and filter resistors
    groups = {"A": Resistor("RF", "VDD", "VDDT", chosen["rf_units"]),
              "B": Resistor("RB", "NRB", "VSS", chosen["rb_units"])}
    found["resistors"] = rppd_rows("resistors", groups, core_layout.rppd_pattern(groups), w=1.0,
                                   l=chosen["bias_unit_l"])
    return found


def cap_core(counts, columns=CAP_COLUMNS) -> str:
    """Capacitor units on a core of the given columns and an even number of rows, each group
    in pairs of places turned about the centre, the smallest group nearest it. The places
    left over are dummies at the core's edge."""
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2 for count in counts):
        raise ValueError(f"capacitor unit counts {counts} must be even whole numbers of at least 2")
    rows = -(-sum(counts) // columns)
    rows += rows % 2
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    places = sorted(((column, row) for row in range(rows // 2) for column in range(columns)),
                    key=lambda place: ((place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2, place))
    order = sorted(range(len(counts)), key=lambda index: (counts[index], index))
    grid = [[patterns.DUMMY] * columns for _ in range(rows)]
    queue = [patterns.GROUP_LETTERS[index] for index in order for _ in range(counts[index] // 2)]
    for (column, row), letter in zip(places, queue):
        grid[row][column] = letter
        grid[rows - 1 - row][columns - 1 - column] = letter
    return "/".join("".join(row) for row in grid)


def build(path=f"build/gds/{CELL}.gds"):
    chosen = design_sizes()
    parts = cells(chosen)
    core = core_layout.draw()
    canvas = Canvas(CELL)
    router = Router(canvas)

    # Left column, its right edges on x = 0, from the top down; the capacitors mirrored so
    # that their group bars face the bay
    left_order = ["mirror", "pmos_rows", "bias", "pair", "trim_pmos", "load", "nmos_rows", "caps"]
    placed = {}
    y = 0.0
    for name in left_order:
        box = parts[name].canvas.bbox()
        if name == "caps":
            nets = {letter: net for letter, (_, net) in CAP_GROUPS.items()}
            placed[name] = place(canvas, parts[name], box.left, y - box.top, name, nets, mirror=True)
        else:
            placed[name] = place(canvas, parts[name], -box.right, y - box.top, name)
        y = tech.snap(y - box.height() - GAP)

    # Bay of trunks
    nets = trunk_nets(placed, [core, parts["resistors"]])
    widths = {net: RAIL_WIDTH if net in RAILS else TRUNK_WIDTH for net in nets}
    trunk_x = {}
    x = BAY_MARGIN - TRUNK_PITCH + TRUNK_WIDTH / 2
    for net in nets:
        x = tech.snap(x + TRUNK_PITCH - TRUNK_WIDTH + widths[net] / 2)
        trunk_x[net] = x
        x = tech.snap(x + widths[net] / 2)
    bay_right = tech.snap(x + BAY_MARGIN)

    # Right column, its left edges on the bay: the core, then the resistors
    core_box = core.canvas.bbox()
    placed["core"] = place(canvas, core, bay_right - core_box.left, -core_box.top, "bandgap_core")
    below = tech.snap(placed["core"].bbox[1] - GAP)
    box = parts["resistors"].canvas.bbox()
    placed["resistors"] = place(canvas, parts["resistors"], bay_right - box.left, below - box.top, "resistors")
    for name in ("mirror", "bias", "pair", "load", "caps", "resistors"):
        router.add_array(placed[name])

    # Connections to the trunks: (pin to strap from, its layer of approach)
    reaches = {net: [] for net in nets}
    for name in left_order:
        for net, pins in placed[name].pins.items():
            if net not in reaches:
                continue
            for pin in pins:
                if name == "caps":
                    if pin.layer == "Metal2":
                        reaches[net].append((pin, LEFT_LAYER))
                elif pin.layer == "Metal2":
                    reaches[net].append((core_layout.end_pin(pin, "right"), LEFT_LAYER))
    # The core's port trunks end side by side, so each is taken at its own height
    for index, net in enumerate(core_layout.PORT_LABELS):
        x1, y1, x2, y2 = placed["core"].pin(net, "Metal4").box
        top = tech.snap(y2 - index * TRUNK_PITCH)
        reaches[net].append((Pin(net, "Metal4", (x1, top - 0.6, x2, top)), RIGHT_LAYER))
    for bit in range(TRIM_BITS):
        reaches[f"TRIMB{bit}"].append((placed["core"].pin(f"TRIMB{bit}", "Metal2"), RIGHT_LAYER))
    for net, pins in placed["resistors"].pins.items():
        if net in reaches:
            reaches[net] += [(core_layout.end_pin(pin, "left"), RIGHT_LAYER) for pin in pins if pin.layer == "Metal3"]

    # Every pin but the substrate's meets a trunk
    for name, item in placed.items():
        lost = sorted(net for net in item.pins if net not in reaches and net != "VSS")
        if lost:
            raise ValueError(f"nets {lost} of {name} reach no trunk")

    # Trunks, then the stacks and straps onto them
    trunks = {}
    for net, found in reaches.items():
        ys = [pin.centre[1] for pin, _ in found]
        low, high = min(ys) - 1.0, max(ys) + 1.0
        trunks[net] = router.trunk(net, trunk_x[net], low, high, "Metal4", widths[net])
    for net, found in reaches.items():
        for pin, layer in found:
            router.reach(pin, trunks[net], layer, STRAP_WIDTH)

    # Port labels on their trunks
    for net in PORT_TRUNKS + ("VDD",):
        x1, y1, x2, y2 = trunks[net].box
        canvas.text("Metal4.text", net, (x1 + x2) / 2, y2 - 0.3)

    # Substrate ring around the block, the VSS trunk down to it
    content = canvas.bbox()
    inner = (content.left - GAP, content.bottom - GAP, content.right + GAP, content.top + GAP)
    ring = guard_ring(canvas, inner, "p", "VSS")
    x1, y1, x2, y2 = trunks["VSS"].box
    side = (x1, ring[1], x2, tech.snap(ring[1] + RING_WIDTH))
    router.strap(trunks["VSS"], Pin("VSS", "Metal4", side), "Metal4", widths["VSS"])
    router.via_stack(trunk_x["VSS"], ring[1] + RING_WIDTH / 2, "Metal1", "Metal4", columns=3,
                     pins=[Pin("VSS", "Metal1", side), Pin("VSS", "Metal4", side)])

    # Substrate rings of the primitives joined to the block's on Metal1
    for name, side in (("load", "left"), ("nmos_rows", "left"), ("caps", "left"), ("core", "right"),
                       ("resistors", "right")):
        bx1, by1, bx2, by2 = placed[name].bbox
        for y in (tech.snap(by1 + (by2 - by1) / 3), tech.snap(by1 + 2 * (by2 - by1) / 3)):
            edge = bx1 if side == "left" else bx2 - 1.0
            start = Pin("VSS", "Metal1", (edge, y - 0.3, edge + 1.0, y + 0.3))
            outer = ring[0] if side == "left" else ring[2] - RING_WIDTH
            end = Pin("VSS", "Metal1", (outer, y - 0.3, outer + RING_WIDTH, y + 0.3))
            router.strap(start, end, "Metal1", RING_STRAP_WIDTH)
    return canvas.write(path)


def trunk_nets(placed, unplaced) -> list:
    """Every net with two pins or more among the placed primitives and the ports of those not
    yet placed, in the bay's order from left to right."""
    seen = {}
    for item in placed.values():
        for net, pins in item.pins.items():
            seen[net] = seen.get(net, 0) + len(pins)
    for cell in unplaced:
        for port in cell.ports:
            seen[port] = seen.get(port, 0) + 1
    shared = {net for net, count in seen.items() if count > 1} | set(PORT_TRUNKS)
    return ["VDD"] + sorted(shared - {"VDD", "VSS"}) + ["VSS"]


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
