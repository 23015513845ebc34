"""The bandgap's devices and their connections, from one table of sizes."""

from porcell.netlist import subcircuit, times as _times, um

# Ports in the order of the .subckt
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("VREF", "out"),
         ("TRIM0", "in"), ("TRIM1", "in"), ("TRIM2", "in"), ("TRIM3", "in"), ("TRIM4", "in"),
         ("IBIAS1", "out"), ("IBIAS2", "out")]

A_UNITS, B_UNITS = 4, 32
TRIM_BITS = 5
RPPD_W = 1.0        # rppd width of every ratio resistor and of the units
# Trim segments as (units in series, strings in parallel), bit 0 first
TRIM_SEGMENTS = ((1, 4), (1, 2), (2, 2), (2, 1), (4, 1))
SWITCH_UNITS = 4    # each trim switch is four units of two fingers
SWITCH_FINGERS = 8
UNIT_COUNTS = ("r1_units", "r2_units", "rtop_units", "rbot_units")

# Ports of bandgap_core in the order of its .subckt, and the nets they meet in bandgap
CORE_PORTS = [("VREF", "inout"), ("NA", "out"), ("NB", "out"),
              ("TRIMB0", "in"), ("TRIMB1", "in"), ("TRIMB2", "in"), ("TRIMB3", "in"), ("TRIMB4", "in"),
              ("VSS", "inout")]
CORE_PORTS_IN_BANDGAP = ["VREF", "NA", "NB", "TRIMB0", "TRIMB1", "TRIMB2", "TRIMB3", "TRIMB4", "VSS"]

CMIM_F_PER_UM2 = 1.5e-15

# Units of two fingers of the transistors of bandgap's matched arrays; every other transistor
# is one unit
MOS_UNITS = {"MIA": 4, "MIB": 4, "MLA": 2, "MLB": 2, "MT": 4, "MB3": 2, "MB4": 2,
             "MCL": 8, "MPASS": 16, "MLEG1": 2, "MLEG2": 2, "MSENSE": 2}


def uneven_counts(sizes, segments=TRIM_SEGMENTS):
    """The strings and trim segments whose count of units the two rows of the array cannot hold:
    every count must be whole and even."""
    def even(count):
        return (not isinstance(count, bool) and isinstance(count, (int, float)) and count > 0
                and float(count).is_integer() and int(count) % 2 == 0)

    missing = [name for name in UNIT_COUNTS if name not in sizes]
    if missing:
        raise ValueError(f"the sizes have no {', '.join(missing)}")
    found = [name for name in UNIT_COUNTS if not even(sizes[name])]
    return found + [f"trim bit {bit}" for bit, (series, parallel) in enumerate(segments) if not even(series * parallel)]


