"""Types out the schematics of the MOS primitive test cells."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# cell: ports, then devices as (name, drain, gate, source, bulk, model, finger w, l, fingers)
CELLS = {
    "nmos_mirror_id": (
        "IN OUT VSS",
        [("xma", "IN", "IN", "VSS", "VSS", "sg13_hv_nmos", 6.0, 4.0, 2),
         ("xmb", "OUT", "IN", "VSS", "VSS", "sg13_hv_nmos", 6.0, 4.0, 8)],
    ),
    "pmos_mirror_cc": (
        "IN OUT1 OUT2 VDD",
        [("xma", "IN", "IN", "VDD", "VDD", "sg13_hv_pmos", 4.0, 2.0, 4),
         ("xmb", "OUT1", "IN", "VDD", "VDD", "sg13_hv_pmos", 4.0, 2.0, 4),
         ("xmc", "OUT2", "IN", "VDD", "VDD", "sg13_hv_pmos", 4.0, 2.0, 8)],
    ),
    "nmos_pair_cc": (
        "INP INN OUTP OUTN TAIL VSS",
        [("xma", "OUTP", "INP", "TAIL", "VSS", "sg13_hv_nmos", 4.0, 2.0, 8),
         ("xmb", "OUTN", "INN", "TAIL", "VSS", "sg13_hv_nmos", 4.0, 2.0, 8)],
    ),
}


def netlist(cell: str) -> str:
    ports, devices = CELLS[cell]
    lines = [f"* {cell}: written by cells/primitives/make_spice.py, do not edit",
             "* Dummy fingers have drain, gate and source on one net and are left out, as LVS drops them.",
             f".subckt {cell} {ports}"]
    for name, drain, gate, source, bulk, model, width, length, fingers in devices:
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                     f"w={width * fingers:g}u l={length:g}u ng={fingers}")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(folder=HERE) -> None:
    for cell in CELLS:
        (Path(folder) / f"{cell}.spice").write_text(netlist(cell))


if __name__ == "__main__":
    main(*sys.argv[1:])
