"""Types out the bandgap's xschem schematics and the core's symbol from its circuit and its sized parameters."""

import sys
import tomllib
from pathlib import Path

from blocks.bandgap.circuit import CORE_PORTS, PORTS, SYMBOLS, core_devices, devices
from porcell.xschem import Instance, schematic, subcircuit_symbol

HERE = Path(__file__).resolve().parent
SIZING = HERE / "sizing"
NOTE = "Written by blocks/bandgap/make_sch.py from blocks/bandgap/sizing, do not edit"


def sizes(folder=SIZING):
    """Design sizes, with the study's results over them."""
    found = {}
    for name in ("sizes.toml", "parameters.toml"):
        with open(Path(folder) / name, "rb") as stream:
            found.update(tomllib.load(stream)["parameters"])
    return found


def texts(folder=SIZING):
    """The files of the block by name: bandgap_core.sym, bandgap_core.sch and bandgap.sch."""
    chosen = sizes(folder)
    symbol_text, symbol = subcircuit_symbol("bandgap_core", CORE_PORTS)
    core = [Instance(SYMBOLS[kind], name, parameters, pins)
            for kind, name, parameters, pins in core_devices(chosen)]
    top = [Instance(SYMBOLS[kind], name, parameters, pins)
           for kind, name, parameters, pins in devices(chosen)]
    return {"bandgap_core.sym": symbol_text,
            "bandgap_core.sch": schematic("bandgap_core", CORE_PORTS, core, note=NOTE),
            "bandgap.sch": schematic("bandgap", PORTS, top, note=NOTE, symbols={symbol.path: symbol})}


def main(folder=HERE):
    for name, text in texts().items():
        (Path(folder) / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
