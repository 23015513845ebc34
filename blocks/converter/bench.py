"""Converter cell benches run by signoff as commands: converters, step, comparator and clocks."""

import re
import sys
from pathlib import Path

import numpy as np

from blocks.converter.circuit import REFERENCE_RATIO, RPPD_W
from blocks.converter.make_sch import sizes as design_sizes
from porcell.bench import main as bench_main
from porcell.bench import TABLE_SETTINGS, BenchError, BenchRun, run_deck, signoff_number
from porcell.figures import read

ROOT = Path(__file__).resolve().parents[2]

# The loop's timing and the ideal bench inputs
CLOCK_NS = 50
EDGE_NS = 1
VREF_V = 1.2
IBIAS_UA = 0.89
CODES = 1024
FIRST_CODE, LAST_CODE = 16, 1008
SWEEP_STEP_CODES = 8


# Integrator: reset for two clocks, then the clocks that a step bench or the loop runs
RESET_CLOCKS = 2
STEP_CLOCKS = 16
STEP_CODES = (16, 256, 512, 768, 1008)
# The plan's window: reset at V_CM, the threshold 0.4 V under it, a reference step of about 0.5 V
RESET_LEVEL_STEPS = 0.8
LOOP_CLOCKS = 64
LOOP_CODE = 1008
# A step's charge is counted from 5 ns before it to the end of the clock after it
CHARGE_BEFORE_NS = 5
CHARGE_WINDOW_NS = 2 * CLOCK_NS
# Steps of at most 0.25 ns: at tt, steps of 0.5, 0.25 and 0.125 ns moved each step's charge by
# about 0.1% and gave a charge nonlinearity of 0.022, 0.007 and 0.004 LSB. The loop's extremes
# need less, but with steps of up to 1 ns one sizing's loop stopped at fast_hot with a timestep
# too small, where 0.5 ns ran.
MAX_STEP_NS = 0.25
LOOP_MAX_STEP_NS = 0.5

# The integrator amplifier's swing: the output range over which its gain stays at 40 dB or more
SWING_GAIN = 100
SWING_SPAN_MV = 10
SWING_STEP_UV = 10

# Comparator: overdrives in clock order, alternating so that the hold latch flips at each one.
# The first clock only sets the latch against the first measured decision.
COMPARATOR_INPUT_V = 1.1
PRESET_MV = -10
OVERDRIVES_MV = (1, -1, 1, -1, 10, -10)
SETTLED_SHARE = 0.9

OPERATING_POINT = "op"


class Run(BenchRun):
    """One invocation's folder, with the corner's header, netlist and supply from signoff."""

    def __init__(self, bench: str):
        super().__init__(ROOT, "converter", bench)
        self.vdd = signoff_number("SIGNOFF_VDD")

    def simulate(self, name: str, circuit: str, control: str) -> str:
        deck = f"""Converter {name} run
.include {self.header}
.include {self.netlist}

* Supply, the bandgap's bias current and its reference, ideal
Vdd vdd 0 dc {{vdd}}
Vbias bias 0 dc {{vdd}}
Ibias bias vbn dc {IBIAS_UA}u
Vref vref 0 dc {VREF_V}

{circuit.strip()}

.control
{TABLE_SETTINGS}
{control.strip()}
.endc
.end
"""
        return run_deck(self.folder, name, deck)


# Plain computations

def code_voltage(code: float) -> float:
    return VREF_V * code / CODES


def endpoint_nonlinearity(codes, currents) -> float:
    """Largest distance of the currents from the line through the first and last, in LSB: the
    line's rise for one code."""
    codes, currents = _series(codes, currents, "nonlinearity")
    lsb = (currents[-1] - currents[0]) / (codes[-1] - codes[0])
    if not lsb > 0:
        raise BenchError("nonlinearity: the current does not rise from the first code to the last")
    line = currents[0] + lsb * (codes - codes[0])
    return float(np.max(np.abs(currents - line)) / lsb)


