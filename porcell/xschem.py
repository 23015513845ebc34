"""xschem schematics of the blocks, typed out from Python."""

import re
from dataclasses import dataclass
from functools import lru_cache

from porcell import tech

KIT_SYMBOLS = {"nmos": "sg13g2_pr/sg13_hv_nmos.sym", "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
               "npn": "sg13g2_pr/npn13G2.sym", "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym"}
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
LABEL_SYMBOL = "devices/lab_pin.sym"
# The kit's resistors take their substrate net as the attribute body, not as a pin,
# and xschem writes it into the device line without looking at it.
NET_ATTRIBUTES = ("body",)
COLUMNS = 8
PITCH = 200

# key=value, the value one word or double-quoted with backslash escapes
ATTRIBUTE = re.compile(r'(\w+)=("(?:\\.|[^"\\])*"|\S*)')
WORD = re.compile(r'[^\s"\\{}]+')


class SchematicError(ValueError):
    pass


@dataclass
class Instance:
    symbol: str
    name: str
    parameters: dict
    pins: dict


@dataclass(frozen=True)
class Symbol:
    path: str
    pins: dict
    template: dict


def instances(found):
    """Instances of a (kind, name, parameters, pins) device list. A subcircuit of our own
    (kind "cell") takes the symbol CELL.sym beside the schematic."""
    placed = []
    for kind, name, parameters, pins in found:
        if kind == "cell":
            placed.append(Instance(f"{parameters['cell']}.sym", name, {}, pins))
        elif kind in KIT_SYMBOLS:
            placed.append(Instance(KIT_SYMBOLS[kind], name, parameters, pins))
        else:
            raise SchematicError(f"{name}: unknown device kind {kind!r}")
    return placed


def attributes(text):
    found = {}
    for key, value in ATTRIBUTE.findall(text):
        if value.startswith('"'):
            value = re.sub(r"\\(.)", r"\1", value[1:-1], flags=re.S)
        found[key] = value
    return found


@lru_cache(maxsize=None)
def symbol(path):
    """Pin centres and template of a kit symbol."""
    file = tech.kit_root() / "libs.tech" / "xschem" / path
    if not path.endswith(".sym") or not file.is_file():
        raise SchematicError(f"unknown symbol {path}: not in the kit's xschem library")
    text = file.read_text()
    block = re.search(r"^K \{((?:\\.|[^\\}])*)\}", text, re.M)
    if block is None:
        raise SchematicError(f"symbol {path} has no K block")
    # Braces and backslashes inside a block are escaped with a backslash.
    properties = attributes(re.sub(r"\\([\\{}])", r"\1", block.group(1)))
    pins = {}
    for x1, y1, x2, y2, pin in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        pins[attributes(pin)["name"]] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not pins:
        raise SchematicError(f"symbol {path} has no pins")
    return Symbol(path, pins, attributes(properties.get("template", "")))


