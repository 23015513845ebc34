import numpy as np
import pytest

from porcell import passives
from porcell.checks import centroid
from porcell.passives import PassiveError, Resistor, rppd_rows
from porcell.patterns import PatternError

GROUPS = {"A": Resistor("RA", "P", "Q", 4), "B": Resistor("RB", "Q", "VSS", 6),
          "C": Resistor("RC", "P", "R", 1, 4), "E": Resistor("RE", "R", "S", 2, 2)}
ROW = "DBACEBCEABD"
PATTERN = f"{ROW}/{ROW[::-1]}"


def resistance(heads, rows, letter, start, end):
    """Resistance between two nets of a group, each unit one ohm, from the head nets."""
    edges = [(heads[row, column, "bottom"], heads[row, column, "top"])
             for row in range(len(rows)) for column, found in enumerate(rows[row]) if found == letter]
    nets = sorted({net for edge in edges for net in edge})
    index = {net: number for number, net in enumerate(nets)}
    laplacian = np.zeros((len(nets), len(nets)))
    for one, two in edges:
        i, j = index[one], index[two]
        laplacian[i, i] += 1
        laplacian[j, j] += 1
        laplacian[i, j] -= 1
        laplacian[j, i] -= 1
    drive = np.zeros(len(nets))
    drive[index[start]], drive[index[end]] = 1, -1
    keep = [number for number in range(len(nets)) if number != index[end]]
    voltages = np.linalg.solve(laplacian[np.ix_(keep, keep)], drive[keep])
    return voltages[keep.index(index[start])]


def test_every_group_is_its_strands():
    rows = PATTERN.split("/")
    heads = passives._row_heads(rows, GROUPS, "VSS")
    for letter, resistor in GROUPS.items():
        expected = resistor.series / resistor.parallel
        assert resistance(heads, rows, letter, resistor.start, resistor.end) == pytest.approx(expected), letter


def test_links_stay_in_one_channel():
    rows = PATTERN.split("/")
    heads = passives._row_heads(rows, GROUPS, "VSS")
    ports = {net for resistor in GROUPS.values() for net in (resistor.start, resistor.end)} | {"VSS"}
    channels = {}
    for (row, _, side), net in heads.items():
        channels.setdefault(net, set()).add(row + (side == "top"))
    for net, found in channels.items():
        if net not in ports:
            assert len(found) == 1, net


def test_dummies_sit_on_the_ring_net():
    rows = PATTERN.split("/")
    heads = passives._row_heads(rows, GROUPS, "VSS")
    for row in (0, 1):
        for column in (0, len(ROW) - 1):
            assert heads[row, column, "bottom"] == heads[row, column, "top"] == "VSS"


def test_array_labels_its_ports_outside_the_ring(tmp_path):
    cell = rppd_rows("rows", GROUPS, PATTERN, l=5.0)
    assert cell.ports == ["P", "Q", "R", "S", "VSS"]
    assert cell.groups == {"dummy": 4, "RA": 4, "RB": 6, "RC": 4, "RE": 4}
    layout = cell.canvas.layout
    index = layout.find_layer(*passives.tech.layer("Metal3.text"))
    ring_left = cell.canvas.bbox().left
    labels = [shape.text for shape in cell.canvas.cell.shapes(index).each()]
    assert sorted({label.string for label in labels}) == ["P", "Q", "R", "S"]
    assert all(label.x * layout.dbu < ring_left + passives.PORT_REACH for label in labels)


@pytest.mark.parametrize("groups, pattern, error, message", [
    (GROUPS, f"{ROW}/{ROW}", PassiveError, "each the one opposite it reversed"),
    (GROUPS, ROW, PassiveError, "even number of rows"),
    (GROUPS, "DBACEBCEABD/DBACEBCEABD", PassiveError, "each the one opposite it reversed"),
    ({**GROUPS, "B": Resistor("RB", "Q", "VSS", 5)}, PATTERN, PassiveError, "needs 5 units"),
    ({**GROUPS, "E": Resistor("RE", "R", "S", 2, 3)}, PATTERN, PassiveError, "needs 6 units"),
    ({**GROUPS, "E": Resistor("RA", "R", "S", 2, 2)}, PATTERN, PassiveError, "must differ"),
    ({**GROUPS, "E": Resistor("dummy", "R", "S", 2, 2)}, PATTERN, PassiveError, "must differ"),
    ({key: value for key, value in GROUPS.items() if key != "E"}, PATTERN, PassiveError, "the resistors are"),
    ({**GROUPS, "A": Resistor("RA", "P", "Q", 4.0)}, PATTERN, PassiveError, "not a whole number"),
    ({**GROUPS, "A": Resistor("RA", "P", "Q", 0, 4)}, PATTERN, PassiveError, "not a whole number"),
    (GROUPS, "DBACEBCEABD/DBAECBECABx", PatternError, "capital letters|differ in length"),
])
def test_bad_arrays_are_refused(groups, pattern, error, message):
    with pytest.raises(error, match=message):
        rppd_rows("rows", groups, pattern, l=5.0)


def test_strands_that_do_not_split_over_two_rows_are_refused():
    groups = {"A": Resistor("RA", "P", "Q", 4), "E": Resistor("RE", "Q", "R", 2, 3)}
    with pytest.raises(PassiveError, match="do not split over the two halves"):
        rppd_rows("rows", groups, "DAEEEAD/DAEEEAD", l=5.0)


# Four rows: RA passes through the middle rows with one unit each, RB holds them alone,
# RC has a strand in each row
FOUR = {"A": Resistor("RA", "P", "Q", 8), "B": Resistor("RB", "Q", "R", 2), "C": Resistor("RC", "R", "S", 1, 4)}
FOUR_ROWS = ["DAACAD", "DABCDD"]
FOUR_PATTERN = "/".join(FOUR_ROWS + [row[::-1] for row in FOUR_ROWS[::-1]])


def test_four_rows_hold_every_group():
    rows = FOUR_PATTERN.split("/")
    heads = passives._row_heads(rows, FOUR, "VSS")
    for letter, resistor in FOUR.items():
        expected = resistor.series / resistor.parallel
        found = resistance(heads, rows, letter, resistor.start, resistor.end)
        assert found == pytest.approx(expected), letter


def test_four_rows_are_centred(tmp_path):
    path = rppd_rows("four", FOUR, FOUR_PATTERN, l=5.0).write(tmp_path / "four.gds")
    report = centroid.check(path)
    assert report.passed, "\n".join(report.lines())


@pytest.mark.parametrize("rows, message", [
    (["DAAAAD", "DAABCD"], "odd number"),
    (["DAAAAD", "DBBCCD"], "skips a row"),
])
def test_strands_through_rows_that_cannot_pass_them_are_refused(rows, message):
    pattern = "/".join(rows + [row[::-1] for row in rows[::-1]])
    counts = {letter: pattern.count(letter) for letter in "ABC"}
    groups = {"A": Resistor("RA", "P", "Q", counts["A"]), "B": Resistor("RB", "Q", "R", counts["B"]),
              "C": Resistor("RC", "R", "S", 1, counts["C"])}
    with pytest.raises(PassiveError, match=message):
        rppd_rows("four", groups, pattern, l=5.0)
