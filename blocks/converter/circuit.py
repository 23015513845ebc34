"""The converter's analog cells, their devices and connections, from one table of sizes."""

from porcell.netlist import subcircuit, um

# Ports of each cell in the order of its .subckt
PORTS = {
    "vcm_bias": [("VDD", "inout"), ("VSS", "inout"), ("VBN", "inout"), ("VBP", "out"), ("VCM", "out"),
                 ("VTH", "out"), ("DUMMY", "inout")],
    "vi_converter": [("VDD", "inout"), ("VSS", "inout"), ("VIN", "in"), ("VBN", "in"), ("VBP", "in"),
                     ("OUT", "out")],
    "ref_converter": [("VDD", "inout"), ("VSS", "inout"), ("VREF", "in"), ("VBN", "in"), ("VBP", "in"),
                      ("ISW", "out")],
    "ref_switch": [("VSS", "inout"), ("REF", "in"), ("REFB", "in"), ("ISW", "inout"), ("SUM", "inout"),
                   ("DUMMY", "inout")],
    "integrator": [("VDD", "inout"), ("VSS", "inout"), ("VCM", "in"), ("VBN", "in"), ("RESET", "in"),
                   ("SUM", "inout"), ("OUT", "out")],
    "comparator": [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INM", "in"), ("VBP", "in"),
                   ("CLK", "in"), ("DEC", "out")],
    # The analog cells wired as the modulator will wire them, without its flip-flop
    "sd_analog": [("VDD", "inout"), ("VSS", "inout"), ("VIN", "in"), ("VREF", "in"), ("REF", "in"),
                  ("REFB", "in"), ("RESET", "in"), ("CLK", "in"), ("VBN", "inout"), ("DEC", "out"),
                  ("OUT", "out")],
}
CELLS = ("vcm_bias", "vi_converter", "ref_converter", "ref_switch", "integrator", "comparator")
TOP = "sd_analog"
RPPD_W = 1.0
REFERENCE_RATIO = 4


def port_names(cell):
    return [port for port, _ in PORTS[cell]]


class Devices:
    """A cell's device list as (kind, name, parameters, pins). A device of several units is
    repeated as X<name>_<n>, each unit of the size given, so that ratios are whole units."""

    def __init__(self, sizes):
        self.sizes = sizes
        self.found = []

    def mos(self, kind, name, drain, gate, source, width, length, units=1, bulk=None):
        width, length = self.sizes.get(width, width), self.sizes.get(length, length)
        units = int(self.sizes.get(units, units))
        bulk = bulk or ("VSS" if kind == "nmos" else "VDD")
        fingers = "2" if isinstance(width, str) or width >= 2.0 else "1"
        for index in range(1, units + 1):
            self.found.append((kind, f"X{name}_{index}" if units > 1 else f"X{name}",
                               {"w": um(width), "l": um(length), "ng": fingers, "m": "1"},
                               {"D": drain, "G": gate, "S": source, "B": bulk}))

    def string(self, name, one, two, units, length):
        """units rppd units in series from one to two."""
        units = int(self.sizes.get(units, units))
        nets = [one] + [f"{name}_{index}" for index in range(1, units)] + [two]
        for index in range(units):
            self.found.append(("rppd", f"X{name}_{index + 1}",
                               {"w": um(RPPD_W), "l": um(self.sizes.get(length, length)), "m": "1", "b": "0"},
                               {"P": nets[index], "M": nets[index + 1], "body": "VSS"}))

    def caps(self, name, top, bottom, units, side):
        """units cap_cmim units in parallel, top plate first."""
        side = self.sizes.get(side, side)
        for index in range(1, int(self.sizes.get(units, units)) + 1):
            self.found.append(("cmim", f"X{name}_{index}", {"w": um(side), "l": um(side), "m": "1"},
                               {"c0": top, "c1": bottom}))

    def cell(self, name, cell, **pins):
        self.found.append(("cell", name, {"cell": cell}, {port: pins[port] for port in port_names(cell)}))