def core_devices(sizes, rounded=True):
    """(kind, name, parameters, pins) for every device of bandgap_core. Rounded, every ratio
    resistor is a string of whole rppd units as the layout draws them; otherwise each is one
    device of its sized length, as the sizing study simulates it (sizes may then be SPICE
    expressions such as '{r2_l}')."""
    found = []

    def rppd(name, one, two, length, width=RPPD_W):
        found.append(("rppd", name, {"w": um(width), "l": um(length), "m": "1", "b": "0"},
                      {"P": one, "M": two, "body": "VSS"}))

    def string(name, one, two, count, first=1):
        """count units in series from one to two, named X<name>_<n> from n = first on."""
        inner = [f"{name}_{first + index}" for index in range(count - 1)]
        nets = [one] + inner + [two]
        for index in range(count):
            rppd(f"X{name}_{first + index}", nets[index], nets[index + 1], sizes["unit_l"])

    # Core: 4 A units against 32 B units, all diode-connected
    for index in range(1, A_UNITS + 1):
        found.append(("npn", f"XQA_{index}", {"Nx": "1"}, {"C": "NA", "B": "NA", "E": "VSS", "S": "VSS"}))
    for index in range(1, B_UNITS + 1):
        found.append(("npn", f"XQB_{index}", {"Nx": "1"}, {"C": "NQ", "B": "NQ", "E": "VSS", "S": "VSS"}))

    # Ratio resistors and the divider from VREF to the core node VC
    if rounded:
        string("R1", "NB", "NQ", sizes["r1_units"])
        string("R2A", "VS", "NA", sizes["r2_units"])
        string("R2B", "VS", "NB", sizes["r2_units"])
        string("RTOP", "VREF", "VC", sizes["rtop_units"])
        string("RBOT", "VC", "VSS", sizes["rbot_units"])
    else:
        rppd("XR1", "NB", "NQ", sizes["r1_l"])
        rppd("XR2A", "VS", "NA", sizes["r2_l"])
        rppd("XR2B", "VS", "NB", sizes["r2_l"])
        rppd("XRTOP", "VREF", "VC", sizes["rtop_l"])
        rppd("XRBOT", "VC", "VSS", sizes["rbot_l"])

    # PTAT trim: binary segments of the common resistor, each shorted while its bit is low.
    # Rounded, the LSB is four units in parallel, and bit 2 is two strings of two units in
    # parallel, so that every segment has an even number of units for the two-row array.
    # The fixed part of the common resistor rounds to no unit, so VC is the top of the trim.
    if rounded:
        top = "VC"
    else:
        rppd("XRC0", "VC", f"T{TRIM_BITS}", sizes["rc0_l"], sizes["trim_w"])
        top = f"T{TRIM_BITS}"
    for bit in reversed(range(TRIM_BITS)):
        upper = top if bit == TRIM_BITS - 1 else f"T{bit + 1}"
        lower = f"T{bit}" if bit else "VS"
        if rounded:
            series, parallel = TRIM_SEGMENTS[bit]
            for strand in range(parallel):
                string(f"RT{bit}", upper, lower, series, first=strand * series + 1)
        else:
            rppd(f"XRT{bit}", upper, lower, _times(sizes["rlsb_l"], 2 ** bit), sizes["trim_w"])
        for unit in range(1, SWITCH_UNITS + 1):
            found.append(("nmos", f"XMSW{bit}_{unit}",
                          {"w": um(_times(sizes["w_switch"], 1 / SWITCH_UNITS)), "l": um(0.45),
                           "ng": str(SWITCH_FINGERS // SWITCH_UNITS), "m": "1"},
                          {"D": upper, "G": f"TRIMB{bit}", "S": lower, "B": "VSS"}))
    return found


def devices(sizes, rounded=True):
    """(kind, name, parameters, pins) for every device of bandgap, with bandgap_core as one
    instance XCORE. Every transistor is drawn in units of two fingers, X<name>_<n>, and every
    resistor and capacitor in units, as the layout draws them."""
    found = [("cell", "XCORE", {"cell": "bandgap_core"}, dict(zip([port for port, _ in CORE_PORTS], CORE_PORTS_IN_BANDGAP)))]

    def mos(kind, name, drain, gate, source, bulk, width, length):
        # A device of one unit keeps its plain name
        count = MOS_UNITS.get(name, 1)
        for index in range(1, count + 1):
            found.append((kind, f"X{name}_{index}" if count > 1 else f"X{name}",
                          {"w": um(_times(width, 1 / count)), "l": um(length), "ng": "2", "m": "1"},
                          {"D": drain, "G": gate, "S": source, "B": bulk}))

    def string(name, one, two, count, length):
        inner = [f"{name}_{index}" for index in range(1, count)]
        nets = [one] + inner + [two]
        for index in range(count):
            found.append(("rppd", f"X{name}_{index + 1}", {"w": um(RPPD_W), "l": um(length), "m": "1", "b": "0"},
                          {"P": nets[index], "M": nets[index + 1], "body": "VSS"}))

    def caps(name, plate, count):
        # The top plates are the array's common sheet on VSS
        side = sizes["cap_unit_side"]
        for index in range(1, count + 1):
            found.append(("cmim", f"X{name}_{index}", {"w": um(side), "l": um(side), "m": "1"},
                          {"c0": "VSS", "c1": plate}))

    # Trim inverters on the filtered VDDT. The switches' gates couple into the core, so their
    # inverters carry no current but leakage from the filter of XRF and XCF.
    string("RF", "VDD", "VDDT", sizes["rf_units"], sizes["bias_unit_l"])
    caps("CF", "VDDT", sizes["cf_units"])
    for bit in reversed(range(TRIM_BITS)):
        mos("pmos", f"MTP{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VDDT", "VDDT", 1.0, 0.45)
        mos("nmos", f"MTN{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS", 0.6, 0.45)

    # Amplifier bias, free of the core and of VDD: a PTAT current from XRB in a PMOS-NMOS loop.
    # The grounded-gate XMB0 only starts the loop; once VBN is up, XMS1 holds XMS2 off.
    mos("pmos", "MB3", "VBP", "VBP", "VDD", "VDD", sizes["w_tail"], sizes["l_tail"])
    mos("pmos", "MB4", "VBN", "VBP", "VDD", "VDD", sizes["w_tail"], sizes["l_tail"])
    mos("nmos", "MB1", "VBN", "VBN", "VSS", "VSS", sizes["w_bn"], sizes["l_bn"])
    mos("nmos", "MB2", "VBP", "VBN", "NRB", "VSS", sizes["w_bnk"], sizes["l_bn"])
    string("RB", "NRB", "VSS", sizes["rb_units"], sizes["bias_unit_l"])
    mos("pmos", "MB0", "BS", "VSS", "VDD", "VDD", sizes["w_bias"], sizes["l_bias"])
    mos("nmos", "MS1", "BS", "VBN", "VSS", "VSS", 2.0, 1.0)
    mos("nmos", "MS2", "VBP", "BS", "VSS", "VSS", 0.6, 4.0)

    # First stage: pmos pair on the two branch tops, nmos mirror load. The tail is the two
    # copies of the bias current that XMT1 and XMT2 were, as one group of units.
    mos("pmos", "MT", "TAIL", "VBP", "VDD", "VDD", _times(sizes["w_tail"], 2), sizes["l_tail"])
    mos("pmos", "MIA", "D1A", "NA", "TAIL", "TAIL", sizes["w_in"], sizes["l_in"])
    mos("pmos", "MIB", "D1B", "NB", "TAIL", "TAIL", sizes["w_in"], sizes["l_in"])
    mos("nmos", "MLA", "D1A", "D1A", "VSS", "VSS", sizes["w_load"], sizes["l_load"])
    mos("nmos", "MLB", "D1B", "D1A", "VSS", "VSS", sizes["w_load"], sizes["l_load"])

    # Second stage: a cascoded nmos into the diode XMCL, which the pass device and the legs
    # mirror. The diode holds the pass device's gate to VDD at every frequency, so the supply
    # does not reach VREF through the pass device. The cascode's gate sits on VREF.
    mos("nmos", "MCS", "CSD", "D1B", "VSS", "VSS", sizes["w_cs"], sizes["l_cs"])
    mos("nmos", "MCC", "GATE", "VREF", "CSD", "VSS", sizes["w_cc"], sizes["l_cc"])
    mos("pmos", "MCL", "GATE", "GATE", "VDD", "VDD", sizes["w_cl"], sizes["l_pass"])

    # Dominant pole on the first stage's output, and a capacitor on VREF
    caps("CC", "D1B", sizes["cc_units"])
    caps("COUT", "VREF", sizes["cout_units"])

    # Pass device and the bias legs, which copy its current
    mos("pmos", "MPASS", "VREF", "GATE", "VDD", "VDD", sizes["w_pass"], sizes["l_pass"])
    mos("pmos", "MLEG1", "IBIAS1", "GATE", "VDD", "VDD", sizes["w_leg"], sizes["l_pass"])
    mos("pmos", "MLEG2", "IBIAS2", "GATE", "VDD", "VDD", sizes["w_leg"], sizes["l_pass"])

    # Start-up: a copy of the pass current against a threshold from the bias. Below it the
    # inverter pulls the gate down, and XMSD charges the first stage's output, which would
    # otherwise wait for a small error current to charge XCC.
    mos("pmos", "MSENSE", "X", "GATE", "VDD", "VDD", sizes["w_leg"], sizes["l_pass"])
    mos("nmos", "MTH", "X", "VBN", "VSS", "VSS", sizes["w_th"], sizes["l_bn"])
    mos("pmos", "MYP", "Y", "X", "VDD", "VDD", 1.0, 0.45)
    mos("nmos", "MYN", "Y", "X", "VSS", "VSS", 0.6, 0.45)
    mos("nmos", "MSU", "GATE", "Y", "VSS", "VSS", sizes["w_startup"], sizes["l_startup"])
    mos("pmos", "MSD", "D1B", "X", "VDD", "VDD", sizes["w_kick"], sizes["l_kick"])
    return found


def spice(sizes, rounded=True):
    """bandgap_core and bandgap as SPICE lines, for studies that vary the sizes."""
    ports = {"bandgap_core": [port for port, _ in CORE_PORTS]}
    return (subcircuit("bandgap_core", CORE_PORTS, core_devices(sizes, rounded))
            + subcircuit("bandgap", PORTS, devices(sizes), ports))
