"""Hand figures of the converter's cells from the kit's model cards, beside the benches' figures."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks.converter import bench
from blocks.converter.circuit import REFERENCE_RATIO, RPPD_W
from blocks.converter.make_sch import sizes as design_sizes
from porcell.bench import BenchError, run_deck, table_in, write_spiceinit
from porcell.cards import NUMBER, CardError, Rppd, block, model_files, number, read_rppd, value
from porcell.figures import read
from porcell.sizing import kit_models

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "hand_converter"
NETLIST = ROOT / "build" / "netlist" / "sd_analog.spice"
VDD_V = 3.3
CODE = 512

# Agreement asked of each comparison, as a relative error or as a factor either way
TOLERANCES = {"i_in": 0.01, "charge": 0.01, "output_step": 0.03}
FACTORS = {"time_constant": 1.5, "excursion": 1.5, "tracking": 1.5}


@dataclass(frozen=True)
class Cmim:
    """cap_cmim at a corner: capacitance per area in F/um2 and per perimeter in F/um."""
    area_f_um2: float
    perimeter_f_um: float


# Model cards

def read_cmim(card: str, corner: str, section: str = "cap_typ") -> Cmim:
    factors = block(corner, rf"\.LIB\s+{section}", r"\.ENDL", f"section {section}")
    model = re.search(r"^\s*\.model\s+cmim_core\s+C\s*\((.*?)\)", card, re.M | re.I)
    if model is None:
        raise CardError("no cmim_core model in the model file")
    if not re.search(r"\bCJ\s*=\s*cap_carea\b", model.group(1), re.I):
        raise CardError("cmim_core: CJ is not cap_carea")
    perimeter = re.search(rf"\bCJSW\s*=\s*({NUMBER})(?=[\s)]|$)", model.group(1), re.I)
    if perimeter is None:
        raise CardError("cmim_core has no number for CJSW")
    # Areas and perimeters are in um, as the subcircuit divides l and w by sf = 1e-6
    return Cmim(area_f_um2=number(value(factors, "cap_carea", section), "cap_carea", section),
                perimeter_f_um=float(perimeter.group(1)))


def kit_cards(res: str = "typ", cap: str = "typ"):
    text = model_files(("resistors_mod.lib", "cornerRES.lib", "capacitors_mod.lib", "cornerCAP.lib"))
    return (read_rppd(text["resistors_mod.lib"], text["cornerRES.lib"], f"res_{res}"),
            read_cmim(text["capacitors_mod.lib"], text["cornerCAP.lib"], f"cap_{cap}"))


# Formulas

def cmim_farad(card: Cmim, side_um: float, units: int = 1) -> float:
    if side_um <= 0 or units < 1:
        raise ValueError(f"{units} cap_cmim units of {side_um} um")
    return units * (card.area_f_um2 * side_um ** 2 + card.perimeter_f_um * 4 * side_um)


def converter_current(voltage_v: float, resistance_ohm: float) -> float:
    return voltage_v / resistance_ohm


def step_charge(current_a: float, period_s: float) -> float:
    return current_a * period_s


def output_step(charge_c: float, feedback_f: float) -> float:
    """The integrator's output rises by this when the reference draws the charge from SUM."""
    return charge_c / feedback_f


def latch_time_constant(capacitance_f: float, transconductance_s: float) -> float:
    return capacitance_f / transconductance_s


def tracking_error(current_a: float, feedback_f: float, input_gm_s: float, miller_f: float) -> float:
    """Summing node's offset while the output ramps at current / C_f, for a unity-gain
    frequency of gm1 / Cc."""
    return current_a * miller_f / (feedback_f * input_gm_s)


def slew_rate(tail_a: float, miller_f: float) -> float:
    return tail_a / miller_f


def output_stage_excursion(current_a: float, output_gm_s: float, miller_f: float, gate_f: float) -> float:
    """Summing node's fall at a current step before the first stage responds. C_f and Cc pass the
    step to the output device's gate, which follows OUT by Cc / (Cc + C_gate); OUT and SUM
    fall until the output device carries the step."""
    return current_a * (miller_f + gate_f) / (output_gm_s * miller_f)


def ratio(hand: float, simulated: float) -> float:
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated == 0:
        raise ValueError(f"no ratio of {hand} to {simulated}")
    return hand / simulated


def agrees(hand: float, simulated: float, tolerance: float) -> bool:
    """Within a relative tolerance of the simulated figure, sign included."""
    return abs(ratio(hand, simulated) - 1) <= tolerance


def within_factor(hand: float, simulated: float, factor: float) -> bool:
    found = ratio(hand, simulated)
    return found > 0 and 1 / factor <= found <= factor


# Hand figures

