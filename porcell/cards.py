"""The kit's model cards, read as text, for the blocks' hand calculations."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CardError(ValueError):
    pass


@dataclass(frozen=True)
class Rppd:
    """The rppd card: sheet resistance, width offset in um, head resistance in ohm um, and TC."""
    sheet_ohm: float
    width_offset_um: float
    head_ohm_um: float
    tc1: float
    tc2: float
    nominal_c: float = 27.0

    def ohm(self, length_um: float, width_um: float, temp_c: float = 27.0) -> float:
        if length_um <= 0 or width_um <= 0:
            raise ValueError(f"rppd of {width_um} x {length_um} um")
        body = self.sheet_ohm * length_um / (width_um + self.width_offset_um)
        heads = 2 * self.head_ohm_um / width_um
        rise = temp_c - self.nominal_c
        return (body + heads) * (1 + self.tc1 * rise + self.tc2 * rise ** 2)


def block(text: str, start: str, end: str, what: str) -> str:
    """The lines between a line matching start and one beginning with end."""
    match = re.search(rf"^\s*{start}\s*$(.*?)^\s*{end}\b", text, re.M | re.S | re.I)
    if match is None:
        raise CardError(f"no {what} in the card")
    return match.group(1)


def value(text: str, name: str, what: str) -> str:
    """The text given to name on a '+' or .param line."""
    match = re.search(rf"^\s*(?:\+|\.param)\s*{name}\s*=\s*('[^']*'|\S+)", text, re.M | re.I)
    if match is None:
        raise CardError(f"{what} has no {name}")
    return match.group(1).strip("'")


def number(text: str, name: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise CardError(f"{what}: {name} = {text!r} is not a number") from None


def scaled(text: str, pattern: str, name: str, what: str) -> float:
    """The leading coefficient of a card expression of a known form."""
    match = re.fullmatch(rf"({NUMBER})\*{pattern}", text.replace(" ", ""))
    if match is None:
        raise CardError(f"{what}: {name} = {text!r} is not of the form number*{pattern}")
    return float(match.group(1))


def read_rppd(card: str, corner: str, section: str) -> Rppd:
    """rppd from the resistor file and its corner section's sheet resistance."""
    what = "rppd"
    subcircuit = block(card, r"\.subckt\s+rppd\s+1\s+2\s+bn", r"\.ends\s+rppd", what)
    sheet = block(corner, rf"\.LIB\s+{section}", r"\.ENDL", f"section {section}")
    card_offset = re.search(rf"^\+\s*weff\s*=\s*w\s*\+\s*({NUMBER})\s*$", subcircuit, re.M)
    if card_offset is None:
        raise CardError("rppd: weff is not of the form w+number")
    # The subcircuit widens W once and the r3_cmc model by xw again
    offset_um = float(card_offset.group(1)) * 1e6 + number(value(subcircuit, "xw", what), "xw", what)
    return Rppd(sheet_ohm=number(value(sheet, "rsh_rppd", section), "rsh_rppd", section),
                width_offset_um=offset_um,
                head_ohm_um=number(value(subcircuit, "rzspec", what), "rzspec", what) * 1e6,
                tc1=number(value(subcircuit, "tc1", what), "tc1", what),
                tc2=number(value(subcircuit, "tc2", what), "tc2", what))


def model_files(names) -> dict:
    """The text of the kit's ngspice model files by name, read under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    missing = [str(folder / name) for name in names if not (folder / name).is_file()]
    if missing:
        raise CardError(f"missing model files: {', '.join(missing)}")
    return {name: (folder / name).read_text(errors="replace") for name in names}
