"""Hand calculation of the bandgap core, divider, trim and mismatch, from the kit's model cards.

The equations are the textbook ones for a Kuijk core with an ideal amplifier, so that a
simulation of the schematic can be held against them. The VBIC card's reverse Early effect is
kept, as it raises VBE by about 3 mV. Left out: base current, the trim switches' on-resistance,
self-heating and the amplifier's finite gain.

The ratio resistors are strings of whole rppd units as the schematic draws them, each unit with
the two heads of its own. The resistances of the sized lengths that the units replace stay
readable beside them (rounded=False), so that the rounding can be held against the sized design.
"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from blocks.bandgap.bench import OPERATING_POINT, with_offset
from blocks.bandgap.circuit import A_UNITS, B_UNITS, RPPD_W, TRIM_BITS, TRIM_SEGMENTS
# CardError stays importable from here for the tests
from porcell.cards import CardError, Rppd, model_files, read_rppd  # noqa: F401
from porcell.cards import block as _block, number as _number, scaled as _scaled, value as _value
from porcell import netlist
from porcell.sizing import kit_models, spice_init

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
SIZING = ROOT / "blocks" / "bandgap" / "sizing"
FIGURE = re.compile(r"^(\S+) = (\S+)$", re.M)
ERROR = re.compile(r"^\s*error\b|aborted|timestep too small", re.I | re.M)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C_K = 273.15

RATIO_WIDTH_UM = RPPD_W
SHUNT_VBE_BOUND_V = 0.8

# Mismatch of the kit's cards, per unit of area in um2 for the MOS threshold
HBT_AREA_SIGMA = 0.1

# How far the units may move each figure from the sized lengths. An error of G scales the share
# of VBE, which the PTAT trim cannot take out: 1.5e-4 leaves a slope of about 0.6 ppm/K after the
# trim. The PTAT weight only moves the chosen code, by two codes at most. R2/R1 is free while the
# PTAT weight holds, but it moves VC and the input pair's common mode, by about 30 mV at 15%.
ROUNDING_TOLERANCES = {"ratio": 0.15, "gain": 1.5e-4, "weight_codes": 2.0}

class SimulationError(RuntimeError):
    pass


def design_sizes() -> dict:
    """The bandgap's sizes: the design's table, then the sizing study's result over it."""
    return netlist.design_sizes(SIZING)


@dataclass(frozen=True)
class Hbt:
    """One npn13G2 unit of Nx = 1 as its VBIC card gives it."""
    saturation_a: float
    emission: float
    emission_tc: float
    gap_ev: float
    saturation_exponent: float
    nominal_c: float
    emitter_ohm: float
    emitter_exponent: float
    junction_v: float
    grading: float
    reverse_early_v: float
    forward_bias_fraction: float


# Model cards

def read_hbt(card: str, corner: str, section: str) -> Hbt:
    """npn13G2 at Nx = 1 from the model file and its corner section's vbic_ factors."""
    what = "npn13G2"
    block = _block(card, r"\.subckt\s+npn13G2\s+c\s+b\s+e\s+bn", r"\.ends\s+npn13G2", what)
    factors = _block(corner, rf"\.LIB\s+{section}", r"\.ENDL", f"section {section}")
    vbic_is = _number(_value(factors, "vbic_is", section), "vbic_is", section)
    vbic_re = _number(_value(factors, "vbic_re", section), "vbic_re", section)
    plain = {name: _number(_value(block, name, what), name, what)
             for name in ("nf", "tnf", "ea", "xis", "tnom", "xre", "pe", "me", "ver", "fc")}
    saturation = _scaled(_value(block, "is", what), r"\(Nx\*0\.25\)\*vbic_is", "is", what)
    emitter = _scaled(_value(block, "re", what), r"\(4/Nx\)\*\*1\*vbic_re", "re", what)
    return Hbt(saturation_a=saturation * 0.25 * vbic_is, emission=plain["nf"], emission_tc=plain["tnf"],
               gap_ev=plain["ea"], saturation_exponent=plain["xis"], nominal_c=plain["tnom"],
               emitter_ohm=emitter * 4 * vbic_re, emitter_exponent=plain["xre"], junction_v=plain["pe"],
               grading=plain["me"], reverse_early_v=plain["ver"], forward_bias_fraction=plain["fc"])


