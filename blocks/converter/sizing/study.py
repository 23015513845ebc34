"""Converter study: the integrator's output stage and first stage, the converter amplifier's load
and the mirror regulators, at the three corners, for the least current that meets the rows."""

import tomllib
from pathlib import Path

from porcell.sizing import Deck, Limit, Parameter, Study, kit_models

from blocks.converter import bench
from blocks.converter.circuit import spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

VARIED = ("w_int_sink", "w_int_tail", "w_iout", "w_aload", "w_pregulator")
DC_FIGURES = ("vi_nonlinearity_lsb", "supply_ua", "i_sw_ua")
STEP_FIGURES = ("excursion_mv", "charge_change_pct")
CORNERS = (("tt", ("tt",), 27, 3.3), ("slow_cold", ("ss", "wcs", "wcs", "wcs"), 0, 3.0),
           ("fast_hot", ("ff", "bcs", "bcs", "bcs"), 105, 3.6))


def _sized():
    with open(HERE / "sizes.toml", "rb") as stream:
        sizes = tomllib.load(stream)["parameters"]
    start = {name: sizes[name] for name in VARIED}
    sizes.update({name: "{" + name + "}" for name in VARIED})
    return start, sizes


def _head(title):
    start, sizes = _sized()
    return [f"* Converter {title}, written by blocks/converter/sizing/study.py",
            *[f".param {name} = {value}" for name, value in start.items()],
            ".param vdd = 3.3", spice(sizes),
            "Vdd vdd 0 {vdd}", "Vbias bias 0 {vdd}", f"Ibias bias vbn {bench.IBIAS_UA}u",
            f"Vref vref 0 {bench.VREF_V}", bench.BIAS]


