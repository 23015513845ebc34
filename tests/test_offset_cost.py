import pytest

from support import load_script, ROOT

offset_cost = load_script(ROOT / "blocks" / "bandgap" / "studies" / "offset_cost.py")

LOG = """Transient iterations = 3084
Transient timepoints = 766
Accepted timepoints = 764
Rejected timepoints = 2
vref_end_v = 1.1989725868e+00
"""


def test_counts_of_a_transient():
    assert offset_cost.counted(LOG) == {"iterations": 3084, "points": 766, "accepted": 764, "rejected": 2,
                                        "vref_end_v": pytest.approx(1.1989725868)}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("Rejected timepoints = 2\n", ""), "Rejected timepoints"),
    (LOG.replace("= 3084", "= 30x4"), "Transient iterations"),
    (LOG.replace("= 764", "= 763"), "do not add up"),
    (LOG.replace("vref_end_v = 1.1989725868e+00\n", ""), "vref_end_v"),
    ("", "Transient iterations"),
], ids=["count missing", "count garbled", "points do not add up", "no VREF", "empty"])
def test_a_log_without_its_counts_fails(log, message):
    found = offset_cost.counted(log)
    assert isinstance(found, str) and message in found