def kit_cards(hbt: str = "typ", res: str = "typ"):
    """The npn13G2 and rppd cards of a corner, read from the kit under PDK_ROOT."""
    text = model_files(("sg13g2_hbt_mod.lib", "cornerHBT.lib", "resistors_mod.lib", "cornerRES.lib"))
    return (read_hbt(text["sg13g2_hbt_mod.lib"], text["cornerHBT.lib"], f"hbt_{hbt}"),
            read_rppd(text["resistors_mod.lib"], text["cornerRES.lib"], f"res_{res}"))


# Devices

def thermal_v(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + ZERO_C_K) / CHARGE


def saturation_a(hbt: Hbt, temp_c: float) -> float:
    """IS(T) of one unit, as ngspice's VBIC scales it."""
    ratio = (temp_c + ZERO_C_K) / (hbt.nominal_c + ZERO_C_K)
    scale = ratio ** hbt.saturation_exponent * math.exp(-hbt.gap_ev * (1 - ratio) / thermal_v(temp_c))
    return hbt.saturation_a * scale ** (1 / hbt.emission)


def vbe(hbt: Hbt, current_a: float, units: int, temp_c: float, area: float = 1.0) -> float:
    """Base-emitter voltage of a group of units in parallel carrying a current."""
    if current_a <= 0:
        raise ValueError(f"HBT current {current_a} A")
    emission = hbt.emission * (1 + hbt.emission_tc * (temp_c - hbt.nominal_c))
    ratio = (temp_c + ZERO_C_K) / (hbt.nominal_c + ZERO_C_K)
    emitter = hbt.emitter_ohm * ratio ** hbt.emitter_exponent
    per_unit = current_a / units
    saturation = saturation_a(hbt, temp_c) * area
    slope = emission * thermal_v(temp_c)
    junction = slope * math.log(per_unit / saturation + 1)
    # Reverse Early effect: the base-emitter depletion charge over VER divides the transfer current
    for _ in range(20):
        if junction >= hbt.forward_bias_fraction * hbt.junction_v:
            raise ValueError(f"VBE {junction:.3f} V lies past the card's depletion charge formula")
        depletion = hbt.junction_v * (1 - (1 - junction / hbt.junction_v) ** (1 - hbt.grading)) / (1 - hbt.grading)
        junction = slope * math.log(per_unit * (1 + depletion / hbt.reverse_early_v) / saturation + 1)
    return junction + per_unit * emitter


# Core, divider and trim

def _whole(count, what: str) -> int:
    # The sizes come as floats, so 8.0 is a count and 8.5 is not
    if isinstance(count, bool) or not isinstance(count, (int, float)) or count < 1 or not float(count).is_integer():
        raise ValueError(f"{what} = {count!r} is not a whole number of units")
    return int(count)


def unit_count(sizes: dict, name: str) -> int:
    """A count of units from the sizes, which must be a whole number above zero."""
    if name not in sizes:
        raise ValueError(f"the sizes have no {name}")
    return _whole(sizes[name], name)


def string_ohm(sizes: dict, rppd: Rppd, count: int, temp_c: float = 27.0) -> float:
    """count units of unit_l in series, each with its own two heads."""
    return _whole(count, "a string") * rppd.ohm(sizes["unit_l"], RATIO_WIDTH_UM, temp_c)


def segment_ohm(sizes: dict, rppd: Rppd, bit: int, temp_c: float = 27.0, rounded: bool = True) -> float:
    """One trim segment: strings of units in parallel as drawn, or 2**bit LSB of the sized width."""
    if not 0 <= bit < TRIM_BITS:
        raise ValueError(f"trim bit {bit}")
    if not rounded:
        return rppd.ohm(sizes["rlsb_l"] * 2 ** bit, sizes["trim_w"], temp_c)
    series, parallel = TRIM_SEGMENTS[bit]
    return string_ohm(sizes, rppd, series, temp_c) / parallel


