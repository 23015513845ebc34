"""Bandgap benches run by signoff as commands: trimmed, supply_step, startup, startup_offset and loop."""

import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import sici

from porcell import trim
from porcell.bench import main as bench_main
# NGSPICE_ERROR, read_table and FigureError stay importable from here for the bandgap's studies and tests
from porcell.bench import (NGSPICE_ERROR, TABLE_SETTINGS, BenchError, BenchRun, read_table, run_deck,  # noqa: F401
                           signoff_number, table_in)
from porcell.figures import FigureError, read  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]

# The zero-TC output of the typical design, which every trim aims at
TARGET_VREF_V = 1.200

# Temperatures, in C
TRIM_TEMP_C = 27
SWEEP_FIRST_C = 0
SWEEP_LAST_C = 105
# VREF bows by under a millivolt over the range, so steps of 5 C find its box within 0.3%
SWEEP_STEP_C = 5
TEMPERATURE_SWEEP = f"dc temp {SWEEP_FIRST_C} {SWEEP_LAST_C} {SWEEP_STEP_C}"

# Supply rejection
AC_FIRST_HZ = 1
AC_LAST_HZ = 100e6
AC_POINTS_PER_DECADE = 20
HIGH_FREQUENCY_HZ = 10e6

# Supply step, kept inside the specified supply range
STEP_V = 0.1
STEP_EDGE_NS = 10
SUPPLY_MAX_V = 3.6
# After extraction VREF settles within 1 mV of its new value 2.2 to 2.8 us after a step and
# within 0.1 mV after 5.4 to 6.8 us (the bandgap's design note, "Supply rejection"), so a hold of
# 10 us shows it settled. Steps of up to 50 ns cost more Newton iterations than steps of up to
# 5 ns in a trial at tt that was not kept, because ngspice cut and retried them.
STEP_UP_US = 1
STEP_HOLD_US = 10
STEP_MAX_STEP_NS = 5
SETTLED_V = 1e-3

# Loop gain, opened where the second stage drives GATE
LOOP_FIRST_HZ = 1
LOOP_LAST_HZ = 1e9
LOOP_POINTS_PER_DECADE = 40

# The benches find their devices among these by kind and connections
KIT_MOSFETS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Start-up
SETTLE_BAND = 0.005
FINAL_VREF_V = (1.15, 1.25)
# The rows allow 20 us to settle; 5 us more, two periods of the loop's slowest ringing, show VREF
# staying in its band
AFTER_RAMP_US = 25
# Time steps of at most a thousandth of the ramp, and of at most 20 ns in a fast ramp, gave the
# figures of steps of 20 ns throughout within 0.2 mV and 0.02 us in trials at tt that were not kept
MAX_STEP_NS = 20
MAX_STEP_OF_RAMP = 1e-3

# Every analysis at the chosen code must find the search's VREF again, within a tenth of a step
REPEAT_TOLERANCE_V = 0.1e-3

# The trim search: two codes give the step in VREF, then windows of codes about the guess. A DC
# point costs more where the trim switches change than where the temperature does, so the search
# evaluates about seven codes where a sweep of the range took 32.
SLOPE_CODES = (8, 24)
WINDOW_CODES = 5
WINDOWS_MAX = 8

TRIM_BITS = 5
# On the strings of rppd units, Newton, gmin and source stepping often fail on an operating point
# or end on a false one (VREF near 0 V or 0.97 V) that a transient leaves at once, and so did
# ngspice's last fallback, a transient from the supplies. A fallback transient of 100 us found the
# right points. Its supplies start at full value: a ramp time would ramp every later transient too.
# On the schematic, KLU found more points without it but failed some mismatch samples and slowed
# some start-up transients fiftyfold. The extraction runs with KLU, which its configuration sets,
# because the default solver took minutes for one trim search on it.
OPERATING_POINT = "optran 0 1 1 100n 100u 0"


def _checked(first, second, what):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise BenchError(f"{what}: the two series differ in shape")
    if len(first) < 2:
        raise BenchError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise BenchError(f"{what}: a value is not finite")
    if not np.all(np.diff(first) > 0):
        raise BenchError(f"{what}: the sweep does not rise steadily")
    return first, second


def box_ppm(temps, vref, reference_c: float = TRIM_TEMP_C) -> float:
    """Box temperature coefficient: the spread of VREF, per kelvin of the sweep, per VREF at the reference."""
    temps, vref = _checked(temps, vref, "box TC")
    if not temps[0] <= reference_c <= temps[-1]:
        raise BenchError(f"box TC: {reference_c} C lies outside the sweep, {temps[0]} to {temps[-1]} C")
    reference = float(np.interp(reference_c, temps, vref))
    if reference <= 0:
        raise BenchError(f"box TC: VREF at {reference_c} C is {reference} V")
    return float((vref.max() - vref.min()) / reference / (temps[-1] - temps[0]) * 1e6)