def dc_deck():
    """The converters' transfer into V_CM, and the current of every cell but the comparator at
    mid-scale with the integrator in reset."""
    first, last = bench.code_voltage(bench.FIRST_CODE), bench.code_voltage(bench.LAST_CODE)
    step = bench.code_voltage(bench.SWEEP_STEP_CODES)
    lines = _head("DC transfer and current") + [
        f"Vin vin 0 {bench.code_voltage(bench.CODES // 2)}",
        "Esum sum 0 vcm 0 1", "Eisw isw 0 vcm 0 1",
        "Xvi vdd 0 vin vbn vbp sum vi_converter", "Xref vdd 0 vref vbn vbp isw ref_converter",
        "Vreset reset 0 {vdd}", "Xint vdd 0 vcm vbn reset vcm out integrator",
        # I_SW shows an operating point with every branch on; the supply current alone would
        # reward one with a branch off
        ".control", "op", "let supply_ua = -1e6 * i(vdd)", "let i_sw_ua = -1e6 * i(eisw)",
        "print supply_ua i_sw_ua",
        f"dc vin {first} {last} {step}",
        "let current = i(esum)", "let points = length(current)",
        # The line rises by one LSB a code; the sweep steps by SWEEP_STEP_CODES codes
        "let rise = (current[points - 1] - current[0]) / (points - 1)",
        "let line = current[0] + rise * (v(vin) - v(vin)[0]) / (v(vin)[1] - v(vin)[0])",
        f"let vi_nonlinearity_lsb = {bench.SWEEP_STEP_CODES} * maximum(abs(current - line)) / rise",
        "print vi_nonlinearity_lsb", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck():
    """The step bench's circuit at codes 16 and 1008 side by side, each with its own bias: the
    summing node's excursion from V_CM and the change of the steps' mean charge between the codes."""
    stop = (bench.RESET_CLOCKS + bench.STEP_CLOCKS) * bench.CLOCK_NS
    lines = _head("reference steps at codes 16 and 1008")[:-1]
    lines += [".subckt harness vdd vin ref refb reset bias", f"Ibias bias vbn {bench.IBIAS_UA}u", bench.BIAS,
              f"Vref vref 0 {bench.VREF_V}",
              "Xvi vdd 0 vin vbn vbp sum vi_converter", "Xref vdd 0 vref vbn vbp isw ref_converter",
              "Vsense sum switched dc 0", "Xsw 0 ref refb isw switched dummy ref_switch",
              "Xint vdd 0 vcm vbn reset sum out integrator", ".ends",
              bench._clock_and_reset("{vdd}").splitlines()[1]]
    control = [f"tran 0.1n {stop}n 0 {bench.MAX_STEP_NS}n"]
    for code in (bench.FIRST_CODE, bench.LAST_CODE):
        pattern = bench._pattern(bench.reference_clocks(code), "{vdd}", bench.STEP_CLOCKS)
        lines += [f"Vin{code} vin{code} 0 {bench.code_voltage(code)}",
                  f"Von{code} ref{code} 0 pwl({pattern})",
                  f"Voff{code} refb{code} 0 pwl({bench._inverse(pattern, '{vdd}')})",
                  f"X{code} vdd vin{code} ref{code} refb{code} reset bias harness"]
        # Each step's charge, counted as the bench counts it, and their mean
        chosen = bench.reference_clocks(code)
        for number, clock in enumerate(chosen):
            start = (bench.RESET_CLOCKS + clock) * bench.CLOCK_NS - bench.CHARGE_BEFORE_NS
            control.append(f"meas tran charge{code}_{number} integ i(v.x{code}.vsense) from={start}n "
                           f"to={start + bench.CHARGE_WINDOW_NS}n")
        total = " + ".join(f"charge{code}_{number}" for number in range(len(chosen)))
        control += [f"let charge{code} = ({total}) / {len(chosen)}",
                    f"let distance{code} = abs(v(x{code}.sum) - v(x{code}.vcm))"]
    control += [f"let excursion_mv = 1000 * max(maximum(distance{bench.FIRST_CODE}), maximum(distance{bench.LAST_CODE}))",
                f"let charge_change_pct = 100 * (charge{bench.LAST_CODE} - charge{bench.FIRST_CODE}) / charge{bench.FIRST_CODE}",
                "print excursion_mv charge_change_pct"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


FOLDER = ROOT / "build" / "sizing"
FOLDER.mkdir(parents=True, exist_ok=True)
DC_NETLIST = FOLDER / "converter_dc.sp"
STEP_NETLIST = FOLDER / "converter_step.sp"
DC_NETLIST.write_text(dc_deck())
STEP_NETLIST.write_text(step_deck())


def objective(figures):
    # The largest current of the three corners
    return max(values["supply_ua"] for values in figures.values() if "supply_ua" in values)


decks = []
for corner, models, temp, vdd in CORNERS:
    lines = kit_models(*models) + (f".temp {temp}",)
    decks.append(Deck(f"dc_{corner}", DC_NETLIST, DC_FIGURES, lines, {"vdd": vdd}))
    decks.append(Deck(f"step_{corner}", STEP_NETLIST, STEP_FIGURES, lines, {"vdd": vdd}))

# The limits sit at or inside the rows' own. A step's charge that changes by 0.02% from code 16 to
# code 1008 bends the count by about 0.05 LSB, the row summing_node_charge, and the plan asks the
# five codes' charges to agree within 0.02% ("Design review of the first plan", DR-6). I_SW lies
# within 18.3 to 21.9 uA over the corners. The current is the objective. With a sink of 0.45 um
# and a tail of 0.6 um the summing node moved 331 mV at fast_hot and the clocks bench's loop
# stopped there with a timestep too small; no deck here shows that, so the ranges start above
# those sizes.
study = Study(
    name="converter",
    parameters=(Parameter("w_int_sink", 0.6, 1.2, step=0.05), Parameter("w_int_tail", 0.8, 2.0, step=0.05),
                Parameter("w_iout", 8.0, 40.0, step=0.5), Parameter("w_aload", 4.0, 20.0, step=0.5),
                Parameter("w_pregulator", 10.0, 80.0, step=1.0)),
    decks=tuple(decks),
    objective=objective,
    limits=(Limit("vi_nonlinearity_lsb", high=0.2, weight=1000.0), Limit("excursion_mv", high=250, weight=10.0),
            Limit("charge_change_pct", low=-0.02, high=0.02, weight=100000.0),
            Limit("i_sw_ua", low=17.0, high=23.0, weight=1000.0)),
)