def trim_ohm(sizes: dict, rppd: Rppd, code: int, temp_c: float = 27.0, rounded: bool = True) -> float:
    """The common resistor: every segment whose bit is high. Only the sized design has a fixed
    part RC0; in units it rounds to none."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code}")
    total = 0.0 if rounded else rppd.ohm(sizes["rc0_l"], sizes["trim_w"], temp_c)
    for bit in range(TRIM_BITS):
        if code >> bit & 1:
            total += segment_ohm(sizes, rppd, bit, temp_c, rounded)
    return total


def resistors(sizes: dict, rppd: Rppd, code: int = 16, temp_c: float = 27.0, rounded: bool = True) -> dict:
    """R1, each R2, RTOP, RBOT and the common resistor at a code, in ohm: strings of whole units
    as drawn, or single devices of the sized lengths."""
    names = {"r1": "r1", "r2": "r2", "top": "rtop", "bottom": "rbot"}
    if rounded:
        found = {key: string_ohm(sizes, rppd, unit_count(sizes, f"{name}_units"), temp_c) for key, name in names.items()}
    else:
        found = {key: rppd.ohm(sizes[f"{name}_l"], RATIO_WIDTH_UM, temp_c) for key, name in names.items()}
    found["common"] = trim_ohm(sizes, rppd, code, temp_c, rounded)
    return found


def ptat_weight(values: dict) -> float:
    """VREF per volt of delta VBE with equal branch currents: G (R2 + 2 Rc) / R1 + 2 RTOP / R1."""
    gain = 1 + values["top"] / values["bottom"]
    return (gain * (values["r2"] + 2 * values["common"]) + 2 * values["top"]) / values["r1"]


def rounding(sizes: dict, rppd: Rppd, temp_c: float = 27.0) -> dict:
    """What the units change against the sized lengths: R2/R1 and G as relative errors, and the
    PTAT weight in trim codes of the sized design at code 16."""
    sized = resistors(sizes, rppd, temp_c=temp_c, rounded=False)
    drawn = resistors(sizes, rppd, temp_c=temp_c)
    gain_sized = 1 + sized["top"] / sized["bottom"]
    # One code adds one LSB to the common resistor, which both branch currents cross
    code_weight = 2 * gain_sized * segment_ohm(sizes, rppd, 0, temp_c, rounded=False) / sized["r1"]
    return {"ratio": (drawn["r2"] / drawn["r1"]) / (sized["r2"] / sized["r1"]) - 1,
            "gain": (1 + drawn["top"] / drawn["bottom"]) / gain_sized - 1,
            "weight_codes": (ptat_weight(drawn) - ptat_weight(sized)) / code_weight}


def rounding_misses(sizes: dict, rppd: Rppd, temp_c: float = 27.0) -> list:
    """The figures of rounding() that lie outside ROUNDING_TOLERANCES."""
    found = rounding(sizes, rppd, temp_c)
    return [name for name, tolerance in ROUNDING_TOLERANCES.items() if abs(found[name]) > tolerance]


def _group_current(hbt, total_a, units, temp_c, area, shunt_ohm):
    """The current of a diode group whose branch carries total_a, with shunt_ohm across the group."""
    if math.isinf(shunt_ohm):
        return total_a
    low, high = total_a * 1e-12, total_a
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle + vbe(hbt, middle, units, temp_c, area) / shunt_ohm > total_a:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def core(sizes: dict, hbt: Hbt, rppd: Rppd, code: int = 16, temp_c: float = 27.0, offset_v: float = 0.0,
         area_a: float = 1.0, area_b: float = 1.0, shunt_a_ohm: float = math.inf,
         shunt_b_ohm: float = math.inf) -> dict:
    """Operating point with the amplifier holding V(NA) - V(NB) at offset_v.

    area_a and area_b scale the saturation current of the A and B groups, for mismatch.
    shunt_a_ohm and shunt_b_ohm are resistors from the top of each diode group to VSS.
    """
    values = resistors(sizes, rppd, code, temp_c)
    r1, r2, top, bottom, common = (values[key] for key in ("r1", "r2", "top", "bottom", "common"))

    # The unknown is the current of R2B and R1. Equal voltage across both R2 gives R2A's
    # current less offset / R2; each shunt then takes its group's VBE over its resistance.
    def currents(branch_b):
        branch_a = branch_b - offset_v / r2
        return (branch_a, _group_current(hbt, branch_a, A_UNITS, temp_c, area_a, shunt_a_ohm),
                _group_current(hbt, branch_b, B_UNITS, temp_c, area_b, shunt_b_ohm))

    def excess(branch_b):
        _, current_a, current_b = currents(branch_b)
        return (vbe(hbt, current_a, A_UNITS, temp_c, area_a) - vbe(hbt, current_b, B_UNITS, temp_c, area_b)
                - branch_b * r1 - offset_v)

    # A second, false root lies where IA is near zero; starting above twice that keeps it out.
    # 0.8 V bounds the VBE that a shunt across the A group draws on. The upper bound keeps VBE
    # inside the card's depletion charge formula at 0 C.
    low = 2 * (max(offset_v / r2, 0.0) + SHUNT_VBE_BOUND_V / shunt_a_ohm) + 1e-9
    high = 10e-6
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError(f"the core has no operating point between {low:.3g} A and {high:.3g} A")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    branch_b = math.sqrt(low * high)
    branch_a, current_a, current_b = currents(branch_b)
    vbe_a = vbe(hbt, current_a, A_UNITS, temp_c, area_a)
    vbe_b = vbe(hbt, current_b, B_UNITS, temp_c, area_b)
    node_s = vbe_a + branch_a * r2
    node_c = node_s + (branch_a + branch_b) * common
    vref = node_c + top * (node_c / bottom + branch_a + branch_b)
    return {"current_a": current_a, "current_b": current_b, "branch_a": branch_a, "branch_b": branch_b,
            "vbe_a": vbe_a, "vbe_b": vbe_b, "delta_vbe": vbe_a - vbe_b, "node_c": node_c, "vref": vref,
            "r1": r1, "r2": r2, "common": common, "gain": 1 + top / bottom,
            "supply_a": branch_a + branch_b + node_c / bottom}


def trim_step_v(sizes, hbt, rppd, code=16, temp_c=27.0) -> float:
    """VREF per code about a code, from its two neighbours."""
    return (core(sizes, hbt, rppd, code + 1, temp_c)["vref"] - core(sizes, hbt, rppd, code - 1, temp_c)["vref"]) / 2


def box_ppm(sizes, hbt, rppd, code=16, first_c=0, last_c=105, reference_c=27.0) -> float:
    values = [core(sizes, hbt, rppd, code, temp)["vref"] for temp in range(first_c, last_c + 1)]
    reference = core(sizes, hbt, rppd, code, reference_c)["vref"]
    return (max(values) - min(values)) / reference / (last_c - first_c) * 1e6


def offset_gain(sizes, hbt, rppd, code=16, temp_c=27.0, step_v=1e-3) -> float:
    """dVREF / d(V(NA) - V(NB)) about zero offset."""
    plus = core(sizes, hbt, rppd, code, temp_c, offset_v=step_v)["vref"]
    minus = core(sizes, hbt, rppd, code, temp_c, offset_v=-step_v)["vref"]
    return (plus - minus) / (2 * step_v)


def threshold_sigma_v(coefficient_v_um: float, width_um: float, length_um: float) -> float:
    """Pelgrom threshold sigma of one device, as the kit's mismatch card scales it."""
    return coefficient_v_um / math.sqrt(width_um * length_um)