def subcircuit_symbol(cell, ports):
    """A symbol of one of our own subcircuits, as (its text, its Symbol): the inputs on the
    left, the other ports on the right, in the order of the .subckt."""
    word(cell, "cell name")
    left = [port for port, direction in ports if direction == "in"]
    right = [port for port, direction in ports if direction != "in"]
    height = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -80 -20 80 -20 {{}}", f"L 4 -80 {height - 20} 80 {height - 20} {{}}",
             f"L 4 -80 -20 -80 {height - 20} {{}}", f"L 4 80 -20 80 {height - 20} {{}}",
             f"T {{@symname}} -70 -45 0 0 0.3 0.3 {{}}", f"T {{@name}} -70 {height - 15} 0 0 0.3 0.3 {{}}"]
    pins = {}
    for number, (port, direction) in enumerate(ports, start=1):
        if direction not in PORT_SYMBOLS:
            raise SchematicError(f"port {port}: direction {direction!r} is not one of {', '.join(PORT_SYMBOLS)}")
        side, row = (-1, left.index(port)) if direction == "in" else (1, right.index(port))
        x, y = side * 100, 20 * row
        pins[word(port, "port")] = (x, y)
        lines.append(f"L 4 {side * 80} {y} {x} {y} {{}}")
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={direction} pinnumber={number}}}")
        lines.append(f"T {{{port}}} {side * 75} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n", Symbol(f"{cell}.sym", pins, {"name": "x1"})


def word(text, what):
    if not isinstance(text, str) or not WORD.fullmatch(text):
        raise SchematicError(f"{what} {text!r} must be one word without quotes, braces or backslashes")
    return text


def schematic(cell, ports, instances, note="", symbols=None):
    """Text of an xschem schematic: the devices on a grid, a label on every pin, the ports in order.
    symbols holds our own subcircuits' symbols by path; the rest come from the kit."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{word(cell, 'cell name')}}} -200 -160 0 0 0.6 0.6 {{}}"]
    if note:
        if re.search(r"[{}\\]", note):
            raise SchematicError("a note may hold no braces or backslashes")
        lines.append(f"T {{{note}}} -200 -220 0 0 0.3 0.3 {{}}")
    names, nets = set(), set()
    label = 0
    placed = [(symbols or {}).get(instance.symbol) or symbol(instance.symbol) for instance in instances]
    # The grid is wide enough that no pin of one device meets a pin of the next
    across = max([PITCH] + [2 * abs(x) + PITCH // 2 for device in placed for x, _ in device.pins.values()])
    down = max([PITCH] + [max(y for _, y in device.pins.values()) - min(y for _, y in device.pins.values())
                          + PITCH // 2 for device in placed])
    for index, (instance, device) in enumerate(zip(instances, placed)):
        name = word(instance.name, "instance name")
        if "[" in name:
            raise SchematicError(f"{name}: vector instances are not supported, repeat the instance")
        if name in names:
            raise SchematicError(f"{name}: two instances of that name")
        names.add(name)

        # Netlist name less the symbol's prefix
        prefix = device.template.get("spiceprefix", "")
        if not name.startswith(prefix) or name == prefix:
            raise SchematicError(f"{name}: {device.path} netlists as {prefix}NAME, "
                                 f"so the name must start with {prefix}")
        accepted = [key for key in device.template if key != "name" and key not in NET_ATTRIBUTES]
        unknown = set(instance.parameters) - set(accepted)
        if unknown:
            raise SchematicError(f"{name}: {device.path} has no parameter {', '.join(sorted(unknown))}; "
                                 f"it takes {', '.join(accepted)}")
        terminals = set(device.pins) | set(NET_ATTRIBUTES) & set(device.template)
        unknown = set(instance.pins) - terminals
        missing = terminals - set(instance.pins)
        if unknown:
            raise SchematicError(f"{name}: {device.path} has no pin {', '.join(sorted(unknown))}")
        if missing:
            raise SchematicError(f"{name}: pin {', '.join(sorted(missing))} of {device.path} is not connected")

        # Device, then a label on each pin
        x, y = across * (index % COLUMNS), down * (index // COLUMNS)
        values = [f"name={name[len(prefix):]}"]
        values += [f"{key}={word(value, f'{name} {key}')}" for key, value in instance.parameters.items()]
        values += [f"{key}={word(instance.pins[key], f'{name} net')}" for key in NET_ATTRIBUTES if key in terminals]
        nets.update(instance.pins.values())
        lines.append(f"C {{{device.path}}} {x} {y} 0 0 {{{' '.join(values)}}}")
        for pin, (pin_x, pin_y) in device.pins.items():
            net = word(instance.pins[pin], f"{name} net")
            label += 1
            # Mirrored on the right-hand pins, so that the name reads away from the device
            lines.append(f"C {{{LABEL_SYMBOL}}} {x + pin_x:g} {y + pin_y:g} 0 {int(pin_x > 0)} "
                         f"{{name=l{label} lab={net}}}")

    seen = set()
    for number, (port, direction) in enumerate(ports, start=1):
        if direction not in PORT_SYMBOLS:
            raise SchematicError(f"port {port}: direction {direction!r} is not one of {', '.join(PORT_SYMBOLS)}")
        if port in seen:
            raise SchematicError(f"port {port} is listed twice")
        if word(port, "port") not in nets:
            raise SchematicError(f"port {port} connects to no pin")
        seen.add(port)
        # xschem orders the .subckt ports by sim_pinnumber, and without it by their order in the file.
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -200 {40 * number} 0 0 "
                     f"{{name=p{number} lab={port} sim_pinnumber={number}}}")
    return "\n".join(lines) + "\n"