def _series(first, second, what, least: int = 3, sweep: str = "the sweep"):
    """Two equal series of finite values, the first rising steadily over at least `least` points."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise BenchError(f"{what}: the two series differ in shape")
    if len(first) < least:
        raise BenchError(f"{what}: fewer than {['no', 'one', 'two', 'three'][least]} points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise BenchError(f"{what}: a value is not finite")
    if not np.all(np.diff(first) > 0):
        raise BenchError(f"{what}: {sweep} does not rise steadily")
    return first, second


def reference_clocks(code: int, clocks: int = STEP_CLOCKS, first: int = 2) -> list:
    """The clocks with the reference in, as an ideal loop at the code would give them, with
    the first forced at clock first, so that even code 16 has one step to measure. The level
    is in reference steps above the threshold, sampled half a clock before each decision."""
    if not 0 < code < CODES:
        raise BenchError(f"code {code} is outside 1 to {CODES - 1}")
    level, chosen = RESET_LEVEL_STEPS, []
    # The last clock has none, so that a sample follows every step
    for clock in range(clocks - 1):
        previous = clock - 1 in chosen
        if clock == first or (clock > first and level < 0 and not previous):
            chosen.append(clock)
            level += 1
        level -= code / (REFERENCE_RATIO * CODES)
    return chosen


def charge_inl(codes, steps) -> float:
    """The count's end-point nonlinearity, in LSB, that a reference step charge varying with the
    code would give: the count goes as the code over the step's charge."""
    codes, steps = _series(codes, steps, "charge nonlinearity")
    if not np.all(steps > 0):
        raise BenchError("charge nonlinearity: a step is not positive")
    counts = codes * np.mean(steps) / steps
    line = counts[0] + (counts[-1] - counts[0]) * (codes - codes[0]) / (codes[-1] - codes[0])
    return float(np.max(np.abs(counts - line)))


def swing(inputs, outputs, gain: float = SWING_GAIN) -> tuple:
    """Lowest and highest output over which the gain from the input stays at least gain; the
    amplifier inverts or not, either way."""
    inputs, outputs = _series(inputs, outputs, "swing")
    slopes = np.abs(np.diff(outputs) / np.diff(inputs))
    middle = (outputs[1:] + outputs[:-1]) / 2
    high = middle[slopes >= gain]
    if len(high) == 0:
        raise BenchError(f"swing: the gain never reaches {gain:g}")
    return float(np.min(high)), float(np.max(high))


def crossing(times, values, level: float, after: float, rising: bool) -> float:
    """The first time after `after` at which values cross level in the given sense."""
    times, values = _waveform(times, values, "crossing")
    for index in range(len(times) - 1):
        if times[index + 1] <= after:
            continue
        one, two = values[index], values[index + 1]
        if (rising and one < level <= two) or (not rising and one > level >= two):
            found = float(times[index] + (level - one) * (times[index + 1] - times[index]) / (two - one))
            if found > after:
                return found
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def _waveform(times, values, what):
    return _series(times, values, what, least=2, sweep="the time")


def decision_times(times, clock, decision, vdd: float, overdrives_mv=OVERDRIVES_MV, after: float = 0.0) -> list:
    """Time from each falling clock edge to the decision settled within 10% of its rail, in ns,
    in the order of the overdrives. A positive overdrive must set the decision high; a decision
    of the wrong sense fails."""
    _waveform(times, clock, "decision times")
    times, decision = _waveform(times, decision, "decision times")
    clock = np.asarray(clock, dtype=float)
    found = []
    for overdrive in overdrives_mv:
        edge = crossing(times, clock, vdd / 2, after, rising=False)
        rising = overdrive > 0
        level = vdd * SETTLED_SHARE if rising else vdd * (1 - SETTLED_SHARE)
        settled = crossing(times, decision, level, edge, rising)
        next_edge = crossing(times, clock, vdd / 2, edge, rising=True)
        # The flip-flop samples the decision on the next rising edge
        if settled > next_edge:
            raise BenchError(f"the decision for {overdrive} mV settled after the next rising edge")
        found.append((settled - edge) * 1e9)
        after = next_edge
    return found


