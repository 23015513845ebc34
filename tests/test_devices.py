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


def rows_of(device="nmos"):
    from porcell.devices import MosRow
    return [MosRow(device, 0.5, 0.45, "AB", "VSS", {"A": "IN", "B": "IN"}, {"A": "IN", "B": "OUT"}),
            MosRow(device, 2.0, 4.0, "A", "NS", {"A": "IN"}, {"A": "OUT"})]


def test_rows_of_unmatched_devices_label_every_net_of_each_row(tmp_path):
    import klayout.db as db
    from porcell import tech
    from porcell.primitives import mos_rows

    cell = mos_rows("rows", "nmos", rows_of(), "VSS", ["VSS", "IN", "OUT", "NS"])
    path = cell.write(tmp_path / "rows.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = [shape.text_string for shape in top.shapes(layout.find_layer(*tech.layer("Metal2.text"))).each()]
    # IN and OUT lie on both rows, VSS and NS on one each
    assert sorted(labels) == ["IN", "IN", "NS", "OUT", "OUT", "VSS"]
    assert cell.groups == {}
    assert layout.find_layer(*tech.MARKER) is None


@pytest.mark.parametrize("rows, ports, message", [
    ([], ["VSS"], "has no rows"),
    (["AB"], ["VSS"], "is not a MosRow"),
    (None, ["VSS", "IN", "OUT", "NS", "LOST"], "are on no track"),
], ids=["no rows", "not a row", "port on no track"])
def test_rows_of_unmatched_devices_refuse_bad_input(rows, ports, message):
    from porcell.primitives import mos_rows
    with pytest.raises(DeviceError, match=message):
        mos_rows("rows", "nmos", rows_of() if rows is None else rows, "VSS", ports)


def test_rows_of_one_kind_only():
    from porcell.primitives import mos_rows
    with pytest.raises(DeviceError, match="is pmos, not nmos"):
        mos_rows("rows", "nmos", rows_of()[:1] + rows_of("pmos")[1:], "VSS", ["VSS"])
