import os
import re
import shutil
import subprocess

import pytest

from porcell.xschem import Instance, SchematicError, instances, schematic, subcircuit_symbol
from support import ROOT

PORTS = [("IN", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]
NMOS = "sg13g2_pr/sg13_hv_nmos.sym"


def mirror_cell():
    return [
        Instance(NMOS, "XM1", {"w": "2u", "l": "1u", "ng": "1"}, {"D": "IN", "G": "IN", "S": "VSS", "B": "VSS"}),
        Instance(NMOS, "XM2", {"w": "8u", "l": "1u", "ng": "4", "m": "2"},
                 {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}),
        Instance("sg13g2_pr/npn13G2.sym", "XQ1", {"Nx": "2"}, {"C": "VDD", "B": "OUT", "E": "MID", "S": "VSS"}),
        Instance("sg13g2_pr/rppd.sym", "XR1", {"w": "1u", "l": "10u"}, {"P": "VDD", "M": "IN", "body": "VSS"}),
        Instance("sg13g2_pr/cap_cmim.sym", "XC1", {"w": "10u", "l": "10u"}, {"c0": "MID", "c1": "VSS"}),
    ]


def netlist(folder, cell, text):
    """Runs the rule of mk/xschem.mk on one schematic, in a HOME as empty as CI's."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the path")
    (folder / "blocks" / cell).mkdir(parents=True)
    (folder / "blocks" / cell / f"{cell}.sch").write_text(text)
    (folder / "home").mkdir(exist_ok=True)
    output = folder / "netlist" / f"{cell}.spice"
    run = subprocess.run(["make", "--no-print-directory", "-f", "mk/xschem.mk", f"XSCHEM_BLOCKS={folder / 'blocks'}",
                          f"XSCHEM_NETLISTS={folder / 'netlist'}", str(output)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300,
                         env={**os.environ, "HOME": str(folder / "home")})
    return run, output


def read_subckt(text):
    """Ports, and each device's nets, model and parameters, of the one .subckt in a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    assert lines[0].startswith(".subckt ") and lines[-1] == ".ends", text
    ports = lines[0].split()[2:]
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nets[:-1], nets[-1], dict(word.split("=", 1) for word in words if "=" in word))
    return ports, devices


def test_netlist_follows_the_cell(tmp_path):
    run, output = netlist(tmp_path, "mirror", schematic("mirror", PORTS, mirror_cell()))
    assert run.returncode == 0, run.stdout + run.stderr
    ports, devices = read_subckt(output.read_text())
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert devices == {
        "XM1": (["IN", "IN", "VSS", "VSS"], "sg13_hv_nmos", {"w": "2u", "l": "1u", "ng": "1", "m": "1"}),
        "XM2": (["OUT", "IN", "VSS", "VSS"], "sg13_hv_nmos", {"w": "8u", "l": "1u", "ng": "4", "m": "2"}),
        "XQ1": (["VDD", "OUT", "MID", "VSS"], "npn13G2", {"Nx": "2"}),
        "XR1": (["VDD", "IN", "VSS"], "rppd", {"w": "1u", "l": "10u", "m": "1", "b": "0"}),
        "XC1": (["MID", "VSS"], "cap_cmim", {"w": "10u", "l": "10u", "m": "1"}),
    }


def test_port_order_is_the_given_order(tmp_path):
    order = [PORTS[3], PORTS[1], PORTS[0], PORTS[2]]
    run, output = netlist(tmp_path, "mirror", schematic("mirror", order, mirror_cell()))
    assert run.returncode == 0, run.stdout + run.stderr
    assert read_subckt(output.read_text())[0] == ["VSS", "OUT", "IN", "VDD"]


@pytest.mark.parametrize("cell, spoil", [
    ("garbled", lambda text: "v {xschem version=3.4.7\nC {sg13g2_pr/sg13_hv_nmos.sym 0 0\n"),
    ("mirror", lambda text: text.replace("sg13_hv_nmos.sym", "sg13_hv_nmoz.sym", 1)),
], ids=["garbled", "missing symbol"])
def test_bad_schematic_fails_and_leaves_no_netlist(tmp_path, cell, spoil):
    run, output = netlist(tmp_path, cell, spoil(schematic("mirror", PORTS, mirror_cell())))
    assert run.returncode != 0
    assert "xschem wrote no .subckt" in run.stderr, run.stdout + run.stderr
    assert not output.exists()


@pytest.mark.parametrize("change, words", [
    (dict(pins={"D": "IN", "G": "IN", "S": "VSS", "X": "VSS"}), "has no pin X"),
    (dict(pins={"D": "IN", "G": "IN", "S": "VSS"}), "pin B of sg13g2_pr/sg13_hv_nmos.sym is not connected"),
    (dict(parameters={"W": "2u"}), "has no parameter W"),
    (dict(symbol="sg13g2_pr/sg13_hv_nmoz.sym"), "unknown symbol"),
    (dict(name="M1"), "must start with X"),
    (dict(name="XM[1:2]"), "vector instances are not supported"),
])
def test_bad_instance_raises(change, words):
    instances = mirror_cell()
    for key, value in change.items():
        setattr(instances[0], key, value)
    with pytest.raises(SchematicError, match=words):
        schematic("mirror", PORTS, instances)


def test_unconnected_port_raises():
    with pytest.raises(SchematicError, match="port VBIAS connects to no pin"):
        schematic("mirror", PORTS + [("VBIAS", "in")], mirror_cell())


def test_instances_of_our_own_symbols_side_by_side_keep_their_pins_apart():
    # Pins at 100 units from the centre on a grid of 200 once met those of the next device
    text, symbol = subcircuit_symbol("buffer", [("A", "in"), ("Y", "out"), ("VSS", "inout")])
    placed = [Instance(symbol.path, f"X{index}", {}, {"A": f"A{index}", "Y": f"Y{index}", "VSS": "VSS"})
              for index in range(3)]
    drawn = schematic("row", [("VSS", "inout")], placed, symbols={symbol.path: symbol})
    labels = {}
    for x, y, net in re.findall(r"^C \{devices/lab_pin\.sym\} (\S+) (\S+) \d \d \{name=l\d+ lab=(\S+)\}", drawn, re.M):
        labels.setdefault((x, y), set()).add(net)
    assert len(labels) == 9
    assert all(len(nets) == 1 for nets in labels.values())


def test_an_unknown_device_kind_raises():
    with pytest.raises(SchematicError, match="unknown device kind"):
        instances([("diode", "XD1", {}, {"A": "A", "K": "K"})])


def test_a_cell_instance_takes_its_symbol_beside_the_schematic():
    placed = instances([("cell", "XB", {"cell": "buffer"}, {"A": "IN", "Y": "OUT"})])
    assert placed == [Instance("buffer.sym", "XB", {}, {"A": "IN", "Y": "OUT"})]
