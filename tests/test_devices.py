import pytest

from porcell.devices import DeviceError
from porcell.patterns import PatternError
from porcell.primitives import current_mirror, differential_pair


def build_mirror(tmp_path, **change):
    values = dict(name="m", device="nmos", ratio=(1, 4), pattern="DBBABBD", finger_w=2.0, finger_l=1.0)
    values.update(change)
    path = tmp_path / "m.gds"
    current_mirror(**values).write(path)
    return path


def test_good_mirror_writes(tmp_path):
    assert build_mirror(tmp_path).stat().st_size > 0


@pytest.mark.parametrize("change, error, words", [
    (dict(finger_w=0.29), DeviceError, "under 0.3"),
    (dict(finger_l=0.44), DeviceError, "Gat.a3"),
    (dict(device="pmos", finger_l=0.39), DeviceError, "Gat.a4"),
    (dict(finger_w=2.005), DeviceError, "multiple of 0.01"),
    (dict(device="nokit"), DeviceError, "not one of"),
    (dict(pattern="DBBABD"), PatternError, "cannot hold"),
    (dict(pattern="DABBBBD"), PatternError, "off the array centre"),
    (dict(pattern="DBBA/BBD"), PatternError, "differ in length"),
])
def test_bad_parameters_write_no_gds(tmp_path, change, error, words):
    with pytest.raises(error, match=words):
        build_mirror(tmp_path, **change)
    assert not (tmp_path / "m.gds").exists()


def test_least_width_and_length_pass(tmp_path):
    assert build_mirror(tmp_path, finger_w=0.3, finger_l=0.45).exists()


def test_pair_needs_equal_groups(tmp_path):
    with pytest.raises(PatternError):
        differential_pair("p", "nmos", "ABBB/BBBA", 2.0, 1.0)
    assert not list(tmp_path.iterdir())


def test_tap_under_one_contact_fails():
    from porcell.canvas import Canvas
    from porcell.devices import tap
    canvas = Canvas("t")
    assert tap(canvas, 0, 0, 0.36, 1.0, "p") == 2
    with pytest.raises(DeviceError, match="narrower"):
        tap(canvas, 0, 0, 0.35, 1.0, "p")
    with pytest.raises(DeviceError, match="must be 'p' or 'n'"):
        tap(canvas, 0, 0, 1.0, 1.0, "x")


def test_hbt_array_holds_two_groups_only(tmp_path):
    from porcell.primitives import hbt_array
    with pytest.raises(PatternError, match="groups A and B"):
        hbt_array("h", (1, 2, 2), "DDDDDDD/DBCACBD/DDDDDDD")
    with pytest.raises(PatternError, match="cannot hold"):
        hbt_array("h", (1, 4), "DDDDD/DBBBD/DBABD/DBBBD/DDDDD")
    assert not list(tmp_path.iterdir())
