import os
import re
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import comparator  # noqa: E402

BOTTOM = {"sp", "sn", "vcm"}
TOP = {"ibias", "ps", "d", "db"}


def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = comparator.draw(layout)
    return layout, cell, pins


def schematic_devices():
    """name -> (kind, w, l, drain, gate, source, body) of cells/comparator.spice, input switches flattened."""
    text = open(os.path.join(ROOT, "cells", "comparator.spice")).read()
    found = {}
    gate_devices = {}
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            subckt = words[1]
            continue
        if words[0] == ".ends":
            subckt = None
            continue
        size = dict(re.findall(r"(\w+)=([\d.]+)", line))
        if "fet" in line:
            kind = words[5].replace("sky130_fd_pr__", "")
            entry = (kind, float(size["w"]), float(size["l"]), *words[1:5])
            (gate_devices if subckt == "comparator_gate" else found)[words[0]] = entry
        elif words[-1] == "comparator_gate":
            vdd, vss, source, drain, on, onb = words[1:7]
            local = {"out": drain, "in": source, "on": on, "onb": onb, "vdd": vdd, "vss": vss}
            for name, (kind, w, l, *nets) in gate_devices.items():
                found[f"{words[0]}.{name}"] = (kind, w, l, *[local[net] for net in nets])
    return found


def test_device_table_matches_the_schematic():
    table = {}
    for name, (kind, w, l, fingers, *nets) in comparator.DEVICES.items():
        whole = name[:-1] if name in comparator.DUMMIES else name
        if whole in table:
            table[whole] = (table[whole][0], table[whole][1] + w, *table[whole][2:])
        else:
            table[whole] = (comparator.KINDS[kind], w, l, *nets)
    assert table == schematic_devices()


def test_ports_end_on_their_edges():
    _, cell, pins = drawn()
    box = cell.dbbox()
    assert (box.left, box.bottom) == (0, 0)
    for net in BOTTOM | TOP:
        (name, stub), = pins[net]
        assert name == "met2"
        assert stub.width() > 0.4 - 1e-6 and stub.height() > 0.8 - 1e-6
        edge = box.bottom if net in BOTTOM else box.top
        assert abs((stub.bottom if net in BOTTOM else stub.top) - edge) < 1e-6


def test_supply_straps_span_the_height():
    _, cell, pins = drawn()
    box = cell.dbbox()
    (_, vss), = pins["vss"]
    (_, vdd), = pins["vdd"]
    for strap in (vss, vdd):
        assert strap.width() > 1.2 - 1e-6 and strap.bottom == box.bottom and strap.top == box.top
    assert vss.left == box.left and vdd.right == box.right


def test_probed_nets_are_labelled():
    layout, cell, _ = drawn()
    texts = set()
    for number in (68, 69, 70):
        for shape in cell.shapes(layout.layer(number, 5)).each():
            texts.add(shape.text.string)
    assert set(comparator.PROBED) | BOTTOM | TOP | {"vdd", "vss"} <= texts


def test_a_blocked_riser_fails(monkeypatch):
    # two top ports of different nets on one line leave the second no way down
    monkeypatch.setitem(comparator.TOP_PORTS, "ps", comparator.TOP_PORTS["d"])
    with pytest.raises(RuntimeError, match="no free riser"):
        drawn()
