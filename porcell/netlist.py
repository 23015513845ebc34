"""SPICE lines of a block's devices, as its schematic script lists them."""

import tomllib
from pathlib import Path


def design_sizes(folder) -> dict:
    """A block's sizes from its sizing folder: sizes.toml, with the study's parameters.toml over it."""
    found = {}
    for name in ("sizes.toml", "parameters.toml"):
        path = Path(folder) / name
        with open(path, "rb") as stream:
            table = tomllib.load(stream).get("parameters")
        if not isinstance(table, dict) or not table:
            raise ValueError(f"{path} has no [parameters] table")
        for key, size in table.items():
            if isinstance(size, bool) or not isinstance(size, (int, float)):
                raise ValueError(f"{path}: {key} is not a number: {size!r}")
        found.update(table)
    return found


def um(value):
    """A length in um as SPICE writes it; a string is an expression of a parameter in um."""
    if isinstance(value, str):
        return "{" + value.strip("{}") + "*1e-6}"
    return f"{value:g}u"


def times(value, factor):
    """value * factor, where value may be a SPICE expression."""
    if isinstance(value, str):
        return "{" + value.strip("{}") + f"*{factor}" + "}"
    return value * factor


def device_line(kind, device, parameters, pins, subcircuit_ports=None):
    """One device of a (kind, name, parameters, pins) list. A subcircuit of our own (kind
    "cell") names its cell in parameters and is wired in the order of subcircuit_ports."""
    if kind == "cell":
        order = subcircuit_ports[parameters["cell"]]
        return f"{device} {' '.join(pins[port] for port in order)} {parameters['cell']}"
    if kind == "npn":
        nets = [pins[pin] for pin in ("C", "B", "E", "S")]
        return f"{device} {' '.join(nets)} npn13G2 Nx={parameters['Nx']}"
    if kind == "rppd":
        return (f"{device} {pins['P']} {pins['M']} {pins['body']} rppd "
                f"w={parameters['w']} l={parameters['l']} b=0 m=1")
    if kind == "cmim":
        return f"{device} {pins['c0']} {pins['c1']} cap_cmim w={parameters['w']} l={parameters['l']} m=1"
    if kind in ("nmos", "pmos"):
        nets = [pins[pin] for pin in ("D", "G", "S", "B")]
        return (f"{device} {' '.join(nets)} sg13_hv_{kind} w={parameters['w']} "
                f"l={parameters['l']} ng={parameters['ng']} m=1")
    raise ValueError(f"{device}: unknown device kind {kind!r}")


def subcircuit(name, ports, found, subcircuit_ports=None):
    """A .subckt of the devices found, its ports given as (name, direction)."""
    lines = [f".subckt {name} " + " ".join(port for port, _ in ports)]
    lines += [device_line(kind, device, parameters, pins, subcircuit_ports)
              for kind, device, parameters, pins in found]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