def hand_figures(sizes: dict, rppd: Rppd, cmim: Cmim) -> dict:
    resistance = int(sizes["r_units"]) * rppd.ohm(sizes["r_unit_l"], RPPD_W)
    switched = REFERENCE_RATIO * converter_current(bench.VREF_V, resistance)
    charge = step_charge(switched, bench.CLOCK_NS * 1e-9)
    feedback = cmim_farad(cmim, sizes["feedback_side"], int(sizes["feedback_units"]))
    return {"resistance_ohm": resistance, "i_in_a": converter_current(bench.code_voltage(CODE), resistance),
            "i_sw_a": switched, "charge_c": charge, "feedback_f": feedback,
            "output_step_v": output_step(charge, feedback),
            "miller_f": cmim_farad(cmim, sizes["small_cap_side"], int(sizes["int_cc_units"]))}


# Decks

def tt_header() -> Path:
    """The kit's typical models at 27 C and 3.3 V, as signoff's header gives them at tt."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "header.spice"
    path.write_text("\n".join(kit_models("tt") + (".temp 27", f".param vdd={VDD_V}")) + "\n")
    return path


def _deck(title: str, circuit: str, control: str) -> str:
    return f"""{title}
.include {tt_header()}
.include {NETLIST}
Vdd vdd 0 dc {{vdd}}
Vbias bias 0 dc {{vdd}}
Ibias bias vbn dc {bench.IBIAS_UA}u
{circuit.strip()}
.control
set numdgt=10
{control.strip()}
.endc
.end
"""


def _simulate(folder: Path, name: str, circuit: str, control: str, names) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return read(run_deck(folder, name, _deck(f"Converter hand {name}", circuit, control)), names)


def converter_point(folder: Path) -> dict:
    """vi_converter at the code's VIN into V_CM, as bench_converters holds it."""
    circuit = f"""
{bench.BIAS}
Vin vin 0 dc {bench.code_voltage(CODE)}
Esum sum 0 vcm 0 1
Xvi vdd 0 vin vbn vbp sum vi_converter
"""
    control = "op\nlet i_in = i(esum)\nprint i_in"
    return _simulate(folder, "converter", circuit, control, ["i_in"])


def _device(instance: str, kind: str, quantity: str) -> str:
    return f"@n.{instance}.nsg13_hv_{kind}[{quantity}]"


def integrator_point(folder: Path) -> dict:
    """The integrator amplifier with its reset switch closed, as it sits between steps."""
    circuit = f"""
{bench.BIAS}
Xint vdd 0 vcm vbn vdd sum out integrator
"""
    quantities = {"gm1": _device("xint.xmi1", "nmos", "gm"), "half_tail": _device("xint.xmi1", "nmos", "ids"),
                  "gm2": _device("xint.xmo", "pmos", "gm"), "gate2": _device("xint.xmo", "pmos", "cgg")}
    control = "op\n" + "\n".join(f"let {name} = {value}\nprint {name}" for name, value in quantities.items())
    return _simulate(folder, "integrator", circuit, control, list(quantities))


# The latch's devices on QP: gates, and drains whose gates swing opposite (on QN)
QP_GATES = (("xmln1", "nmos"), ("xmlp1", "pmos"), ("xmspp", "pmos"), ("xmspn", "nmos"))
QP_DRAINS = (("xmln2", "nmos"), ("xmlp2", "pmos"))


def latch_point(folder: Path) -> dict:
    """The comparator with both inputs at one voltage and CLK low: the latch rests at its
    metastable point, QP equal to QN."""
    circuit = f"""
{bench.BIAS}
Vclk clk 0 dc 0
Vinp inp 0 dc {bench.COMPARATOR_INPUT_V}
Vinm inm 0 dc {bench.COMPARATOR_INPUT_V}
Xcmp vdd 0 inp inm vbp clk dec comparator
"""
    quantities = {"qp": "v(xcmp.qp)", "qn": "v(xcmp.qn)",
                  "gm_n": _device("xcmp.xmln2", "nmos", "gm"), "gm_p": _device("xcmp.xmlp2", "pmos", "gm")}
    gates = " + ".join(_device(f"xcmp.{name}", kind, "cgg") for name, kind in QP_GATES)
    drains = " + ".join(f"{_device(f'xcmp.{name}', kind, 'cdd')} + {_device(f'xcmp.{name}', kind, 'cdg')}"
                        f" + {_device(f'xcmp.{name}', kind, 'cjd')}" for name, kind in QP_DRAINS)
    # The precharge device's gate sits on CLKB, so only its junction and overlap count
    precharge = f"{_device('xcmp.xmpqp', 'pmos', 'cjd')} + {_device('xcmp.xmpqp', 'pmos', 'lp_cgovd')}"
    quantities["c_qp"] = f"{gates} + {drains} + {precharge}"
    control = "op\n" + "\n".join(f"let {name} = {value}\nprint {name}" for name, value in quantities.items())
    found = _simulate(folder, "latch", circuit, control, list(quantities))
    if abs(found["qp"] - found["qn"]) > 1e-3:
        raise BenchError(f"the latch did not rest at its metastable point: QP {found['qp']:.4f} V, "
                         f"QN {found['qn']:.4f} V")
    return found