def latch_time_constant_ns(small_ns: float, large_ns: float, small_mv: float, large_mv: float) -> float:
    """The latch's regeneration time constant from the decision times at two overdrives."""
    if not 0 < small_mv < large_mv:
        raise BenchError("time constant: the overdrives must be positive and the first the smaller")
    if not (np.isfinite(small_ns) and np.isfinite(large_ns)):
        raise BenchError("time constant: a decision time is not finite")
    if not small_ns > large_ns:
        raise BenchError("time constant: the smaller overdrive did not take longer to decide")
    return float((small_ns - large_ns) / np.log(large_mv / small_mv))


# Benches

BIAS = "Xbias vdd 0 vbn vbp vcm vth dummy vcm_bias"


def resistor_string() -> str:
    """An rppd string of the converter's units from VIN to ground, through a sense source."""
    sizes = design_sizes()
    units = int(sizes["r_units"])
    nets = ["rin"] + [f"r{index}" for index in range(1, units)] + ["0"]
    lines = ["Vresistor vin rin dc 0"]
    lines += [f"Xresistor{index} {nets[index]} {nets[index + 1]} 0 rppd w={RPPD_W}u l={sizes['r_unit_l']}u b=0 m=1"
              for index in range(units)]
    return "\n".join(lines)


def converters_control(first: float, last: float, step: float) -> str:
    return f"""
{OPERATING_POINT}
let i_sw = -i(eisw)
let i_ref = @n.xref.xmf.nsg13_hv_nmos[ids]
print i_sw i_ref
let vi_ua = -1e6 * i(vddvi)
let ref_ua = -1e6 * i(vddref)
let bias_ua = -1e6 * i(vddbias)
let integrator_ua = -1e6 * i(vddint)
let comparator_ua = -1e6 * i(vddcmp)
print vi_ua ref_ua bias_ua integrator_ua comparator_ua
let vcm_v = v(vcm)
let vth_v = v(vth)
print vcm_v vth_v
dc vin {first} {last} {step}
wrdata converters.txt v(vin) i(esum) i(vresistor)
"""


