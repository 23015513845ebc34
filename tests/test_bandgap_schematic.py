import re
import subprocess

import pytest

from support import ROOT, load_script

CELL = ROOT / "blocks" / "bandgap"


def devices(text):
    """Device name to (nets, sorted parameters) from a .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        parameters = sorted(word.lower() for word in words[1:] if "=" in word)
        found[words[0].upper()] = (nets, parameters)
    return found


def test_schematics_equal_their_generator():
    written = load_script(CELL / "make_sch.py").texts()
    assert sorted(written) == ["bandgap.sch", "bandgap_core.sch", "bandgap_core.sym"]
    for name, text in written.items():
        assert text == (CELL / name).read_text(), name


def test_netlist_of_the_schematic_equals_the_circuit(tmp_path):
    # The sizing study simulates circuit.spice(); sign-off simulates xschem's netlist.
    run = subprocess.run(["make", "-s", "build/netlist/bandgap.spice"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = (ROOT / "build" / "netlist" / "bandgap.spice").read_text()
    circuit = load_script(CELL / "circuit.py")
    sizes = load_script(CELL / "make_sch.py").sizes()
    expected = devices(circuit.spice(sizes))
    drawn = devices(netlist)
    assert drawn.keys() == expected.keys()
    for name, (nets, parameters) in expected.items():
        assert drawn[name][0] == nets, name
        # Parameters that both lines carry agree
        common = {p.split("=")[0] for p in parameters} & {p.split("=")[0] for p in drawn[name][1]}
        for key in common:
            assert dict(p.split("=") for p in parameters)[key] == dict(p.split("=") for p in drawn[name][1])[key], name
    assert re.search(r"^\.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS1 IBIAS2$", netlist, re.M)
    assert re.search(r"^\.subckt bandgap_core VREF NA NB TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VSS$", netlist, re.M)


def test_sizes_and_study_results_are_both_read(tmp_path):
    (tmp_path / "sizes.toml").write_text("[parameters]\nr2_l = 1.0\nw_in = 2.0\n")
    (tmp_path / "parameters.toml").write_text("[study]\nseed = 1\n[parameters]\nr2_l = 3.0\n")
    assert load_script(CELL / "make_sch.py").sizes(tmp_path) == {"r2_l": 3.0, "w_in": 2.0}


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_script(CELL / "make_sch.py").sizes(tmp_path)
