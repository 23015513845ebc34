"""Types out the schematics of the primitive test cells."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def mos(name, drain, gate, source, bulk, model, finger_w, length, fingers):
    return (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"w={finger_w * fingers:g}u l={length:g}u ng={fingers}")


def series(name, first, last, bulk, units, width, length):
    """rppd units in series from first to last, inner nets named after the first."""
    nets = [first] + [f"{first}_{index}" for index in range(1, units)] + [last]
    return [f"{name}{index + 1} {nets[index]} {nets[index + 1]} {bulk} rppd w={width:g}u l={length:g}u"
            for index in range(units)]


def parallel(name, top, bottom, units, width, length):
    """cap_cmim units in parallel, top plate first."""
    return [f"{name}{index + 1} {top} {bottom} cap_cmim w={width:g}u l={length:g}u"
            for index in range(units)]


def npn(name, collector, base, emitter, substrate, units):
    """One npn13G2 instance a unit, repeated rather than multiplied."""
    return [f"{name}{index} {collector} {base} {emitter} {substrate} npn13G2 Nx=1"
            for index in range(1, units + 1)]


# cell: ports, then its device lines
CELLS = {
    "nmos_mirror_id": (
        "IN OUT VSS",
        [mos("xma", "IN", "IN", "VSS", "VSS", "sg13_hv_nmos", 6.0, 4.0, 2),
         mos("xmb", "OUT", "IN", "VSS", "VSS", "sg13_hv_nmos", 6.0, 4.0, 8)],
    ),
    "pmos_mirror_cc": (
        "IN OUT1 OUT2 VDD",
        [mos("xma", "IN", "IN", "VDD", "VDD", "sg13_hv_pmos", 4.0, 2.0, 4),
         mos("xmb", "OUT1", "IN", "VDD", "VDD", "sg13_hv_pmos", 4.0, 2.0, 4),
         mos("xmc", "OUT2", "IN", "VDD", "VDD", "sg13_hv_pmos", 4.0, 2.0, 8)],
    ),
    "nmos_pair_cc": (
        "INP INN OUTP OUTN TAIL VSS",
        [mos("xma", "OUTP", "INP", "TAIL", "VSS", "sg13_hv_nmos", 4.0, 2.0, 8),
         mos("xmb", "OUTN", "INN", "TAIL", "VSS", "sg13_hv_nmos", 4.0, 2.0, 8)],
    ),
    "hbt_array_1x8": (
        "CA BA CB BB VSS",
        npn("xqa", "CA", "BA", "VSS", "VSS", 1) + npn("xqb", "CB", "BB", "VSS", "VSS", 8),
    ),
    "hbt_array_4x32": (
        "CA BA CB BB VSS",
        npn("xqa", "CA", "BA", "VSS", "VSS", 4) + npn("xqb", "CB", "BB", "VSS", "VSS", 32),
    ),
    "rppd_array": (
        "A1 A2 B1 B2 C1 C2 VSS",
        series("xra", "A1", "A2", "VSS", 1, 1.0, 10.0)
        + series("xrb", "B1", "B2", "VSS", 4, 1.0, 10.0)
        + series("xrc", "C1", "C2", "VSS", 4, 1.0, 10.0),
    ),
    "cmim_array": (
        "TOP A B C VSS",
        parallel("xca", "TOP", "A", 1, 10.0, 10.0)
        + parallel("xcb", "TOP", "B", 2, 10.0, 10.0)
        + parallel("xcc", "TOP", "C", 4, 10.0, 10.0)
        + parallel("xcd", "TOP", "VSS", 18, 10.0, 10.0),
    ),
}

NOTES = {cell: "Dummy fingers have drain, gate and source on one net and are left out, as LVS drops them."
         for cell in ("nmos_mirror_id", "pmos_mirror_cc", "nmos_pair_cc")}
NOTES["rppd_array"] = "Dummy units have both ends on VSS and are left out, as LVS drops them."
NOTES["cmim_array"] = "Dummy units hold their bottom plates on VSS."
NOTES.update({cell: "Dummy units have every terminal on the substrate net and are left out, as LVS drops them."
              for cell in ("hbt_array_1x8", "hbt_array_4x32")})


def netlist(cell: str) -> str:
    ports, devices = CELLS[cell]
    lines = [f"* {cell}: written by cells/primitives/make_spice.py, do not edit"]
    if cell in NOTES:
        lines.append(f"* {NOTES[cell]}")
    lines += [f".subckt {cell} {ports}", *devices, ".ends", ""]
    return "\n".join(lines)


def main(folder=HERE) -> None:
    for cell in CELLS:
        (Path(folder) / f"{cell}.spice").write_text(netlist(cell))


if __name__ == "__main__":
    main(*sys.argv[1:])
