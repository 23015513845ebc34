"""Layers of the IHP SG13G2 kit and the rule values that the generators use."""

import math
import numbers
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005
DBU_UM = 0.001


class TechError(Exception):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def layer_properties_file() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layer_table() -> dict:
    """Map 'Name.purpose' to (layer, datatype), as the kit's KLayout layer properties give them."""
    path = layer_properties_file()
    table = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if "Activ.drawing" not in table:
        raise TechError(f"{path} holds no Activ.drawing layer")
    return table


def layer(name: str) -> tuple:
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layer_table()[key]
    except KeyError:
        raise TechError(f"layer {key} is not in the kit's layer table") from None


# Device group markers. Layer 235 is absent from the kit's layer table, so the
# kit's DRC and LVS decks never read it.
MARKER = (235, 0)


def check_marker_free() -> None:
    if MARKER in set(layer_table().values()):
        raise TechError(f"marker layer {MARKER} is used by the kit")


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    about: str


RULES = {rule.name: rule for rule in [
    # Activ and gates ("SG13G2 Layout Rules", sections Activ and GatPoly)
    Rule("Act.a", 0.15, "Activ width"),
    Rule("Act.b", 0.21, "Activ space"),
    Rule("Gat.a3", 0.45, "GatPoly width for channel length of 3.3 V NFET"),
    Rule("Gat.a4", 0.40, "GatPoly width for channel length of 3.3 V PFET"),
    Rule("Gat.b", 0.18, "GatPoly space"),
    Rule("Gat.b1", 0.25, "space between unrelated 3.3 V GatPoly over Activ"),
    Rule("Gat.c", 0.18, "GatPoly extension over Activ"),
    Rule("Gat.d", 0.07, "GatPoly space to Activ"),
    # Thick gate oxide
    Rule("TGO.a", 0.27, "ThickGateOx extension over Activ"),
    Rule("TGO.c", 0.34, "ThickGateOx extension over GatPoly over Activ"),
    # Wells and implants
    Rule("NW.c1", 0.62, "NWell enclosure of P+Activ inside ThickGateOx"),
    Rule("NW.d1", 0.62, "NWell space to external N+Activ inside ThickGateOx"),
    Rule("NW.e1", 0.62, "NWell enclosure of NWell tie inside ThickGateOx"),
    Rule("NW.f1", 0.62, "NWell space to substrate tie inside ThickGateOx"),
    Rule("pSD.c", 0.18, "pSD enclosure of P+Activ in NWell"),
    Rule("pSD.c1", 0.03, "pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d", 0.18, "pSD space to unrelated N+Activ in PWell"),
    Rule("pSD.d1", 0.03, "pSD space to N+Activ in NWell"),
    Rule("pSD.i1", 0.40, "pSD enclosure of PFET gate inside ThickGateOx"),
    Rule("pSD.j1", 0.40, "pSD space to NFET gate inside ThickGateOx"),
    # Contacts
    Rule("Cnt.a", 0.16, "Cont width"),
    Rule("Cnt.b", 0.18, "Cont space"),
    Rule("Cnt.b1", 0.20, "Cont space in an array of more than 4 rows and columns"),
    Rule("Cnt.c", 0.07, "Activ enclosure of Cont"),
    Rule("Cnt.d", 0.07, "GatPoly enclosure of Cont"),
    Rule("Cnt.e", 0.14, "Cont on GatPoly space to Activ"),
    Rule("Cnt.f", 0.11, "Cont on Activ space to GatPoly"),
    # Metals and vias
    Rule("M1.a", 0.16, "Metal1 width"),
    Rule("M1.b", 0.18, "Metal1 space"),
    Rule("M1.c1", 0.05, "Metal1 endcap enclosure of Cont"),
    Rule("M1.e", 0.22, "Metal1 space beside a line wider than 0.3 um"),
    Rule("M1.f", 0.60, "Metal1 space beside a line wider than 10 um"),
    Rule("M1.d", 0.09, "Metal1 area, at least (um2)"),
    Rule("V1.a", 0.19, "Via1 width"),
    Rule("V1.b", 0.22, "Via1 space"),
    Rule("V1.c", 0.01, "Metal1 enclosure of Via1"),
    Rule("V1.c1", 0.05, "Metal1 endcap enclosure of Via1"),
    Rule("V1.b1", 0.29, "Via1 space in an array of more than 3 rows and more than 3 columns"),
    Rule("Mn.a", 0.20, "Metal2 to Metal5 width"),
    Rule("Mn.b", 0.21, "Metal2 to Metal5 space"),
    Rule("Mn.c", 0.005, "Metal(n) enclosure of Via(n-1)"),
    Rule("Mn.c1", 0.05, "Metal(n) endcap enclosure of Via(n-1)"),
    Rule("Mn.e", 0.24, "Metal2 to Metal5 space beside a line wider than 0.39 um"),
    Rule("Mn.f", 0.60, "Metal2 to Metal5 space beside a line wider than 10 um"),
    Rule("Mn.d", 0.144, "Metal2 to Metal5 area, at least (um2)"),
    Rule("TM2.bR", 5.00, "TopMetal2 space beside a line wider than 5 um (recommended)"),
    Rule("Vn.a", 0.19, "Via2 to Via4 width"),
    Rule("Vn.b", 0.22, "Via2 to Via4 space"),
    Rule("Vn.b1", 0.29, "Via2 to Via4 space in an array of more than 3 rows and more than 3 columns"),
    Rule("Vn.c", 0.005, "Metal(n) enclosure of Via(n)"),
    Rule("Vn.c1", 0.05, "Metal(n) endcap enclosure of Via(n)"),
    Rule("TV1.a", 0.42, "TopVia1 width"),
    Rule("TV1.b", 0.42, "TopVia1 space"),
    Rule("TV1.c", 0.10, "Metal5 enclosure of TopVia1"),
    Rule("TV1.d", 0.42, "TopMetal1 enclosure of TopVia1"),
    # MIM capacitors
    Rule("MIM.g", 5625.0, "MIM area of one device, at most (um2)"),
    # Latch-up
    Rule("LU.b", 20.0, "space from N+Activ in PWell to a substrate tie"),
    Rule("LU.d1", 6.0, "extension of substrate tie Activ beyond Cont"),
]}


def rule(name: str) -> float:
    return RULES[name].value


def check_finite(value, what: str, error) -> None:
    """Refuse with the caller's error class a length or coordinate that is no finite number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{what} is {value!r}, not a finite number of um")


def snap(value_um: float) -> float:
    """Round a length to the manufacturing grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def to_dbu(value_um: float) -> int:
    return int(round(snap(value_um) / DBU_UM))