def bias_sink(found, name, net, units):
    found.mos("nmos", name, net, "VBN", "VSS", "w_bn", "l_bn", units)


def bias_source(found, name, net, units):
    found.mos("pmos", name, net, "VBP", "VDD", "w_bp", "l_bp", units)


def vcm_bias(sizes):
    found = Devices(sizes)
    # The bandgap's IBIAS enters the diode on VBN; a copy sets VBP
    found.mos("nmos", "MBN", "VBN", "VBN", "VSS", "w_bn", "l_bn")
    bias_sink(found, "MBPN", "VBP", 1)
    found.mos("pmos", "MBP", "VBP", "VBP", "VDD", "w_bp", "l_bp")
    # The bias lines reach every cell; capacitors hold them against the switching
    found.caps("CBN", "VBN", "VSS", "bias_cap_units", "small_cap_side")
    found.caps("CBP", "VBP", "VDD", "bias_cap_units", "small_cap_side")
    # V_CM above the threshold by the drop on XRTH, both on an nmos diode
    bias_source(found, "MCM", "VG", "cm_units")
    found.mos("nmos", "MREP", "VG", "VG", "VCM", "w_replica", "l_replica")
    found.string("RTH", "VCM", "VTH", "th_units", "r_unit_l")
    found.mos("nmos", "MD", "VTH", "VTH", "VSS", "w_stack", "l_stack")
    # The dummy node's follower, units of the replica, which carries I_SW at V_CM
    found.mos("nmos", "MFD", "VDD", "VG", "DUMMY", "w_replica", "l_replica", "follower_units")
    bias_sink(found, "MDS", "DUMMY", "dummy_sink_units")
    # The follower's gate is the replica's, so each reference step kicks VG and V_CM; capacitors
    # hold both
    found.caps("CVG", "VG", "VSS", "cm_cap_units", "small_cap_side")
    found.caps("CCM", "VCM", "VSS", "cm_cap_units", "small_cap_side")
    return found.found


def _converter(found, vin, out):
    """The voltage-to-current front end and its pmos regulated-cascode mirror, whose output
    XMC2 sources vin / R into out."""
    # Amplifier: pmos pair, VIN on the non-inverting side, two stages
    bias_source(found, "MAT", "AT", "amp_tail_units")
    found.mos("pmos", "MA1", "A1", "S", "AT", "w_ain", "l_ain", bulk="AT")
    found.mos("pmos", "MA2", "A2", vin, "AT", "w_ain", "l_ain", bulk="AT")
    found.mos("nmos", "MA3", "A1", "A1", "VSS", "w_aload", "l_aload")
    found.mos("nmos", "MA4", "A2", "A1", "VSS", "w_aload", "l_aload")
    found.mos("nmos", "MA5", "G", "A2", "VSS", "w_aload", "l_aload", "amp_out_units")
    bias_source(found, "MA6", "G", "amp_out_units")
    found.caps("CA", "A2", "G", "amp_cc_units", "small_cap_side")
    # Follower and the resistor: the follower's drain current is VIN / R
    found.mos("nmos", "MF", "PG", "G", "S", "w_follower", "l_follower")
    found.string("R", "S", "VSS", "r_units", "r_unit_l")
    # Mirror: XMR1 and XMR2 hold both mirror drains at one voltage below VDD
    found.mos("pmos", "MP1", "X1", "PG", "VDD", "w_pmirror", "l_pmirror")
    found.mos("pmos", "MC1", "PG", "C1", "X1", "w_pcascode", "l_pcascode")
    found.mos("pmos", "MR1", "C1", "X1", "VDD", "w_pregulator", "l_pregulator")
    bias_sink(found, "MRL1", "C1", 1)
    found.mos("pmos", "MP2", "X2", "PG", "VDD", "w_pmirror", "l_pmirror")
    found.mos("pmos", "MC2", out, "C2", "X2", "w_pcascode", "l_pcascode")
    found.mos("pmos", "MR2", "C2", "X2", "VDD", "w_pregulator", "l_pregulator")
    bias_sink(found, "MRL2", "C2", 1)