def offset_sigma_v(sizes, pmos_v_um: float, nmos_v_um: float, load_to_input_gm: float) -> float:
    """Input offset sigma of the first stage: the pmos pair and its nmos load referred to the input."""
    pair = math.sqrt(2) * threshold_sigma_v(pmos_v_um, sizes["w_in"], sizes["l_in"])
    load = math.sqrt(2) * threshold_sigma_v(nmos_v_um, sizes["w_load"], sizes["l_load"]) * load_to_input_gm
    return math.hypot(pair, load)


def vref_sigma_v(sizes, hbt, rppd, offset_sigma, code=16, temp_c=27.0) -> dict:
    """sigma(VREF) at a fixed code from HBT area mismatch and amplifier offset, and each part."""
    step = 0.01
    sigma_a = HBT_AREA_SIGMA / math.sqrt(A_UNITS)
    sigma_b = HBT_AREA_SIGMA / math.sqrt(B_UNITS)

    def slope(**area):
        up = core(sizes, hbt, rppd, code, temp_c, **{key: 1 + step for key in area})["vref"]
        down = core(sizes, hbt, rppd, code, temp_c, **{key: 1 - step for key in area})["vref"]
        return (up - down) / (2 * step)

    parts = {"hbt_a": slope(area_a=1) * sigma_a, "hbt_b": slope(area_b=1) * sigma_b,
             "amplifier": offset_gain(sizes, hbt, rppd, code, temp_c) * offset_sigma}
    parts = {key: abs(value) for key, value in parts.items()}
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def tilt_ppm_per_k(sizes, hbt, rppd, offset_v: float, code=16, temp_c=27.0) -> float:
    """Slope of VREF in ppm/K left by an offset that a 27 C trim has taken out of VREF.

    The offset's share of VREF does not change with temperature, but the trim takes it out with
    a PTAT step, so the two cancel only at 27 C and leave minus the share over T as a slope.
    """
    share = offset_gain(sizes, hbt, rppd, code, temp_c) * offset_v
    vref = core(sizes, hbt, rppd, code, temp_c)["vref"]
    return -share / (temp_c + ZERO_C_K) / vref * 1e6