def settle_us(times_s, vref, final: float, ramp_end_s: float, band: float = SETTLE_BAND) -> float:
    """Microseconds from the end of the ramp until VREF stays within the band about its final value."""
    times_s, vref = _checked(times_s, vref, "settle time")
    if not (math.isfinite(final) and final > 0):
        raise BenchError(f"settle time: the final value is {final} V")
    if not times_s[0] <= ramp_end_s < times_s[-1]:
        raise BenchError(f"settle time: the ramp ends at {ramp_end_s} s, outside the transient")
    limit = band * final
    outside = np.flatnonzero(np.abs(vref - final) > limit)
    if len(outside) and outside[-1] == len(vref) - 1:
        raise BenchError(f"VREF ends at {vref[-1]:.6g} V, outside {100 * band:g}% of its DC value {final:.6g} V")
    if not len(outside):
        return 0.0
    # Linear crossing of the band's edge between the last point outside and the next
    last = outside[-1]
    edge = final + math.copysign(limit, vref[last] - final)
    fraction = (vref[last] - edge) / (vref[last] - vref[last + 1])
    crossing = times_s[last] + fraction * (times_s[last + 1] - times_s[last])
    return max(0.0, (crossing - ramp_end_s) * 1e6)


def rejection_db(frequencies, gains, at_hz: float) -> float:
    """Supply rejection in dB at a frequency, from |vref/vdd|, interpolated on log scales."""
    frequencies, gains = _checked(frequencies, gains, "supply rejection")
    if frequencies[0] <= 0 or not np.all(gains > 0):
        raise BenchError("supply rejection: a frequency or gain is not positive")
    # The sweep's last point can miss its nominal frequency by a rounding
    if not frequencies[0] * (1 - 1e-9) <= at_hz <= frequencies[-1] * (1 + 1e-9):
        raise BenchError(f"supply rejection: {at_hz:g} Hz lies outside the sweep")
    at = min(max(math.log10(at_hz), math.log10(frequencies[0])), math.log10(frequencies[-1]))
    gain = np.interp(at, np.log10(frequencies), np.log10(gains))
    return float(-20 * gain)


def worst_rejection(frequencies, gains, last_hz: float = HIGH_FREQUENCY_HZ):
    """Least supply rejection in dB from the sweep's first point up to last_hz, and its frequency."""
    frequencies, gains = _checked(frequencies, gains, "supply rejection")
    at_end = rejection_db(frequencies, gains, last_hz)
    inside = frequencies < last_hz
    candidates = [(float(-20 * math.log10(gain)), float(frequency))
                  for frequency, gain in zip(frequencies[inside], gains[inside])]
    return min(candidates + [(at_end, float(last_hz))])