def bench_converters(run: Run) -> dict:
    """I_IN against VIN over the specified codes into V_CM, I_SW and I_REF at the operating
    point, and each cell's supply current there at mid-scale, the integrator in reset."""
    circuit = f"""
Vddbias vddbias 0 dc {{vdd}}
Vddvi vddvi 0 dc {{vdd}}
Vddref vddref 0 dc {{vdd}}
Vddint vddint 0 dc {{vdd}}
Vddcmp vddcmp 0 dc {{vdd}}
Xbias vddbias 0 vbn vbp vcm vth dummy vcm_bias
* The integrator in reset and the comparator decided, for their standing currents. With its
* clock high the comparator's hold latch has a balanced solution at DC that draws a crowbar
* current through both of its gates.
Vreset reset 0 dc {{vdd}}
Xint vddint 0 vcm vbn reset integrated integrated integrator
Vclk clk 0 dc 0
Xcmp vddcmp 0 vth integrated vbp clk decision comparator
* Both outputs held at V_CM, as the integrator and the dummy node hold them
Vin vin 0 dc {code_voltage(CODES // 2)}
Esum sum 0 vcm 0 1
Eisw isw 0 vcm 0 1
Xvi vddvi 0 vin vbn vbp sum vi_converter
Xref vddref 0 vref vbn vbp isw ref_converter
* The converter's resistor alone, driven from VIN: what the rppd card's own terms bend
{resistor_string()}
"""
    first, last = code_voltage(FIRST_CODE), code_voltage(LAST_CODE)
    log = run.simulate("converters", circuit, converters_control(first, last, code_voltage(SWEEP_STEP_CODES)))
    values = read(log, ["i_sw", "i_ref", "vi_ua", "ref_ua", "bias_ua", "integrator_ua", "comparator_ua",
                        "vcm_v", "vth_v"])
    table = run.table("converters.txt", ["v(vin)", "i(esum)", "i(vresistor)"])
    codes = table["v(vin)"] * CODES / VREF_V
    currents = table["i(esum)"]
    if len(codes) != (LAST_CODE - FIRST_CODE) // SWEEP_STEP_CODES + 1:
        raise BenchError(f"the sweep has {len(codes)} points")
    if not values["i_ref"] > 0:
        raise BenchError(f"I_REF is {values['i_ref']}")
    return {"vi_nonlinearity_lsb": endpoint_nonlinearity(codes, currents),
            "resistor_nonlinearity_lsb": endpoint_nonlinearity(codes, table["i(vresistor)"]),
            "i_in_fs_ua": float(1e6 * (currents[-1] - currents[0]) / (codes[-1] - codes[0]) * CODES),
            "i_ref_ua": 1e6 * values["i_ref"], "i_sw_ua": 1e6 * values["i_sw"],
            "ref_ratio": values["i_sw"] / values["i_ref"],
            "vi_converter_ua": values["vi_ua"], "ref_converter_ua": values["ref_ua"],
            "vcm_bias_ua": values["bias_ua"], "integrator_ua": values["integrator_ua"],
            "comparator_ua": values["comparator_ua"], "vcm_v": values["vcm_v"],
            "threshold_below_vcm_v": values["vcm_v"] - values["vth_v"]}


def _pattern(chosen, high: str, clocks: int) -> str:
    """PWL points of a steering gate that is high in the chosen clocks, counted after the reset;
    high is a number or a parameter in braces."""
    points = ["0 0"]
    for clock in chosen:
        start = (RESET_CLOCKS + clock) * CLOCK_NS
        points += [f"{start}n 0", f"{start + EDGE_NS}n {high}",
                   f"{start + CLOCK_NS}n {high}", f"{start + CLOCK_NS + EDGE_NS}n 0"]
    points.append(f"{(RESET_CLOCKS + clocks + 1) * CLOCK_NS}n 0")
    return " ".join(points)


def _inverse(pattern: str, high: str) -> str:
    pairs = pattern.split()
    return " ".join(f"{time} {high if level == '0' else 0}" for time, level in zip(pairs[::2], pairs[1::2]))


def _clock_and_reset(vdd: str) -> str:
    half = CLOCK_NS / 2 - EDGE_NS
    reset_end = RESET_CLOCKS * CLOCK_NS
    return f"""Vclk clk 0 pulse(0 {vdd} 0 {EDGE_NS}n {EDGE_NS}n {half:g}n {CLOCK_NS}n)
Vreset reset 0 pwl(0 {vdd} {reset_end - EDGE_NS}n {vdd} {reset_end}n 0)"""


def step_circuit(code: int, vdd: str) -> str:
    pattern = _pattern(reference_clocks(code), vdd, STEP_CLOCKS)
    return f"""
{BIAS}
Vin vin 0 dc {code_voltage(code)}
{_clock_and_reset(vdd)}
Vref_on ref 0 pwl({pattern})
Vref_off refb 0 pwl({_inverse(pattern, vdd)})
Xvi vdd 0 vin vbn vbp sum vi_converter
Xref vdd 0 vref vbn vbp isw ref_converter
* The current that the steering pair draws from the summing node
Vsense sum switched dc 0
Xsw 0 ref refb isw switched dummy ref_switch
Xint vdd 0 vcm vbn reset sum out integrator
"""


