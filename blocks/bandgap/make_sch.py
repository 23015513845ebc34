"""Types out the bandgap's xschem schematics and the core's symbol from its circuit and its sized parameters."""

import sys
from pathlib import Path

from blocks.bandgap.circuit import CORE_PORTS, PORTS, core_devices, devices
from porcell.netlist import design_sizes
from porcell.xschem import instances, schematic, subcircuit_symbol

HERE = Path(__file__).resolve().parent
SIZING = HERE / "sizing"
NOTE = "Written by blocks/bandgap/make_sch.py from blocks/bandgap/sizing, do not edit"


def sizes(folder=SIZING):
    """Design sizes, with the study's results over them."""
    return design_sizes(folder)


def texts(folder=SIZING):
    """The files of the block by name: bandgap_core.sym, bandgap_core.sch and bandgap.sch."""
    chosen = sizes(folder)
    symbol_text, symbol = subcircuit_symbol("bandgap_core", CORE_PORTS)
    core = instances(core_devices(chosen))
    top = instances(devices(chosen))
    return {"bandgap_core.sym": symbol_text,
            "bandgap_core.sch": schematic("bandgap_core", CORE_PORTS, core, note=NOTE),
            "bandgap.sch": schematic("bandgap", PORTS, top, note=NOTE, symbols={symbol.path: symbol})}


def main(folder=HERE):
    for name, text in texts().items():
        (Path(folder) / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
