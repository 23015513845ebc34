"""Types out the converter's xschem schematics and symbols from its circuit and its sized parameters."""

import sys
from pathlib import Path

from blocks.converter.circuit import CELLS, PORTS, TOP, devices
from porcell.netlist import design_sizes
from porcell.xschem import instances, schematic, subcircuit_symbol

HERE = Path(__file__).resolve().parent
SIZING = HERE / "sizing"
NOTE = "Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit"


def sizes(folder=SIZING):
    """Design sizes, with the study's results over them."""
    return design_sizes(folder)


def texts(folder=SIZING):
    """The files of the block by name: a schematic and a symbol of every cell."""
    chosen = sizes(folder)
    files, symbols = {}, {}
    for cell in CELLS + (TOP,):
        text, symbol = subcircuit_symbol(cell, PORTS[cell])
        files[f"{cell}.sym"] = text
        symbols[symbol.path] = symbol
        files[f"{cell}.sch"] = schematic(cell, PORTS[cell], instances(devices(cell, chosen)), note=NOTE,
                                         symbols=symbols if cell == TOP else None)
    return files


def main(folder=HERE):
    for name, text in texts().items():
        (Path(folder) / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
