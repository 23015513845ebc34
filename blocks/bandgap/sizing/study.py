"""Bandgap study: the PTAT weight and the divider, trimmed at 27 C, at the three corners."""

import tomllib
from pathlib import Path

from porcell.sizing import Deck, Limit, Parameter, Study, kit_models

from blocks.bandgap.circuit import spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

TARGET_VREF_V = 1.200
VARIED = ("r2_l", "rtop_l")
FIGURES = ("box_ppm", "margin_codes", "vref_v", "supply_ua", "centre_error_mv")

# Trim search as a tester would do it: every code at 27 C, the nearest to the target,
# then a temperature sweep at that code.
CONTROL = f"""
.control
dc vcode 0 31 1 temp 27 27 1
let error = abs(v(vref) - {TARGET_VREF_V})
let centre_error_mv = 1000 * (v(vref)[16] - {TARGET_VREF_V})
let best = 0
let index = 0
while index < 32
  if error[index] < error[best]
    let best = index
  end
  let index = index + 1
end
let margin_codes = best
if 31 - best < best
  let margin_codes = 31 - best
end
print margin_codes
print centre_error_mv
alter vcode dc = $&best
op
let vref_v = v(vref)
let supply_ua = -1e6 * i(vdd)
print vref_v
print supply_ua
dc temp 0 105 5
let box_ppm = 1e6 * (maximum(v(vref)) - minimum(v(vref))) / mean(v(vref)) / 105
print box_ppm
.endc
"""


def deck_text():
    with open(HERE / "sizes.toml", "rb") as stream:
        sizes = tomllib.load(stream)["parameters"]
    start = {name: sizes.pop(name) for name in VARIED}
    sizes.update({name: "{" + name + "}" for name in VARIED})
    bits = "\n".join(f"Btrim{bit} trim{bit} 0 v = {{vdd}} * (floor(v(vcode) / {2 ** bit} + 0.5e-3) - "
                     f"2 * floor(v(vcode) / {2 ** (bit + 1)} + 0.5e-3))" for bit in range(5))
    lines = ["* Bandgap trimmed at 27 C, written by blocks/bandgap/sizing/study.py",
             *[f".param {name} = {value}" for name, value in start.items()],
             ".param vdd = 3.3", spice(sizes, rounded=False),
             "Vdd vdd 0 {vdd}", "Vcode vcode 0 16", bits,
             "Vbias1 bias1 0 1.0", "Vbias2 bias2 0 1.0",
             "Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 bias1 bias2 bandgap",
             CONTROL, ".end"]
    return "\n".join(lines) + "\n"


NETLIST = ROOT / "build" / "sizing" / "bandgap_deck.sp"
NETLIST.parent.mkdir(parents=True, exist_ok=True)
NETLIST.write_text(deck_text())


def objective(figures):
    # Worst trimmed box TC, and the tt code 16 kept on the target so the trim stays centred
    worst = max(values["box_ppm"] for values in figures.values())
    return worst + 0.5 * abs(figures["tt"]["centre_error_mv"])


study = Study(
    name="bandgap",
    parameters=(Parameter("r2_l", 370.0, 430.0, step=0.01), Parameter("rtop_l", 130.0, 170.0, step=0.01)),
    decks=(Deck("tt", NETLIST, FIGURES, kit_models("tt") + (".temp 27",)),
           Deck("slow_cold", NETLIST, FIGURES, kit_models("ss", "wcs", "wcs", "wcs") + (".temp 0",), {"vdd": 3.0}),
           Deck("fast_hot", NETLIST, FIGURES, kit_models("ff", "bcs", "bcs", "bcs") + (".temp 105",), {"vdd": 3.6})),
    objective=objective,
    limits=(Limit("margin_codes", low=6, weight=5.0), Limit("supply_ua", high=20.0, weight=1.0)),
)
