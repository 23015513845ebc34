"""Bandgap benches run by signoff as commands: trim, dc, tc, psrr, supply_step, startup, startup_offset and loop."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import sici

from porcell import trim
from porcell.figures import FigureError, read

ROOT = Path(__file__).resolve().parents[2]

# The zero-TC output of the typical design, which every trim aims at
TARGET_VREF_V = 1.200

# Temperatures, in C
TRIM_TEMP_C = 27
SWEEP_FIRST_C = 0
SWEEP_LAST_C = 105
SWEEP_STEP_C = 1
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
STEP_UP_US = 5
STEP_HOLD_US = 30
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
AFTER_RAMP_US = 60
MAX_STEP_NS = 20

# The trim search and the measurement are two ngspice runs, which draw the same mismatch only
# because signoff gives both the same seed; the measurement run must therefore find the search's
# VREF at the chosen code again, within a tenth of a step.
REPEAT_TOLERANCE_V = 0.1e-3

TRIM_BITS = 5
# On the strings of rppd units, Newton, gmin and source stepping often fail on an operating point
# or end on a false one (VREF near 0 V or 0.97 V) that a transient leaves at once, and so did
# ngspice's last fallback, a transient from the supplies. A fallback transient of 100 us found the
# right points. Its supplies start at full value: a ramp time would ramp every later transient too.
# On the schematic, KLU found more points without it but failed some mismatch samples and slowed
# some start-up transients fiftyfold. The extraction runs with KLU, which its configuration sets,
# because the default solver took minutes for one trim search on it.
OPERATING_POINT = "optran 0 1 1 100n 100u 0"
NGSPICE_ERROR = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small|doanalyses", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# Plain computations

def read_table(text: str, names) -> dict:
    """Columns of a wrdata table with a header of vector names; each named column must be there, whole."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError("the table has no rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"the table has no column {', '.join(missing)}; its header is {' '.join(header)!r}")
    rows = []
    for number, row in enumerate(lines[1:], start=1):
        if len(row) != len(header):
            raise BenchError(f"row {number} of the table has {len(row)} columns, not {len(header)}")
        try:
            rows.append([float(value) for value in row])
        except ValueError:
            raise BenchError(f"row {number} of the table is not numbers: {' '.join(row)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError("the table holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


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


def with_offset(netlist: str, offset_mv: float) -> str:
    """The netlist with a source in series with the gates of the input device on NA, so that the
    amplifier holds V(NA) - V(NB) at minus the offset.

    The input device is every pmos with the gate on NA and the drain on D1A. Each piece of NA
    under their gates gets a source of its own."""
    lines = netlist.splitlines()
    # An extraction may name a finger's drain as its source
    inputs = [device for device in _bandgap_devices(lines) if device.kind == "sg13_hv_pmos"
              and _is_piece(device.net(GATE_PIN), "NA")
              and any(_is_piece(device.net(pin), "D1A") for pin in (DRAIN_PIN, SOURCE_PIN))]
    if not inputs:
        raise BenchError("no input device in bandgap: no sg13_hv_pmos has its gate on NA and its drain on D1A")
    pieces = {}
    changed = []
    for device in inputs:
        number = pieces.setdefault(device.net(GATE_PIN).lower(), (device.net(GATE_PIN), len(pieces) + 1))[1]
        changed.append(device.moved(GATE_PIN, f"NAOFFSET{number}"))
    added = [f"VOFFSET{number} NAOFFSET{number} {piece} {offset_mv:g}m" for piece, number in pieces.values()]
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


class Run:
    """One invocation's folder, with the corner's header and netlist from signoff."""

    def __init__(self, bench: str):
        self.header = self._input("SIGNOFF_HEADER")
        self.netlist = self._input("SIGNOFF_NETLIST")
        self.nq = core_node(self.netlist.read_text(), "NQ")
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on the path")
        if os.environ.get("SIGNOFF_DIR"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.folder.mkdir(parents=True, exist_ok=True)
        else:
            (ROOT / "build" / "bandgap").mkdir(parents=True, exist_ok=True)
            self.folder = Path(tempfile.mkdtemp(prefix=f"{bench}_", dir=ROOT / "build" / "bandgap"))
        self._write_spiceinit()

    @staticmethod
    def _input(variable):
        value = os.environ.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set")
        path = Path(value).resolve()
        if not path.is_file():
            raise BenchError(f"{variable} names no file: {value}")
        return path

    def _write_spiceinit(self):
        # signoff's own .spiceinit stays in its spice folder, so a command loads the kit's OSDI models itself
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        models = sorted(folder.glob("*.osdi"))
        if not models:
            raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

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
set numdgt=12
set wr_singlescale
set wr_vecnames
{control.strip()}
.endc
.end
"""
        (self.folder / f"{name}.sp").write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=output,
                                 stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
        if run.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit status {run.returncode}"
            raise BenchError(f"ngspice failed in {log}: {detail}")
        return text

    def table(self, name: str, names) -> dict:
        path = self.folder / name
        if not path.is_file():
            raise BenchError(f"ngspice wrote no {path}")
        try:
            return read_table(path.read_text(), names)
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None


def _repeat_at_trim(code: int) -> str:
    return f"dc vcode {code} {code} 1 temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1\nlet vref_trim_v = v(vref)\nprint vref_trim_v"


def _check_repeat(log: str, trimmed: float):
    repeated = read(log, ["vref_trim_v"])["vref_trim_v"]
    if abs(repeated - trimmed) > REPEAT_TOLERANCE_V:
        raise BenchError(f"VREF at the chosen code and {TRIM_TEMP_C} C is {repeated:.6f} V here but was "
                         f"{trimmed:.6f} V in the trim search; the runs do not simulate the same circuit")


def search(run: Run):
    """The chosen code, VREF at every code at 27 C, and VREF at the chosen code."""
    run.simulate("trim", trim.CENTRE, f"dc vcode 0 {trim.CODES - 1} 1 temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1\n"
                                      "wrdata trim.txt v(vref)")
    path = run.folder / "trim.txt"
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    values = trim.read_sweep(path.read_text())
    code = trim.nearest_code(values, TARGET_VREF_V)
    return code, values, values[code]


def _temperature_table(run, name, names):
    table = run.table(name, ["temp-sweep"] + names)
    temps = table["temp-sweep"]
    if abs(temps[0] - SWEEP_FIRST_C) > 1e-6 or abs(temps[-1] - SWEEP_LAST_C) > 1e-6:
        raise BenchError(f"{name}: the sweep runs from {temps[0]} to {temps[-1]} C")
    return table


# Benches

def bench_trim(run: Run) -> dict:
    code, values, _ = search(run)
    return {"code": code, "margin_codes": trim.margin(code), "vref_centre_v": values[trim.CENTRE]}


def bench_dc(run: Run) -> dict:
    code, _, trimmed = search(run)
    log = run.simulate("dc", code, f"""
op
let vref_v = v(vref)
let supply_ua = -1e6 * i(vdd)
let ibias1_ua = 1e6 * i(vibias1)
let ibias2_ua = 1e6 * i(vibias2)
print vref_v supply_ua ibias1_ua ibias2_ua
{TEMPERATURE_SWEEP}
wrdata dc_temp.txt v(vref) v(xdut.na) v({run.nq})
{_repeat_at_trim(code)}
""")
    _check_repeat(log, trimmed)
    figures = read(log, ["vref_v", "supply_ua", "ibias1_ua", "ibias2_ua"])
    table = _temperature_table(run, "dc_temp.txt", ["v(vref)", "v(xdut.na)", f"v({run.nq})"])
    return {"code": code, "vref_v": figures["vref_v"], "supply_ua": figures["supply_ua"],
            "hbt_v_max_v": hbt_peak_v(table, run.nq), "ibias1_ua": figures["ibias1_ua"], "ibias2_ua": figures["ibias2_ua"]}


def bench_tc(run: Run) -> dict:
    code, _, trimmed = search(run)
    log = run.simulate("tc", code, f"""
{TEMPERATURE_SWEEP}
wrdata tc_trimmed.txt v(vref)
alter vcode dc = {trim.CENTRE}
{TEMPERATURE_SWEEP}
wrdata tc_centre.txt v(vref)
{_repeat_at_trim(code)}
""")
    _check_repeat(log, trimmed)
    trimmed_sweep = _temperature_table(run, "tc_trimmed.txt", ["v(vref)"])
    centre_sweep = _temperature_table(run, "tc_centre.txt", ["v(vref)"])
    return {"code": code,
            "box_ppm": box_ppm(trimmed_sweep["temp-sweep"], trimmed_sweep["v(vref)"]),
            "untrimmed_box_ppm": box_ppm(centre_sweep["temp-sweep"], centre_sweep["v(vref)"])}


def bench_psrr(run: Run) -> dict:
    code, _, trimmed = search(run)
    log = run.simulate("psrr", code, f"""
ac dec {AC_POINTS_PER_DECADE} {AC_FIRST_HZ} {AC_LAST_HZ:g}
let gain = mag(v(vref) / v(vdd))
wrdata psrr.txt gain
{_repeat_at_trim(code)}
""")
    _check_repeat(log, trimmed)
    table = run.table("psrr.txt", ["frequency", "gain"])
    frequencies, gains = table["frequency"], table["gain"]
    worst_db, worst_hz = worst_rejection(frequencies, gains)
    return {"code": code, "dc_db": rejection_db(frequencies, gains, frequencies[0]),
            "at_10meg_db": rejection_db(frequencies, gains, HIGH_FREQUENCY_HZ),
            "worst_db": worst_db, "worst_hz": worst_hz}


def bench_supply_step(run: Run) -> dict:
    code, _, trimmed = search(run)
    low, high = step_levels(_parameter("vdd"))
    up_s, down_s = STEP_UP_US * 1e-6, (STEP_UP_US + STEP_HOLD_US) * 1e-6
    edge_s = STEP_EDGE_NS * 1e-9
    stop_s = down_s + STEP_HOLD_US * 1e-6
    supply = (f"dc {low:g} pwl(0 {low:g} {up_s:g} {low:g} {up_s + edge_s:g} {high:g} "
              f"{down_s:g} {high:g} {down_s + edge_s:g} {low:g})")
    # The operating points run on a DC supply, apart from the transient: see bench_startup
    log = run.simulate("supply_step_dc", code, f"""
{_repeat_at_trim(code)}
alter vdd dc = {low:g}
op
let vref_low_v = v(vref)
print vref_low_v
alter vdd dc = {high:g}
op
let vref_high_v = v(vref)
print vref_high_v
""", supply="dc {vdd}")
    _check_repeat(log, trimmed)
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
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if not text:
        raise BenchError(f"{variable} is not set; the rows of this bench give it (at = {{{name} = [...]}})")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{variable} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{variable} is {text}")
    return value


def bench_startup(run: Run) -> dict:
    ramp_us = _parameter("ramp_us")
    if ramp_us <= 0:
        raise BenchError(f"SIGNOFF_RAMP_US is {ramp_us:g}")
    stop_us = ramp_us + AFTER_RAMP_US
    code, _, trimmed = search(run)
    # The operating points run on a DC supply, in a run of their own. Where ngspice falls back on
    # a transient to find one, it takes a ramped supply at 0 V and ends with every current off.
    log = run.simulate("startup_dc", code, f"""
op
let vref_final_v = v(vref)
print vref_final_v
{_repeat_at_trim(code)}
""", supply="dc {vdd}")
    _check_repeat(log, trimmed)
    final = read(log, ["vref_final_v"])["vref_final_v"]
    low, high = FINAL_VREF_V
    if not low <= final <= high:
        raise BenchError(f"the trimmed DC VREF is {final:.6g} V, outside {low} to {high} V, so start-up has no "
                         "operating point to settle to")
    # TRIM bits follow the ramped supply, as they would tied to VDD and VSS
    run.simulate("startup", code, f"""
tran 10n {stop_us:g}u 0 {MAX_STEP_NS}n
wrdata startup.txt v(vref) v(xdut.na) v({run.nq})
""", supply=f"dc {{vdd}} pwl(0 0 {ramp_us:g}u {{vdd}})")
    table = run.table("startup.txt", ["time", "v(vref)", "v(xdut.na)", f"v({run.nq})"])
    if table["time"][-1] < stop_us * 1e-6 * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {table['time'][-1] * 1e6:g} us of {stop_us:g} us")
    return {"code": code, "settle_us": settle_us(table["time"], table["v(vref)"], final, ramp_us * 1e-6),
            "vref_peak_v": float(table["v(vref)"].max()), "hbt_v_peak_v": hbt_peak_v(table, run.nq)}


def bench_loop(run: Run) -> dict:
    code, _, trimmed = search(run)
    original = run.netlist.read_text()
    tables = []
    for name, voltage, current in (("loop_voltage", 1, 0), ("loop_current", 0, 1)):
        opened, piece = opened_loop(original, voltage, current)
        probes = loop_probes(piece)
        lets = "\n".join(f"let {vector} = {expression}" for vector, expression in probes.items())
        run.netlist = run.folder / f"bandgap_{name}.spice"
        run.netlist.write_text(opened)
        log = run.simulate(name, code, f"""
{_repeat_at_trim(code)}
ac dec {LOOP_POINTS_PER_DECADE} {LOOP_FIRST_HZ} {LOOP_LAST_HZ:g}
{lets}
wrdata {name}.txt {' '.join(probes)}
""", supply="dc {vdd}")
        _check_repeat(log, trimmed)
        tables.append(run.table(f"{name}.txt", ["frequency"] + list(probes)))
    frequencies, voltage_ratio, current_ratio = injection_ratios(*tables)
    return {"code": code, **margins(frequencies, loop_gain(voltage_ratio, current_ratio))}


def bench_startup_offset(run: Run) -> dict:
    # The trim search runs with the offset in place, as a 27 C trim of the part would
    offset_mv = _parameter("offset_mv")
    shifted = run.folder / "bandgap_offset.spice"
    shifted.write_text(with_offset(run.netlist.read_text(), offset_mv))
    run.netlist = shifted
    return bench_startup(run)


BENCHES = {"trim": bench_trim, "dc": bench_dc, "tc": bench_tc, "psrr": bench_psrr, "supply_step": bench_supply_step,
           "startup": bench_startup,
           "startup_offset": bench_startup_offset, "loop": bench_loop}


def main(argv) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m blocks.bandgap.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures = BENCHES[bench](Run(bench))
    except (BenchError, trim.TrimError, FigureError, OSError) as error:
        print(f"bandgap {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