# Simulation of the same figures

# On the schematic of units every fallback of the benches failed the operating point at 105 C
# with -1 mV of offset; 1e13 ohm from every node to ground, a tenth of a picoampere a volt,
# found it.
RSHUNT = "option rshunt=1e13"


def simulate(folder: Path, name: str, code=16, temp=27, models=("tt",), offset_mv=0.0, control=None, shunts=None):
    """Figures that ngspice prints for the schematic at a code, temperature, corner and offset.

    shunts maps a node of bandgap_core to the length in um of an rppd resistor from it to VSS."""
    if not NETLIST.is_file():
        raise SimulationError(f"{NETLIST} is missing; make netlists builds it")
    netlist = NETLIST.read_text()
    if offset_mv:
        netlist = with_offset(netlist, offset_mv)
    if shunts:
        lines = [f"XRSHUNT{node} {node} VSS VSS rppd w={RATIO_WIDTH_UM:g}u l={length:g}u m=1 b=0"
                 for node, length in shunts.items()]
        end = re.search(r"^\.subckt bandgap_core\b.*?^(\.ends\b)", netlist, re.M | re.S)
        if end is None:
            raise SimulationError(f"{NETLIST} has no .subckt bandgap_core with its .ends")
        end = re.compile(r"^\.ends\b", re.M).search(netlist, end.start(1))
        netlist = netlist[:end.start()] + "\n".join(lines) + "\n" + netlist[end.start():]
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {3.3 * (code >> bit & 1)}" for bit in range(5))
    control = control or "op\nprint v(vref) v(xdut.na) v(xdut.nb) v(xdut.xcore.nq) v(xdut.xcore.vc)"
    deck = "\n".join([f"Hand check {name}", *kit_models(*models), f".temp {temp}", netlist, "Vdd vdd 0 3.3",
                      trims, "Vbias1 bias1 0 1.0", "Vbias2 bias2 0 1.0",
                      "xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 bias1 bias2 bandgap",
                      ".control", RSHUNT, OPERATING_POINT, "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""])
    run = folder / name
    run.mkdir()
    (run / ".spiceinit").write_text(spice_init())
    (run / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    if result.returncode or not figures or ERROR.search(result.stdout + result.stderr):
        raise SimulationError(f"ngspice failed in {run}")
    return figures