def step_control(name: str, chosen) -> str:
    """Each step's charge: the current drawn from the summing node from just before the step
    to the end of the clock after it, which holds the switch's turning off and the settling."""
    stop = (RESET_CLOCKS + STEP_CLOCKS) * CLOCK_NS
    lines = [f"tran 0.1n {stop}n 0 {MAX_STEP_NS}n"]
    for number, clock in enumerate(chosen):
        start = (RESET_CLOCKS + clock) * CLOCK_NS - CHARGE_BEFORE_NS
        lines += [f"meas tran drawn{number} integ i(vsense) from={start}n to={start + CHARGE_WINDOW_NS}n",
                  f"let charge{number} = drawn{number}", f"print charge{number}"]
    lines.append(f"wrdata {name}.txt v(out) v(sum) v(vcm)")
    return "\n".join(lines)


def bench_step(run: Run) -> dict:
    """The charge of a reference step and the summing node's excursion at five codes, the
    reference switched by the bench in the clocks that an ideal loop would choose."""
    charges, excursions = [], []
    for code in STEP_CODES:
        name = f"step_{code}"
        chosen = reference_clocks(code)
        log = run.simulate(name, step_circuit(code, f"{run.vdd:g}"), step_control(name, chosen))
        found = read(log, [f"charge{number}" for number in range(len(chosen))])
        charges.append(np.mean(list(found.values())))
        table = run.table(f"{name}.txt", ["time", "v(out)", "v(sum)", "v(vcm)"])
        after = table["time"] > RESET_CLOCKS * CLOCK_NS * 1e-9
        excursions.append(np.max(np.abs(table["v(sum)"][after] - table["v(vcm)"][after])))
    figures = {f"charge_{code}_pc": 1e12 * charge for code, charge in zip(STEP_CODES, charges)}
    figures.update({"charge_inl_lsb": charge_inl(STEP_CODES, charges),
                    "charge_spread_pct": 100 * (max(charges) - min(charges)) / np.mean(charges),
                    "excursion_mv": 1e3 * max(excursions)})
    return figures


def comparator_circuit(vdd: float) -> str:
    # INM moves while the clock is high, the latch's reset phase
    levels = (PRESET_MV,) + OVERDRIVES_MV
    points = ["0", f"{COMPARATOR_INPUT_V - levels[0] * 1e-3:.6f}"]
    for index, overdrive in enumerate(levels[1:], start=1):
        start = index * CLOCK_NS + 2 * EDGE_NS
        previous = COMPARATOR_INPUT_V - levels[index - 1] * 1e-3
        points += [f"{start}n", f"{previous:.6f}", f"{start + EDGE_NS}n",
                   f"{COMPARATOR_INPUT_V - overdrive * 1e-3:.6f}"]
    return f"""
{BIAS}
Vclk clk 0 pulse(0 {vdd:g} 0 {EDGE_NS}n {EDGE_NS}n {CLOCK_NS / 2 - EDGE_NS:g}n {CLOCK_NS}n)
Vinp inp 0 dc {COMPARATOR_INPUT_V}
Vinm inm 0 pwl({' '.join(points)})
Xcmp vdd 0 inp inm vbp clk dec comparator
"""


def bench_comparator(run: Run) -> dict:
    """The decision time after each falling edge, for 1 mV and 10 mV of either sign."""
    stop = (len(OVERDRIVES_MV) + 2) * CLOCK_NS
    run.simulate("comparator", comparator_circuit(run.vdd),
                 f"tran 0.05n {stop}n 0 0.1n\nwrdata comparator.txt v(clk) v(dec)")
    table = run.table("comparator.txt", ["time", "v(clk)", "v(dec)"])
    after_preset = CLOCK_NS * 1e-9
    times = decision_times(table["time"], table["v(clk)"], table["v(dec)"], run.vdd, after=after_preset)
    small = [time for time, overdrive in zip(times, OVERDRIVES_MV) if abs(overdrive) == 1]
    large = [time for time, overdrive in zip(times, OVERDRIVES_MV) if abs(overdrive) == 10]
    return {"decision_ns": max(small), "decision_10mv_ns": max(large),
            "time_constant_ns": latch_time_constant_ns(max(small), max(large), 1, 10)}