def step_levels(vdd: float):
    """The two supplies of the step: up from the corner's VDD, or down from it where up would leave the range."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"supply step: VDD is {vdd}")
    if vdd + STEP_V <= SUPPLY_MAX_V + 1e-9:
        return vdd, vdd + STEP_V
    return vdd - STEP_V, vdd


def step_excursions(times_s, vref, up_s: float, down_s: float, low_v: float, high_v: float,
                    settled: float = SETTLED_V) -> dict:
    """Largest distance of VREF from its DC value at the new supply after the up step and after the
    down step, in mV. VREF must sit within the settled band before each step and at the end."""
    times_s, vref = _checked(times_s, vref, "supply step")
    if not times_s[0] < up_s < down_s < times_s[-1]:
        raise BenchError(f"supply step: the steps at {up_s} and {down_s} s do not lie inside the transient")
    for value in (low_v, high_v):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"supply step: a settled VREF is {value} V")
    before_up = times_s < up_s
    after_up = (times_s >= up_s) & (times_s < down_s)
    after_down = times_s >= down_s
    checks = [("before the up step", vref[before_up], low_v),
              ("before the down step", vref[after_up][-1:], high_v), ("at the end", vref[-1:], low_v)]
    for where, values, target in checks:
        if not len(values) or np.abs(values - target).max() > settled:
            raise BenchError(f"supply step: VREF is not within {settled * 1e3:g} mV of its DC value "
                             f"{target:.6g} V {where}")
    return {"up_mv": float(np.abs(vref[after_up] - high_v).max() * 1e3),
            "down_mv": float(np.abs(vref[after_down] - low_v).max() * 1e3)}


def step_from_response(frequencies, response, times_s, edge_s: float) -> np.ndarray:
    """Response of a linear system to a unit step that rises linearly over edge_s, at each time
    after the step's start, from its complex frequency response on a rising sweep.

    Uses s(t) = H(0) + (2/pi) * integral of Re[H(w) R(w) - H(0)] sin(w t) / w dw, where R is the
    finite edge's transform against an ideal step and H(0) is taken at the sweep's first point.
    The integral runs to the sweep's last point, on a log grid at low frequencies and on a
    uniform grid fine enough for the latest time above them; the response is taken as zero
    past the sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    times_s = np.asarray(times_s, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != response.shape or len(frequencies) < 2:
        raise BenchError("step response: the frequencies and the response differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response)) and np.all(np.isfinite(times_s))):
        raise BenchError("step response: a value is not finite")
    if frequencies[0] <= 0 or not np.all(np.diff(frequencies) > 0):
        raise BenchError("step response: the frequencies do not rise steadily from above zero")
    if not (math.isfinite(edge_s) and edge_s > 0) or times_s.ndim != 1 or not len(times_s) or np.any(times_s <= 0):
        raise BenchError("step response: the edge and every time must be positive")
    spacing = 1 / (50 * times_s.max())
    split = max(50 * spacing, frequencies[0])
    if split >= frequencies[-1]:
        raise BenchError("step response: the sweep ends before it can resolve the latest time")
    low = np.logspace(math.log10(frequencies[0]), math.log10(split), 400, endpoint=False)
    grid = np.concatenate([low, np.arange(split, frequencies[-1], spacing)])
    logs = np.log10(frequencies)
    at = np.log10(grid)
    values = np.interp(at, logs, response.real) + 1j * np.interp(at, logs, response.imag)
    omega = 2 * math.pi * grid
    edge = (1 - np.exp(-1j * omega * edge_s)) / (1j * omega * edge_s)
    dc = response[0].real
    weights = (values * edge).real - dc
    result = np.empty(len(times_s))
    for index, time in enumerate(times_s):
        result[index] = np.trapezoid(weights * np.sin(omega * time) / omega, omega)
    # The H(0) term past the sweep's end in closed form; the rest falls off as 1/w^2 there
    beyond = np.pi / 2 - sici(omega[-1] * times_s)[0]
    return dc + (2 / math.pi) * (result - dc * beyond)


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the two injections' return ratios."""
    voltage_ratio, current_ratio = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _log_crossing(frequencies, values, index, level):
    """Frequency and fraction where values cross level between index and index + 1, on a log axis."""
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    first, second = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
    return 10 ** (first + fraction * (second - first)), fraction


def margins(frequencies, gains) -> dict:
    """Unity-gain frequency, phase margin and gain margin of a loop gain sweep.

    Where the magnitude or the phase crosses more than once, the least margin counts."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or len(frequencies) < 2:
        raise BenchError("loop gain: the frequencies and gains differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise BenchError("loop gain: a value is not finite")
    if frequencies[0] <= 0 or not np.all(np.diff(frequencies) > 0):
        raise BenchError("loop gain: the frequencies do not rise steadily from above zero")
    if np.any(gains == 0):
        raise BenchError("loop gain: a gain is zero")
    magnitude = 20 * np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    if magnitude[0] <= 0:
        raise BenchError(f"loop gain: {magnitude[0]:.3g} dB at {frequencies[0]:g} Hz, not above unity")
    if abs(phase[0]) >= 90:
        raise BenchError(f"loop gain: the phase at {frequencies[0]:g} Hz is {phase[0]:.1f} degrees; "
                         "the loop is not negative feedback there")
    unity = [index for index in range(len(gains) - 1) if (magnitude[index] > 0) != (magnitude[index + 1] > 0)]
    if not unity:
        raise BenchError(f"loop gain: the magnitude does not fall to unity by {frequencies[-1]:g} Hz")
    crossings = []
    for index in unity:
        frequency, fraction = _log_crossing(frequencies, magnitude, index, 0.0)
        crossings.append((180 + phase[index] + fraction * (phase[index + 1] - phase[index]), frequency))
    phase_margin, unity_hz = min(crossings)
    beyond = [index for index in range(len(gains) - 1) if (phase[index] > -180) != (phase[index + 1] > -180)]
    if not beyond:
        raise BenchError(f"loop gain: the phase does not reach -180 degrees by {frequencies[-1]:g} Hz")
    gain_margin = min(-(magnitude[index] + _log_crossing(frequencies, phase, index, -180.0)[1]
                        * (magnitude[index + 1] - magnitude[index])) for index in beyond)
    return {"dc_gain_db": float(magnitude[0]), "unity_hz": float(unity_hz),
            "phase_margin_deg": float(phase_margin), "gain_margin_db": float(gain_margin)}


def injection_ratios(voltage_run: dict, current_run: dict):
    """Frequencies and the return ratios of the voltage and the current injection, from the tables
    of the two AC runs (frequency and the vectors of loop_probes)."""
    frequencies = np.asarray(voltage_run["frequency"])
    if np.shape(current_run["frequency"]) != frequencies.shape or not np.allclose(
            current_run["frequency"], frequencies, rtol=1e-9, atol=0):
        raise BenchError("loop gain: the two injection runs swept different frequencies")
    gate = voltage_run["gate_re"] + 1j * voltage_run["gate_im"]
    driver = voltage_run["driver_re"] + 1j * voltage_run["driver_im"]
    if np.any(gate == 0):
        raise BenchError("loop gain: GATE carries no signal under the voltage injection")
    # Current from the drivers into GATE; ngspice gives the source's current from GATE to GATEAMP
    from_driver = -(current_run["series_re"] + 1j * current_run["series_im"])
    into_load = 1 + from_driver
    if np.any(into_load == 0):
        raise BenchError("loop gain: no current enters the load on GATE under the current injection")
    return frequencies, -driver / gate, -from_driver / into_load


def loop_probes(piece: str) -> dict:
    """The vectors that the loop bench writes, as ngspice expressions, for the loop opened at a
    piece of GATE.

    The load side is read on the piece that the series source sits on. In an extracted netlist a
    node named GATE, where there is one, lies beyond parasitic resistance from that piece."""
    node = f"xdut.{piece.lower()}"
    return {"gate_re": f"real(v({node}))", "gate_im": f"imag(v({node}))",
            "driver_re": "real(v(xdut.gateamp))", "driver_im": "imag(v(xdut.gateamp))",
            "series_re": "real(i(v.xdut.vloop))", "series_im": "imag(i(v.xdut.vloop))"}


def _is_piece(node: str, net: str) -> bool:
    """Whether a node is the net or, in an extracted netlist, one of its pieces, in any case."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


DRAIN_PIN, GATE_PIN, SOURCE_PIN = 0, 1, 2


class Device(NamedTuple):
    """A kit MOSFET's statement: the indexes of its lines, its words with continuations joined,
    and the position of its model among them, which its four nets precede."""
    lines: list
    words: list
    model: int

    @property
    def kind(self) -> str:
        return self.words[self.model].lower()

    def net(self, pin: int) -> str:
        return self.words[self.model - 4 + pin]

    def moved(self, pin: int, node: str) -> "Device":
        words = list(self.words)
        words[self.model - 4 + pin] = node
        return self._replace(words=words)


def _statements(lines):
    """Each statement of the netlist as the indexes of its first line and of the + lines that continue it."""
    statements = []
    for index, line in enumerate(lines):
        text = line.strip()
        if text.startswith("+") and statements:
            statements[-1].append(index)
        elif text and not text.startswith("*"):
            statements.append([index])
    return statements


def _bandgap_devices(lines) -> list:
    """The kit MOSFETs that .subckt bandgap holds itself, outside any subcircuit nested in it."""
    devices = []
    depth = 0
    inside = found = False
    for statement in _statements(lines):
        words = lines[statement[0]].split()
        for index in statement[1:]:
            words += lines[index].strip()[1:].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() == "bandgap":
                inside = found = True
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
            inside = inside and depth > 0
        elif inside and depth == 1 and keyword[0] in "xm":
            model = next((position for position, word in enumerate(words)
                          if position and word.lower() in KIT_MOSFETS), None)
            if model is None:
                continue
            # A unit skipped here would leave part of the loop closed or part of the pair without its offset
            if model < 5 or any("=" in word for word in words[model - 4:model]):
                raise BenchError(f"the device line {' '.join(words)!r} does not give four nets before its model")
            devices.append(Device(statement, words, model))
    if not found:
        raise BenchError("the netlist has no .subckt bandgap")
    return devices


def _edited(lines, changed: list, added: list) -> str:
    """The netlist with each changed device written on one line of its new words and the added
    lines after the last changed device."""
    firsts = {device.lines[0]: " ".join(device.words) for device in changed}
    continuations = {index for device in changed for index in device.lines[1:]}
    last = max(index for device in changed for index in device.lines)
    output = []
    for index, line in enumerate(lines):
        if index in firsts:
            output.append(firsts[index])
        elif index not in continuations:
            output.append(line)
        if index == last:
            output.extend(added)
    return "\n".join(output) + "\n"


def opened_loop(netlist: str, voltage: float, current: float):
    """The netlist with the loop opened at GATE for Middlebrook's double injection, and the piece
    of GATE where it opened.

    The drivers are the nmos devices with the gate on VREF and the drain on GATE, the second
    stage's cascode. Their drains move to GATEAMP; a source in series from the piece to GATEAMP
    and a current into the piece carry the AC injections, and both are zero at DC."""
    lines = netlist.splitlines()
    # An extraction may name a finger's drain as its source
    drivers = [(device, pin) for device in _bandgap_devices(lines) if device.kind == "sg13_hv_nmos"
               and _is_piece(device.net(GATE_PIN), "VREF")
               for pin in (DRAIN_PIN, SOURCE_PIN) if _is_piece(device.net(pin), "GATE")]
    if not drivers:
        raise BenchError("no sg13_hv_nmos in bandgap has its gate on VREF and its drain on GATE, "
                         "so the loop has no driver to open at")
    pieces = {}
    for device, pin in drivers:
        pieces.setdefault(device.net(pin).lower(), (device.net(pin), []))[1].append(device.words[0])
    if len(pieces) > 1:
        listed = "; ".join(f"{piece} ({', '.join(names)})" for piece, names in pieces.values())
        raise BenchError(f"the drivers of GATE have their drains on {len(pieces)} pieces of it, {listed}; "
                         "one source in series cannot open the loop there")
    piece = drivers[0][0].net(drivers[0][1])
    changed = [device.moved(pin, "GATEAMP") for device, pin in drivers]
    added = [f"VLOOP {piece} GATEAMP dc 0 ac {voltage:g}", f"ILOOP 0 {piece} dc 0 ac {current:g}"]
    return _edited(lines, changed, added), piece


def core_node(netlist: str, net: str) -> str:
    """The probe of a net inside bandgap_core: hierarchical in the schematic's netlist, and named
    XCORE_<net> in an extraction, which is flat."""
    if re.search(r"^\s*\.subckt\s+bandgap_core\b", netlist, re.IGNORECASE | re.MULTILINE):
        return f"xdut.xcore.{net.lower()}"
    return f"xdut.xcore_{net.lower()}"


def hbt_peak_v(table: dict, nq: str) -> float:
    """Largest HBT voltage magnitude; every HBT is diode-connected with its emitter on VSS, ground here."""
    return float(max(np.abs(table["v(xdut.na)"]).max(), np.abs(table[f"v({nq})"]).max()))


def _input_devices(lines, side: str = "A") -> list:
    """An input device, on side A or B: every pmos with the gate on NA and the drain on D1A, or
    on NB and D1B."""
    gate, drain = f"N{side}", f"D1{side}"
    # An extraction may name a finger's drain as its source
    inputs = [device for device in _bandgap_devices(lines) if device.kind == "sg13_hv_pmos"
              and _is_piece(device.net(GATE_PIN), gate)
              and any(_is_piece(device.net(pin), drain) for pin in (DRAIN_PIN, SOURCE_PIN))]
    if not inputs:
        raise BenchError(f"no input device in bandgap: no sg13_hv_pmos has its gate on {gate} and its drain on {drain}")
    return inputs


def offset_control(netlist: str, offset_mv: float) -> str:
    """Control lines that raise the threshold of every unit of the input device on NA by the
    offset, so that the amplifier holds V(NA) - V(NB) at minus the offset, as a source in series
    with its gates would. They change no net.

    The kit's sg13_hv_pmos holds one PSP instance, N<model>, whose delvto also carries a mismatch
    sample's own threshold shift; the offset is added to it. A source in series with the gates
    (with_offset) made every transient point of the extraction cost about 25 Newton iterations
    instead of 4 (the bandgap's design note, "Start-up with an offset")."""
    lines = []
    for number, device in enumerate(_input_devices(netlist.splitlines()), start=1):
        name = device.words[0].lower()
        if not name.startswith("x"):
            raise BenchError(f"the input unit {device.words[0]} is not a subcircuit call, so it holds no kit PSP instance")
        parameter = f"@n.xdut.{name}.n{device.kind}[delvto]"
        sign = "-" if offset_mv < 0 else "+"
        lines += [f"let offset{number} = {parameter} {sign} {abs(offset_mv) / 1000:.9g}",
                  f"alter {parameter} = $&offset{number}"]
    return "\n".join(lines)


def with_offset(netlist: str, offset_mv: float, side: str = "A") -> str:
    """The netlist with a source in series with the gates of the input device on NA, so that the
    amplifier holds V(NA) - V(NB) at minus the offset; on side B, in series with those on NB.

    The input device is every pmos with the gate on NA and the drain on D1A. Each piece of NA
    under their gates gets a source of its own."""
    lines = netlist.splitlines()
    inputs = _input_devices(lines, side)
    pieces = {}
    changed = []
    for device in inputs:
        number = pieces.setdefault(device.net(GATE_PIN).lower(), (device.net(GATE_PIN), len(pieces) + 1))[1]
        changed.append(device.moved(GATE_PIN, f"N{side}OFFSET{number}"))
    added = [f"VOFFSET{side}{number} N{side}OFFSET{number} {piece} {offset_mv:g}m" for piece, number in pieces.values()]
    return _edited(lines, changed, added)


# ngspice runs

def _trim_sources():
    # Bit k of the code held on the Vcode source; 0.5 guards against a code solved a hair low
    lines = []
    for bit in range(TRIM_BITS):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"Btrim{bit} trim{bit} 0 v = v(vdd) * (floor((v(code) + 0.5) / {low})"
                     f" - 2 * floor((v(code) + 0.5) / {high}))")
    return "\n".join(lines)


class Run(BenchRun):
    """One invocation's folder, with the corner's header and netlist from signoff."""

    def __init__(self, bench: str):
        super().__init__(ROOT, "bandgap", bench)
        self.nq = core_node(self.netlist.read_text(), "NQ")
        # Control lines that every session runs before its own, such as an offset
        self.preamble = ""

    def simulate(self, name: str, code: int, control: str, supply: str = "dc {vdd} ac 1") -> str:
        """Runs a deck around the DUT at a trim code; the log's text, once ngspice reported no error."""
        deck = f"""Bandgap {name} run
.include {self.header}
.include {self.netlist}

* Supply and trim code
Vdd vdd 0 {supply}
Vcode code 0 dc {code}
{_trim_sources()}

* Bias outputs held at 1.0 V
Vibias1 ibias1 0 1.0
Vibias2 ibias2 0 1.0

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 bandgap

.control
{OPERATING_POINT}
{self.preamble.strip()}
{TABLE_SETTINGS}
{control.strip()}
.endc
.end
"""
        return run_deck(self.folder, name, deck)


def search(run: Run):
    """The chosen code, VREF at every code at 27 C from a sweep of the range, and VREF at the
    chosen code. The studies use it; the benches search in windows (search_control)."""
    run.simulate("trim", trim.CENTRE, f"dc vcode 0 {trim.CODES - 1} 1 temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1\n"
                                      "wrdata trim.txt v(vref)")
    path = run.folder / "trim.txt"
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    values = trim.read_sweep(path.read_text())
    code = trim.nearest_code(values, TARGET_VREF_V)
    return code, values, values[code]


def search_control() -> str:
    """Control lines that trim the bandgap at 27 C and leave Vcode at the chosen code.

    Each window shares its end code with the last, and the search moves on while the nearest code
    lies at a window's end inside the range. The loop's vectors are made before the first analysis,
    so that they live in the constant plot and keep their values across analyses."""
    first, second = SLOPE_CODES
    last_first = trim.CODES - WINDOW_CODES
    return f"""
let window = 0
let searching = 1
let step = 0
let first = 0
let last = 0
let nearest = 0
let candidate = 0
let chosen = 0
dc vcode {first} {second} {second - first} temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1
wrdata trim_slope.txt v(vref)
let step = (v(vref)[1] - v(vref)[0]) / {second - first}
if step = 0
  let first = {trim.CENTRE - WINDOW_CODES // 2}
else
  let first = floor({first} + ({TARGET_VREF_V} - v(vref)[0]) / step + 0.5) - {WINDOW_CODES // 2}
end
while searching > 0
  if first < 0
    let first = 0
  end
  if first > {last_first}
    let first = {last_first}
  end
  let window = window + 1
  let last = first + {WINDOW_CODES - 1}
  set from = "$&first"
  set to = "$&last"
  set number = "$&window"
  dc vcode $from $to 1 temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1
  wrdata trim_window{{$number}}.txt v(vref)
  let distance = abs(v(vref) - {TARGET_VREF_V})
  let nearest = 0
  let candidate = 1
  while candidate < {WINDOW_CODES}
    if distance[candidate] < distance[nearest]
      let nearest = candidate
    else
      if distance[candidate] = distance[nearest]
        if abs(first + candidate - {trim.CENTRE}) < abs(first + nearest - {trim.CENTRE})
          let nearest = candidate
        end
      end
    end
    let candidate = candidate + 1
  end
  let chosen = first + nearest
  let searching = 0
  if nearest = 0
    if first > 0
      let searching = 1
      let first = first - {WINDOW_CODES - 1}
    end
  end
  if nearest = {WINDOW_CODES - 1}
    if last < {trim.CODES - 1}
      let searching = 1
      let first = last
    end
  end
  if window >= {WINDOWS_MAX}
    let searching = 0
  end
end
set chosen = "$&chosen"
echo "chosen_code = $chosen"
alter vcode dc = $chosen
"""


def searched(folder: Path, log: str):
    """The code that a session chose, checked against the VREF that it found at each code, and
    VREF at every code it evaluated."""
    values = {}
    numbered = {}
    for path in folder.glob("trim_window*"):
        match = re.fullmatch(r"trim_window(\d+)\.txt", path.name)
        if match:
            numbered[int(match.group(1))] = path
    windows = [numbered[number] for number in sorted(numbered)]
    if not windows:
        raise BenchError(f"the trim search wrote no window in {folder}")
    for path in windows:
        table = table_in(folder, path.name, ["v-sweep", "v(vref)"])
        for code, vref in zip(table["v-sweep"], table["v(vref)"]):
            whole = int(round(code))
            if abs(code - whole) > 1e-6:
                raise BenchError(f"{path.name}: the search ran at code {code}")
            if whole in values and abs(values[whole] - vref) > REPEAT_TOLERANCE_V:
                raise BenchError(f"VREF at code {whole} is {values[whole]:.6f} V in one window and "
                                 f"{vref:.6f} V in the next")
            values[whole] = float(vref)
    code = trim.searched_code(values, TARGET_VREF_V)
    chosen = read(log, ["chosen_code"])["chosen_code"]
    if chosen != code:
        raise BenchError(f"ngspice chose code {chosen:g} but the nearest searched code is {code}")
    return code, values


def _check_at_trim(what: str, value: float, code: int, values: dict):
    if abs(value - values[code]) > REPEAT_TOLERANCE_V:
        raise BenchError(f"VREF at code {code} and {TRIM_TEMP_C} C is {value:.6f} V in {what} but was "
                         f"{values[code]:.6f} V in the trim search")


def _temperature_table(run, name, names):
    table = run.table(name, ["temp-sweep"] + names)
    temps = table["temp-sweep"]
    if abs(temps[0] - SWEEP_FIRST_C) > 1e-6 or abs(temps[-1] - SWEEP_LAST_C) > 1e-6:
        raise BenchError(f"{name}: the sweep runs from {temps[0]} to {temps[-1]} C")
    return table


# Benches

def _is_sample() -> bool:
    """Whether this run is a mismatch sample: signoff gives a sample its seed and a corner none."""
    if "SIGNOFF_SEED" not in os.environ:
        raise BenchError("SIGNOFF_SEED is not set; signoff sets it, empty at a corner")
    seed = os.environ["SIGNOFF_SEED"].strip()
    if not seed:
        return False
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a sample's number: {seed!r}")
    return True


def trimmed_control(nq: str, sample: bool) -> str:
    """The control lines of the one session that trims the bandgap at 27 C and measures it at the
    chosen code: operating point, supply rejection and the temperature sweep. At a corner the same
    sweep follows at the centre code; a sample skips it, so that a false operating point there
    cannot void the sample's binding rows."""
    untrimmed = "" if sample else f"""
alter vcode dc = {trim.CENTRE}
{TEMPERATURE_SWEEP}
wrdata trimmed_centre.txt v(vref)
"""
    return f"""{search_control()}
op
let vref_v = v(vref)
let supply_ua = -1e6 * i(vdd)
let ibias1_ua = 1e6 * i(vibias1)
let ibias2_ua = 1e6 * i(vibias2)
print vref_v supply_ua ibias1_ua ibias2_ua
ac dec {AC_POINTS_PER_DECADE} {AC_FIRST_HZ} {AC_LAST_HZ:g}
let gain = mag(v(vref) / v(vdd))
wrdata trimmed_psrr.txt gain
{TEMPERATURE_SWEEP}
wrdata trimmed_temp.txt v(vref) v(xdut.na) v({nq})
{untrimmed}"""


def bench_trimmed(run: Run) -> dict:
    sample = _is_sample()
    log = run.simulate("trimmed", trim.CENTRE, trimmed_control(run.nq, sample))
    code, values = searched(run.folder, log)
    figures = read(log, ["vref_v", "supply_ua", "ibias1_ua", "ibias2_ua"])
    temperature = _temperature_table(run, "trimmed_temp.txt", ["v(vref)", "v(xdut.na)", f"v({run.nq})"])
    _check_at_trim("the temperature sweep", float(np.interp(TRIM_TEMP_C, temperature["temp-sweep"],
                                                            temperature["v(vref)"])), code, values)
    # The operating point lies at the corner's own temperature, on the sweep
    swept = float(np.interp(_parameter("temp"), temperature["temp-sweep"], temperature["v(vref)"]))
    if abs(figures["vref_v"] - swept) > REPEAT_TOLERANCE_V:
        raise BenchError(f"VREF is {figures['vref_v']:.6f} V in the operating point but {swept:.6f} V at the "
                         "same temperature in the sweep")
    rejection = run.table("trimmed_psrr.txt", ["frequency", "gain"])
    frequencies, gains = rejection["frequency"], rejection["gain"]
    worst_db, worst_hz = worst_rejection(frequencies, gains)
    result = {"code": code, "margin_codes": trim.margin(code),
              "vref_v": figures["vref_v"], "supply_ua": figures["supply_ua"],
              "ibias1_ua": figures["ibias1_ua"], "ibias2_ua": figures["ibias2_ua"],
              "hbt_v_max_v": hbt_peak_v(temperature, run.nq),
              "box_ppm": box_ppm(temperature["temp-sweep"], temperature["v(vref)"]),
              "psrr_dc_db": rejection_db(frequencies, gains, frequencies[0]),
              "psrr_10meg_db": rejection_db(frequencies, gains, HIGH_FREQUENCY_HZ),
              "psrr_worst_db": worst_db, "psrr_worst_hz": worst_hz}
    if not sample:
        centre = _temperature_table(run, "trimmed_centre.txt", ["v(vref)"])
        result["untrimmed_box_ppm"] = box_ppm(centre["temp-sweep"], centre["v(vref)"])
    return result


def bench_supply_step(run: Run) -> dict:
    low, high = step_levels(_parameter("vdd"))
    up_s, down_s = STEP_UP_US * 1e-6, (STEP_UP_US + STEP_HOLD_US) * 1e-6
    edge_s = STEP_EDGE_NS * 1e-9
    stop_s = down_s + STEP_HOLD_US * 1e-6
    supply = (f"dc {low:g} pwl(0 {low:g} {up_s:g} {low:g} {up_s + edge_s:g} {high:g} "
              f"{down_s:g} {high:g} {down_s + edge_s:g} {low:g})")
    # The operating points run on a DC supply, apart from the transient: see bench_startup
    log = run.simulate("supply_step_dc", trim.CENTRE, f"""{search_control()}
alter vdd dc = {low:g}
op
let vref_low_v = v(vref)
print vref_low_v
alter vdd dc = {high:g}
op
let vref_high_v = v(vref)
print vref_high_v
""", supply="dc {vdd}")
    code, _ = searched(run.folder, log)
    run.simulate("supply_step", code, f"""
tran 1n {stop_s:g} 0 {STEP_MAX_STEP_NS}n
wrdata supply_step.txt v(vref) v(vdd)
""", supply=supply)
    settled = read(log, ["vref_low_v", "vref_high_v"])
    table = run.table("supply_step.txt", ["time", "v(vref)", "v(vdd)"])
    if table["time"][-1] < stop_s * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {table['time'][-1] * 1e6:g} us of {stop_s * 1e6:g} us")
    excursions = step_excursions(table["time"], table["v(vref)"], up_s, down_s,
                                 settled["vref_low_v"], settled["vref_high_v"])
    return {"code": code, "low_v": low, "high_v": high, **excursions,
            "excursion_mv": max(excursions.values())}


def _parameter(name: str) -> float:
    return signoff_number(f"SIGNOFF_{name.upper()}", f"; the rows of this bench give it (at = {{{name} = [...]}})")


def bench_startup(run: Run) -> dict:
    ramp_us = _parameter("ramp_us")
    if ramp_us <= 0:
        raise BenchError(f"SIGNOFF_RAMP_US is {ramp_us:g}")
    stop_us = ramp_us + AFTER_RAMP_US
    # The operating points run on a DC supply, in a run of their own. Where ngspice falls back on
    # a transient to find one, it takes a ramped supply at 0 V and ends with every current off.
    # VREF at 27 C repeats the search's; at the corner's temperature it is the value to settle to
    temp = _parameter("temp")
    if temp == TRIM_TEMP_C:
        repeat = f"dc temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1\nlet vref_trim_v = v(vref)\nlet vref_final_v = v(vref)"
    else:
        repeat = (f"dc temp {TRIM_TEMP_C} {temp:g} {temp - TRIM_TEMP_C:g}\nlet vref_trim_v = v(vref)[0]\n"
                  "let vref_final_v = v(vref)[1]")
    log = run.simulate("startup_dc", trim.CENTRE, f"""{search_control()}
{repeat}
print vref_trim_v vref_final_v
""", supply="dc {vdd}")
    code, values = searched(run.folder, log)
    settled = read(log, ["vref_trim_v", "vref_final_v"])
    _check_at_trim("the repeat", settled["vref_trim_v"], code, values)
    final = settled["vref_final_v"]
    low, high = FINAL_VREF_V
    if not low <= final <= high:
        raise BenchError(f"the trimmed DC VREF is {final:.6g} V, outside {low} to {high} V, so start-up has no "
                         "operating point to settle to")
    # TRIM bits follow the ramped supply, as they would tied to VDD and VSS
    run.simulate("startup", code, f"""
tran 10n {stop_us:g}u 0 {max(MAX_STEP_NS, MAX_STEP_OF_RAMP * ramp_us * 1e3):g}n
wrdata startup.txt v(vref) v(xdut.na) v({run.nq})
""", supply=f"dc {{vdd}} pwl(0 0 {ramp_us:g}u {{vdd}})")
    table = run.table("startup.txt", ["time", "v(vref)", "v(xdut.na)", f"v({run.nq})"])
    if table["time"][-1] < stop_us * 1e-6 * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {table['time'][-1] * 1e6:g} us of {stop_us:g} us")
    return {"code": code, "settle_us": settle_us(table["time"], table["v(vref)"], final, ramp_us * 1e-6),
            "vref_peak_v": float(table["v(vref)"].max()), "hbt_v_peak_v": hbt_peak_v(table, run.nq)}


def bench_loop(run: Run) -> dict:
    # Both injections sit in one netlist, each switched on by its AC magnitude in turn
    opened, piece = opened_loop(run.netlist.read_text(), 0, 0)
    probes = loop_probes(piece)
    lets = "\n".join(f"let {vector} = {expression}" for vector, expression in probes.items())
    run.netlist = run.folder / "bandgap_loop.spice"
    run.netlist.write_text(opened)
    sweep = f"ac dec {LOOP_POINTS_PER_DECADE} {LOOP_FIRST_HZ} {LOOP_LAST_HZ:g}"
    log = run.simulate("loop", trim.CENTRE, f"""{search_control()}
alter @v.xdut.vloop[acmag] = 1
{sweep}
{lets}
wrdata loop_voltage.txt {' '.join(probes)}
alter @v.xdut.vloop[acmag] = 0
alter @i.xdut.iloop[acmag] = 1
{sweep}
{lets}
wrdata loop_current.txt {' '.join(probes)}
""", supply="dc {vdd}")
    code, _ = searched(run.folder, log)
    tables = [run.table(name, ["frequency"] + list(probes)) for name in ("loop_voltage.txt", "loop_current.txt")]
    frequencies, voltage_ratio, current_ratio = injection_ratios(*tables)
    return {"code": code, **margins(frequencies, loop_gain(voltage_ratio, current_ratio))}


def bench_startup_offset(run: Run) -> dict:
    # The trim search runs with the offset in place, as a 27 C trim of the part would
    offset_mv = _parameter("offset_mv")
    run.preamble = offset_control(run.netlist.read_text(), offset_mv)
    return bench_startup(run)


BENCHES = {"trimmed": bench_trimmed, "supply_step": bench_supply_step, "startup": bench_startup,
           "startup_offset": bench_startup_offset, "loop": bench_loop}


def main(argv) -> int:
    return bench_main("bandgap", BENCHES, Run, argv, errors=(trim.TrimError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
