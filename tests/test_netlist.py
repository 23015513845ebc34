import pytest

from porcell.netlist import design_sizes, device_line, subcircuit, times, um


def test_lengths_in_um_and_expressions():
    assert um(2.5) == "2.5u"
    assert um("{w_in}") == "{w_in*1e-6}"
    assert times(4.0, 0.25) == 1.0
    assert times("w_in", 0.25) == "{w_in*0.25}"


def test_each_kind_of_device_line():
    mos = device_line("nmos", "XM1", {"w": "2u", "l": "1u", "ng": "2"}, {"D": "d", "G": "g", "S": "s", "B": "b"})
    assert mos == "XM1 d g s b sg13_hv_nmos w=2u l=1u ng=2 m=1"
    rppd = device_line("rppd", "XR1", {"w": "1u", "l": "10u"}, {"P": "a", "M": "b", "body": "VSS"})
    assert rppd == "XR1 a b VSS rppd w=1u l=10u b=0 m=1"
    cap = device_line("cmim", "XC1", {"w": "5u", "l": "5u"}, {"c0": "top", "c1": "bottom"})
    assert cap == "XC1 top bottom cap_cmim w=5u l=5u m=1"
    npn = device_line("npn", "XQ1", {"Nx": "1"}, {"C": "c", "B": "b", "E": "e", "S": "VSS"})
    assert npn == "XQ1 c b e VSS npn13G2 Nx=1"


def test_a_cell_is_wired_in_the_order_of_its_ports():
    ports = {"buffer": ["Y", "A", "VSS"]}
    line = device_line("cell", "XB", {"cell": "buffer"}, {"A": "in", "Y": "out", "VSS": "0"}, ports)
    assert line == "XB out in 0 buffer"


def test_an_unknown_kind_raises():
    with pytest.raises(ValueError, match="unknown device kind"):
        device_line("diode", "XD1", {}, {})


def test_a_subcircuit_lists_its_ports_and_ends():
    text = subcircuit("pair", [("A", "in"), ("B", "out")],
                      [("rppd", "XR1", {"w": "1u", "l": "2u"}, {"P": "A", "M": "B", "body": "VSS"})])
    assert text.splitlines() == [".subckt pair A B", "XR1 A B VSS rppd w=1u l=2u b=0 m=1", ".ends"]


def test_design_sizes_lay_the_study_over_the_table(tmp_path):
    (tmp_path / "sizes.toml").write_text("[parameters]\nw = 2.0\nl = 1.0\n")
    (tmp_path / "parameters.toml").write_text("[parameters]\nw = 3.5\n")
    assert design_sizes(tmp_path) == {"w": 3.5, "l": 1.0}


@pytest.mark.parametrize("study", ["[parameters]\nw = \"wide\"\n", "[parameters]\nw = true\n", "[study]\nseed = 1\n"])
def test_a_size_that_is_no_number_or_a_missing_table_fails(tmp_path, study):
    (tmp_path / "sizes.toml").write_text("[parameters]\nw = 2.0\n")
    (tmp_path / "parameters.toml").write_text(study)
    with pytest.raises(ValueError):
        design_sizes(tmp_path)


def test_a_missing_study_file_fails(tmp_path):
    (tmp_path / "sizes.toml").write_text("[parameters]\nw = 2.0\n")
    with pytest.raises(OSError):
        design_sizes(tmp_path)