def vi_converter(sizes):
    found = Devices(sizes)
    _converter(found, "VIN", "OUT")
    return found.found


def ref_converter(sizes):
    found = Devices(sizes)
    _converter(found, "VREF", "NG")
    # Reference mirror, 1:4, its drains held at one voltage by XMRN1 and XMRN2
    found.mos("nmos", "MN1", "Y1", "NG", "VSS", "w_nmirror", "l_nmirror")
    found.mos("nmos", "MNC1", "NG", "E1", "Y1", "w_ncascode", "l_ncascode")
    found.mos("nmos", "MRN1", "E1", "Y1", "VSS", "w_nregulator", "l_nregulator")
    bias_source(found, "MRNL1", "E1", 1)
    found.mos("nmos", "MN2", "Y2", "NG", "VSS", "w_nmirror", "l_nmirror", REFERENCE_RATIO)
    found.mos("nmos", "MNC2", "ISW", "E2", "Y2", "w_ncascode", "l_ncascode", REFERENCE_RATIO)
    found.mos("nmos", "MRN2", "E2", "Y2", "VSS", "w_nregulator", "l_nregulator")
    bias_source(found, "MRNL2", "E2", 1)
    return found.found


def ref_switch(sizes):
    found = Devices(sizes)
    found.mos("nmos", "MS1", "SUM", "REF", "ISW", "w_switch", "l_switch")
    found.mos("nmos", "MS2", "DUMMY", "REFB", "ISW", "w_switch", "l_switch")
    return found.found


def integrator(sizes):
    found = Devices(sizes)
    # First stage: nmos pair, SUM on the mirror's diode side, which inverts
    found.mos("nmos", "MIT", "IT", "VBN", "VSS", "w_int_tail", "l_bn", "int_tail_units")
    found.mos("nmos", "MI1", "B1", "SUM", "IT", "w_iin", "l_iin")
    found.mos("nmos", "MI2", "B2", "VCM", "IT", "w_iin", "l_iin")
    found.mos("pmos", "MIL1", "B1", "B1", "VDD", "w_iload", "l_iload")
    found.mos("pmos", "MIL2", "B2", "B1", "VDD", "w_iload", "l_iload")
    # Output stage: a pmos that sources each reference step's current, an nmos sink
    found.mos("pmos", "MO", "OUT", "B2", "VDD", "w_iout", "l_iout")
    found.mos("nmos", "MOL", "OUT", "VBN", "VSS", "w_int_sink", "l_bn", "int_out_units")
    # Miller capacitor with a resistor in series, which moves the zero into the left half plane
    found.caps("CI", "B2", "CZ", "int_cc_units", "small_cap_side")
    found.string("RZ", "CZ", "OUT", "int_rz_units", "r_unit_l")
    # Feedback capacitor, its top plate on the summing node, and the reset switch
    found.caps("CF", "SUM", "OUT", "feedback_units", "feedback_side")
    found.mos("nmos", "MRS", "OUT", "RESET", "SUM", "w_reset", "l_reset")
    return found.found