FLIP_FLOP = """
* Bench flip-flop: D = DEC and not Q, sampled on the rising clock edge
Aread [dec clk] [dec_digital clk_digital] threshold
.model threshold adc_bridge(in_low={low} in_high={high})
Anot q_digital not_q_digital inverter
.model inverter d_inverter
Aand [dec_digital not_q_digital] d_digital and
.model and d_and
Aflop d_digital clk_digital nothing nothing q_digital q_bar_digital flop
.model flop d_dff(clk_delay=0.5n set_delay=0.5n reset_delay=0.5n)
Adrive [q_digital q_bar_digital] [ref refb] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
"""


def loop_circuit(code: int, vdd: float) -> str:
    return f"""
Vin vin 0 dc {code_voltage(code)}
{_clock_and_reset(f"{vdd:g}")}
Xdut vdd 0 vin vref ref refb reset clk vbn dec out sd_analog
{FLIP_FLOP.format(low=0.35 * vdd, high=0.65 * vdd, vdd=vdd)}
"""


def loop_control() -> str:
    stop = (RESET_CLOCKS + LOOP_CLOCKS) * CLOCK_NS
    start = RESET_CLOCKS * CLOCK_NS
    return f"""
tran 0.1n {stop}n 0 {LOOP_MAX_STEP_NS}n
rusage time
meas tran lowest min v(out) from={start}n to={stop}n
meas tran highest max v(out) from={start}n to={stop}n
meas tran supply avg i(vdd) from={start}n to={stop}n
let out_min = lowest
let out_max = highest
let supply_a = supply
print out_min out_max supply_a
wrdata loop.txt v(ref) v(out) v(xdut.sum) v(dec) v(clk)
"""


def swing_circuit() -> str:
    return f"""
{BIAS}
Voffset sum vcm dc 0
Xint vdd 0 vcm vbn 0 sum out integrator
"""


def bench_clocks(run: Run) -> dict:
    """64 clocks of the cells in a loop with the bench's flip-flop at code 1008: the cost per
    clock, the integrator's extremes and the cells' supply current; then the integrator
    amplifier's swing, in a second deck."""
    log = run.simulate("loop", loop_circuit(LOOP_CODE, run.vdd), loop_control())
    values = read(log, ["out_min", "out_max", "supply_a"])
    seconds = re.findall(r"^\s*Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not seconds:
        raise BenchError("ngspice printed no analysis time")
    table = run.table("loop.txt", ["time", "v(ref)"])
    span = SWING_SPAN_MV * 1e-3
    run.simulate("swing", swing_circuit(),
                 f"dc voffset {-span / 2} {span / 2} {SWING_STEP_UV * 1e-6}\nwrdata swing.txt v(out)")
    sweep = run.table("swing.txt", ["v-sweep", "v(out)"])
    low, high = swing(sweep["v-sweep"], sweep["v(out)"])
    instants = [(RESET_CLOCKS + clock + 0.5) * CLOCK_NS * 1e-9 for clock in range(LOOP_CLOCKS)]
    on = np.interp(instants, table["time"], table["v(ref)"]) > run.vdd / 2
    return {"seconds_per_clock": float(seconds[-1]) / (RESET_CLOCKS + LOOP_CLOCKS),
            "out_min_v": values["out_min"], "out_max_v": values["out_max"],
            "swing_low_v": low, "swing_high_v": high,
            "window_margin_mv": 1e3 * min(values["out_min"] - low, high - values["out_max"]),
            "cells_current_ua": -1e6 * values["supply_a"],
            "reference_clocks": int(np.sum(on))}


BENCHES = {"converters": bench_converters, "step": bench_step, "comparator": bench_comparator,
           "clocks": bench_clocks}


def main(argv) -> int:
    return bench_main("converter", BENCHES, Run, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