def run_bench(name: str, folder: Path) -> dict:
    """A bench of bench.py run as signoff runs it, at tt; its printed figures."""
    environment = dict(os.environ, SIGNOFF_HEADER=str(tt_header()), SIGNOFF_NETLIST=str(NETLIST),
                       SIGNOFF_VDD=str(VDD_V), SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, "-m", "blocks.converter.bench", name], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"bench {name} failed: {run.stderr.strip() or run.stdout.strip()}")
    names = re.findall(r"^(\w+) = ", run.stdout, re.M)
    if not names:
        raise BenchError(f"bench {name} printed no figures")
    return read(run.stdout, names)


def step_waveform(folder: Path, code: int = CODE) -> dict:
    """From the step bench's waveform at a code with one reference step: the output's rise over
    the charge window less the input current's ramp, and the summing node's offset late in the
    step against its offset just before it."""
    chosen = bench.reference_clocks(code)
    if len(chosen) != 1:
        raise BenchError(f"code {code} has {len(chosen)} reference steps, not one")
    table = table_in(folder, f"step_{code}.txt", ["time", "v(out)", "v(sum)", "v(vcm)"])
    clock = bench.CLOCK_NS * 1e-9
    start = (bench.RESET_CLOCKS + chosen[0]) * clock
    before, window = bench.CHARGE_BEFORE_NS * 1e-9, bench.CHARGE_WINDOW_NS * 1e-9

    def at(instant, values):
        if not table["time"][0] <= instant <= table["time"][-1]:
            raise BenchError(f"the step table does not reach {instant:g} s")
        return float(np.interp(instant, table["time"], values))

    out, offset = table["v(out)"], table["v(sum)"] - table["v(vcm)"]
    # The clock before the step holds the input current alone
    ramp = (at(start - before, out) - at(start - before - clock, out)) / clock
    rise = at(start - before + window, out) - at(start - before, out) - ramp * window
    late = [at(start + clock * share, offset) for share in (0.8, 0.85, 0.9, 0.95)]
    return {"output_step_v": rise, "tracking_v": at(start - before, offset) - float(np.mean(late))}


# Report

def comparisons(folder: Path = FOLDER) -> list:
    """Rows of figure, hand value, simulated value, unit scale, unit and the deck of each."""
    sizes = design_sizes()
    rppd, cmim = kit_cards()
    hand = hand_figures(sizes, rppd, cmim)
    converter = converter_point(folder / "converter")
    step = run_bench("step", folder / "step")
    waveform = step_waveform(folder / "step")
    comparator = run_bench("comparator", folder / "comparator")
    latch = latch_point(folder / "latch")
    amplifier = integrator_point(folder / "integrator")

    gm_latch = latch["gm_n"] + latch["gm_p"]
    switched_net = hand["i_sw_a"] - hand["i_in_a"]
    return [
        ("I_IN at code 512", hand["i_in_a"], converter["i_in"], 1e6, "uA", "converter/converter.sp, .op"),
        ("Reference step charge", hand["charge_c"], step["charge_512_pc"] * 1e-12, 1e12, "pC",
         "bench step, charge_512_pc"),
        ("Integrator output step", hand["output_step_v"], waveform["output_step_v"], 1, "V",
         "bench step, step_512.txt"),
        ("Latch tau, C / (gm_n + gm_p)", latch_time_constant(latch["c_qp"], gm_latch),
         comparator["time_constant_ns"] * 1e-9, 1e9, "ns", "latch/latch.sp .op; bench comparator"),
        ("Latch tau, C / gm_p", latch_time_constant(latch["c_qp"], latch["gm_p"]),
         comparator["time_constant_ns"] * 1e-9, 1e9, "ns", "latch/latch.sp .op; bench comparator"),
        ("Summing node peak, output stage", output_stage_excursion(hand["i_sw_a"], amplifier["gm2"],
                                                                    hand["miller_f"], amplifier["gate2"]),
         step["excursion_mv"] * 1e-3, 1e3, "mV", "integrator/integrator.sp .op; bench step, excursion_mv"),
        ("Summing node tracking, gm1 / Cc", tracking_error(switched_net, hand["feedback_f"], amplifier["gm1"],
                                                           hand["miller_f"]),
         waveform["tracking_v"], 1e3, "mV", "integrator/integrator.sp .op; bench step, step_512.txt"),
        ("Integrator slew rate over the ramp I_SW / C_f",
         slew_rate(2 * amplifier["half_tail"], hand["miller_f"]) / (hand["i_sw_a"] / hand["feedback_f"]),
         None, 1, "", "integrator/integrator.sp .op"),
    ]


def main(argv=None) -> int:
    try:
        rows = comparisons()
    except (BenchError, CardError, ValueError, OSError) as error:
        print(f"converter hand: {error}", file=sys.stderr)
        return 1
    print(f"Converter hand figures at tt, decks in {FOLDER.relative_to(ROOT)}")
    print(f"{'figure':<48} {'hand':>10} {'simulated':>10} {'ratio':>7} {'unit':<4} deck")
    for figure, hand, simulated, scale, unit, deck in rows:
        shown = f"{simulated * scale:10.4g} {ratio(hand, simulated):7.3f}" if simulated is not None else " " * 18
        print(f"{figure:<48} {hand * scale:10.4g} {shown} {unit:<4} {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