def comparator(sizes):
    found = Devices(sizes)
    # Preamplifier: pmos pair into nmos diodes; INP high pulls PA low
    bias_source(found, "MCT", "CT", "cmp_tail_units")
    found.mos("pmos", "MCP1", "PA", "INP", "CT", "w_cin", "l_cin", bulk="CT")
    found.mos("pmos", "MCP2", "PB", "INM", "CT", "w_cin", "l_cin", bulk="CT")
    found.mos("nmos", "MCL1", "PA", "PA", "VSS", "w_cload", "l_cload")
    found.mos("nmos", "MCL2", "PB", "PB", "VSS", "w_cload", "l_cload")
    # Clock inverter: the latch decides while CLK is low
    found.mos("pmos", "MKP", "CLKB", "CLK", "VDD", 2.0, 0.45)
    found.mos("nmos", "MKN", "CLKB", "CLK", "VSS", 1.0, 0.45)
    # Latch: precharged high while CLK is high, PB above PA pulls QP low
    found.mos("nmos", "MLT", "LT", "CLKB", "VSS", "w_latch", "l_latch", 2)
    found.mos("nmos", "MLI1", "DA", "PA", "LT", "w_latch", "l_latch")
    found.mos("nmos", "MLI2", "DB", "PB", "LT", "w_latch", "l_latch")
    found.mos("nmos", "MLN1", "QN", "QP", "DA", "w_latch", "l_latch")
    found.mos("nmos", "MLN2", "QP", "QN", "DB", "w_latch", "l_latch")
    found.mos("pmos", "MLP1", "QN", "QP", "VDD", "w_latch", "l_latch")
    found.mos("pmos", "MLP2", "QP", "QN", "VDD", "w_latch", "l_latch")
    for name, net in (("MPQN", "QN"), ("MPQP", "QP"), ("MPDA", "DA"), ("MPDB", "DB")):
        found.mos("pmos", name, net, "CLKB", "VDD", 1.0, 0.45)
    # Inverters give QP and QN equal loads whatever the hold latch holds; a latch that loaded
    # them unequally would favour its last decision.
    _inverter(found, "SP", "QP", "SETP")
    _inverter(found, "SN", "QN", "SETN")
    # Hold latch of two NOR gates: QP low sets DEC, QN low clears it
    _nor(found, "NS", "SETP", "DEC", "DECB")
    _nor(found, "NR", "SETN", "DECB", "DEC")
    return found.found


def _inverter(found, name, one, out):
    found.mos("pmos", f"M{name}P", out, one, "VDD", 2.0, 0.45)
    found.mos("nmos", f"M{name}N", out, one, "VSS", 1.0, 0.45)


def _nor(found, name, one, two, out):
    found.mos("pmos", f"M{name}P1", f"{name}M", one, "VDD", 2.0, 0.45)
    found.mos("pmos", f"M{name}P2", out, two, f"{name}M", 2.0, 0.45)
    found.mos("nmos", f"M{name}N1", out, one, "VSS", 1.0, 0.45)
    found.mos("nmos", f"M{name}N2", out, two, "VSS", 1.0, 0.45)


def sd_analog(sizes):
    found = Devices(sizes)
    supply = {"VDD": "VDD", "VSS": "VSS"}
    found.cell("XBIAS", "vcm_bias", **supply, VBN="VBN", VBP="VBP", VCM="VCM", VTH="VTH", DUMMY="DUMMY")
    found.cell("XVI", "vi_converter", **supply, VIN="VIN", VBN="VBN", VBP="VBP", OUT="SUM")
    found.cell("XREF", "ref_converter", **supply, VREF="VREF", VBN="VBN", VBP="VBP", ISW="ISW")
    found.cell("XSW", "ref_switch", VSS="VSS", REF="REF", REFB="REFB", ISW="ISW", SUM="SUM", DUMMY="DUMMY")
    found.cell("XINT", "integrator", **supply, VCM="VCM", VBN="VBN", RESET="RESET", SUM="SUM", OUT="OUT")
    # The reference is requested while the integrator's output is below the threshold
    found.cell("XCMP", "comparator", **supply, INP="VTH", INM="OUT", VBP="VBP", CLK="CLK", DEC="DEC")
    return found.found


BUILDERS = {"vcm_bias": vcm_bias, "vi_converter": vi_converter, "ref_converter": ref_converter,
            "ref_switch": ref_switch, "integrator": integrator, "comparator": comparator, "sd_analog": sd_analog}


def devices(cell, sizes):
    return BUILDERS[cell](sizes)


def spice(sizes, cells=CELLS + (TOP,)):
    """The cells as SPICE lines, for studies that vary the sizes (sizes may then be SPICE
    expressions such as '{w_ain}')."""
    ports = {cell: port_names(cell) for cell in PORTS}
    return "".join(subcircuit(cell, PORTS[cell], devices(cell, sizes), ports) for cell in cells)
