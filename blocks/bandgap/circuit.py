"""The bandgap's devices and their connections, from one table of sizes."""

# Ports in the order of the .subckt
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("VREF", "out"),
         ("TRIM0", "in"), ("TRIM1", "in"), ("TRIM2", "in"), ("TRIM3", "in"), ("TRIM4", "in"),
         ("IBIAS1", "out"), ("IBIAS2", "out")]

A_UNITS, B_UNITS = 4, 32
TRIM_BITS = 5
RPPD_W = 1.0        # rppd width of the ratio resistors, sized by their length in um

SYMBOLS = {"nmos": "sg13g2_pr/sg13_hv_nmos.sym", "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
           "npn": "sg13g2_pr/npn13G2.sym", "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym"}

CMIM_F_PER_UM2 = 1.5e-15


def um(value):
    if isinstance(value, str):
        return "{" + value.strip("{}") + "*1e-6}"
    return f"{value:g}u"


def devices(sizes):
    """(kind, name, parameters, pins) for every device; sizes may be numbers or
    SPICE expressions such as '{r2_l}'."""
    found = []

    def mos(kind, name, drain, gate, source, bulk, width, length):
        found.append((kind, name, {"w": um(width), "l": um(length), "ng": "1", "m": "1"},
                      {"D": drain, "G": gate, "S": source, "B": bulk}))

    def rppd(name, one, two, length, width=RPPD_W):
        found.append(("rppd", name, {"w": um(width), "l": um(length), "m": "1", "b": "0"},
                      {"P": one, "M": two, "body": "VSS"}))

    def cap(name, top, bottom, side):
        found.append(("cmim", name, {"w": um(side), "l": um(side), "m": "1"}, {"c0": top, "c1": bottom}))

    # Core: 4 A units against 32 B units, all diode-connected
    for index in range(1, A_UNITS + 1):
        found.append(("npn", f"XQA{index}", {"Nx": "1"}, {"C": "NA", "B": "NA", "E": "VSS", "S": "VSS"}))
    for index in range(1, B_UNITS + 1):
        found.append(("npn", f"XQB{index}", {"Nx": "1"}, {"C": "NQ", "B": "NQ", "E": "VSS", "S": "VSS"}))
    rppd("XR1", "NB", "NQ", sizes["r1_l"])
    rppd("XR2A", "VS", "NA", sizes["r2_l"])
    rppd("XR2B", "VS", "NB", sizes["r2_l"])

    # Divider from VREF to the core node VC
    rppd("XRTOP", "VREF", "VC", sizes["rtop_l"])
    rppd("XRBOT", "VC", "VSS", sizes["rbot_l"])

    # PTAT trim: binary segments of the common resistor, each shorted while its bit is low.
    # The segments are wide, so that no short segment sees a high field when the core starts.
    # The switches' gates couple into the core, so their inverters run from a filtered VDDT,
    # which carries no current but leakage.
    rppd("XRF", "VDD", "VDDT", sizes["rf_l"])
    cap("XCF", "VDDT", "VSS", sizes["cf_side"])
    rppd("XRC0", "VC", f"T{TRIM_BITS}", sizes["rc0_l"], sizes["trim_w"])
    for bit in reversed(range(TRIM_BITS)):
        upper, lower = f"T{bit + 1}", (f"T{bit}" if bit else "VS")
        rppd(f"XRT{bit}", upper, lower, _times(sizes["rlsb_l"], 2 ** bit), sizes["trim_w"])
        mos("nmos", f"XMSW{bit}", upper, f"TRIMB{bit}", lower, "VSS", sizes["w_switch"], 0.45)
        mos("pmos", f"XMTP{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VDDT", "VDDT", 1.0, 0.45)
        mos("nmos", f"XMTN{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS", 0.5, 0.45)

    # Amplifier bias, free of the core and of VDD: a PTAT current from XRB in a PMOS-NMOS loop.
    # The grounded-gate XMB0 only starts the loop; once VBN is up, XMS1 holds XMS2 off.
    mos("pmos", "XMB3", "VBP", "VBP", "VDD", "VDD", sizes["w_tail"], sizes["l_tail"])
    mos("pmos", "XMB4", "VBN", "VBP", "VDD", "VDD", sizes["w_tail"], sizes["l_tail"])
    mos("nmos", "XMB1", "VBN", "VBN", "VSS", "VSS", sizes["w_bn"], sizes["l_bn"])
    mos("nmos", "XMB2", "VBP", "VBN", "NRB", "VSS", sizes["w_bnk"], sizes["l_bn"])
    rppd("XRB", "NRB", "VSS", sizes["rb_l"])
    mos("pmos", "XMB0", "BS", "VSS", "VDD", "VDD", sizes["w_bias"], sizes["l_bias"])
    mos("nmos", "XMS1", "BS", "VBN", "VSS", "VSS", 2.0, 1.0)
    mos("nmos", "XMS2", "VBP", "BS", "VSS", "VSS", 0.5, 4.0)

    # First stage: pmos pair on the two branch tops, nmos mirror load
    mos("pmos", "XMT1", "TAIL", "VBP", "VDD", "VDD", sizes["w_tail"], sizes["l_tail"])
    mos("pmos", "XMT2", "TAIL", "VBP", "VDD", "VDD", sizes["w_tail"], sizes["l_tail"])
    mos("pmos", "XMIA", "D1A", "NA", "TAIL", "TAIL", sizes["w_in"], sizes["l_in"])
    mos("pmos", "XMIB", "D1B", "NB", "TAIL", "TAIL", sizes["w_in"], sizes["l_in"])
    mos("nmos", "XMLA", "D1A", "D1A", "VSS", "VSS", sizes["w_load"], sizes["l_load"])
    mos("nmos", "XMLB", "D1B", "D1A", "VSS", "VSS", sizes["w_load"], sizes["l_load"])

    # Second stage: a cascoded nmos into the diode XMCL, which the pass device and the legs
    # mirror. The diode holds the pass device's gate to VDD at every frequency, so the supply
    # does not reach VREF through the pass device. The cascode's gate sits on VREF.
    mos("nmos", "XMCS", "CSD", "D1B", "VSS", "VSS", sizes["w_cs"], sizes["l_cs"])
    mos("nmos", "XMCC", "GATE", "VREF", "CSD", "VSS", sizes["w_cc"], sizes["l_cc"])
    mos("pmos", "XMCL", "GATE", "GATE", "VDD", "VDD", sizes["w_cl"], sizes["l_pass"])

    # Dominant pole on the first stage's output, and a capacitor on VREF
    cap("XCC", "D1B", "VSS", sizes["cc_side"])
    cap("XCOUT", "VREF", "VSS", sizes["cout_side"])

    # Pass device and the bias legs, which copy its current
    mos("pmos", "XMPASS", "VREF", "GATE", "VDD", "VDD", sizes["w_pass"], sizes["l_pass"])
    mos("pmos", "XMLEG1", "IBIAS1", "GATE", "VDD", "VDD", sizes["w_leg"], sizes["l_pass"])
    mos("pmos", "XMLEG2", "IBIAS2", "GATE", "VDD", "VDD", sizes["w_leg"], sizes["l_pass"])

    # Start-up: a copy of the pass current against a threshold from the bias. Below it the
    # inverter pulls the gate down, and XMSD charges the first stage's output, which would
    # otherwise wait for a small error current to charge XCC.
    mos("pmos", "XMSENSE", "X", "GATE", "VDD", "VDD", sizes["w_leg"], sizes["l_pass"])
    mos("nmos", "XMTH", "X", "VBN", "VSS", "VSS", sizes["w_th"], sizes["l_bn"])
    mos("pmos", "XMYP", "Y", "X", "VDD", "VDD", 1.0, 0.45)
    mos("nmos", "XMYN", "Y", "X", "VSS", "VSS", 0.5, 0.45)
    mos("nmos", "XMSU", "GATE", "Y", "VSS", "VSS", sizes["w_startup"], sizes["l_startup"])
    mos("pmos", "XMSD", "D1B", "X", "VDD", "VDD", sizes["w_kick"], sizes["l_kick"])
    return found


def _times(value, factor):
    if isinstance(value, str):
        return "{" + value.strip("{}") + f"*{factor}" + "}"
    return value * factor


def spice(sizes, name="bandgap"):
    """The same devices as SPICE lines, for studies that vary the sizes."""
    lines = [f".subckt {name} " + " ".join(port for port, _ in PORTS)]
    for kind, device, parameters, pins in devices(sizes):
        if kind == "npn":
            nets = [pins[pin] for pin in ("C", "B", "E", "S")]
            lines.append(f"{device} {' '.join(nets)} npn13G2 Nx={parameters['Nx']}")
        elif kind == "rppd":
            lines.append(f"{device} {pins['P']} {pins['M']} {pins['body']} rppd "
                         f"w={parameters['w']} l={parameters['l']} b=0 m=1")
        elif kind == "cmim":
            lines.append(f"{device} {pins['c0']} {pins['c1']} cap_cmim w={parameters['w']} l={parameters['l']} m=1")
        else:
            nets = [pins[pin] for pin in ("D", "G", "S", "B")]
            lines.append(f"{device} {' '.join(nets)} sg13_hv_{kind} w={parameters['w']} "
                         f"l={parameters['l']} ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
