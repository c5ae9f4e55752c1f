import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import ctrl  # noqa: E402


def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = ctrl.draw(layout)
    return layout, cell, pins


def test_row_text_reads_nets_and_sizes():
    assert ctrl.parse("vss pd:0.42 pd_b") == ["vss", ("pd", 420, 150), "pd_b"]
    assert ctrl.parse("- p1b:0.42:8 slow_a") == [None, ("p1b", 420, 8000), "slow_a"]


@pytest.mark.parametrize("text", ["vss pd:0.42", "vss pd:0.3 pd_b", "vss pd:0.421 pd_b", "vss pd:5 pd_b"])
def test_bad_row_text_fails(text):
    with pytest.raises(ValueError):
        ctrl.parse(text)


@pytest.mark.parametrize("gate", [
    ("two_nets", "a x:0.42 vss", "c x:0.42 vdd"),
    ("split", "vss x:0.42 y", "vdd z:0.42 y"),
    ("crossed_rails", "vdd x:0.42 y", "vss x:0.42 y"),
])
def test_columns_that_need_two_risers_fail(monkeypatch, gate):
    monkeypatch.setattr(ctrl, "GATES", [gate])
    monkeypatch.setattr(ctrl, "TOP", ["a", "c", "y"])
    monkeypatch.setattr(ctrl, "BOTTOM", [])
    with pytest.raises(ValueError):
        ctrl.Ctrl(db.Layout()).build()


def test_a_clean_gate_builds(monkeypatch):
    monkeypatch.setattr(ctrl, "GATES", [("inverter", "vss x:0.42 y", "vdd x:0.84 y")])
    monkeypatch.setattr(ctrl, "TOP", ["y"])
    monkeypatch.setattr(ctrl, "BOTTOM", ["x"])
    drawing = ctrl.Ctrl(db.Layout())
    drawing.build()
    assert [column["centre"] for column in drawing.columns] == [3335, 3745, 4155]


def test_ports_sit_on_their_edges():
    layout, cell, pins = drawn()
    box = cell.dbbox()
    middle = box.center().x
    for net in ctrl.TOP + ctrl.BOTTOM:
        (name, stub), = pins[net]
        assert name == "met2"
        assert stub.width() >= 0.4 - 1e-9 and stub.height() >= 0.8 - 1e-9
        edge = stub.top if net in ctrl.TOP else stub.bottom
        assert abs(edge - (box.top if net in ctrl.TOP else box.bottom)) < 1e-9
    for net in ["ps_a", "psd_a", "selin_a", "selaux_a", "zero_sw_a", "dacp_a", "dacn_a", "da"]:
        assert pins[net][0][1].center().x < middle
    for net in ["ps_b", "psd_b", "selin_b", "zero_sw_b", "dacp_b", "dacn_b", "db"]:
        assert pins[net][0][1].center().x > middle
    (_, vss), = pins["vss"]
    (_, vdd), = pins["vdd"]
    assert vss.left == box.left and vdd.right == box.right
    assert vss.height() == box.height() and vss.width() >= 1.2


def test_every_shape_on_the_grid_and_met4_free():
    layout, cell, _ = drawn()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box():
                box = shape.box.transformed(shapes.trans())
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), info
            assert info.layer not in (71, 72), "met4 and met5 belong to the level above"
            shapes.next()
