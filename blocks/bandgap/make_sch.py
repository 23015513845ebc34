"""Types out the bandgap's xschem schematic from its circuit and its sized parameters."""

import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from circuit import PORTS, SYMBOLS, devices  # noqa: E402

from porcell.xschem import Instance, schematic  # noqa: E402

SIZING = ROOT / "sizing" / "bandgap"


def sizes(folder=SIZING):
    """Design sizes, with the study's results over them."""
    found = {}
    for name in ("sizes.toml", "parameters.toml"):
        with open(Path(folder) / name, "rb") as stream:
            found.update(tomllib.load(stream)["parameters"])
    return found


def text(folder=SIZING):
    instances = [Instance(SYMBOLS[kind], name, parameters, pins)
                 for kind, name, parameters, pins in devices(sizes(folder))]
    note = "Written by cells/bandgap/make_sch.py from sizing/bandgap, do not edit"
    return schematic("bandgap", PORTS, instances, note=note)


def main(out=HERE / "bandgap.sch"):
    Path(out).write_text(text())


if __name__ == "__main__":
    main(*sys.argv[1:])
