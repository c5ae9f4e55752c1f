import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5
+ l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 a b sky130_fd_pr__cap_mim_m3_1 l=3.52 w=3.52
C0 a b 1e-15
C1 b a 2.5e-15
C2 a vss 4e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_in_either_orientation():
    merged = merge_fingers.merge(NETLIST)
    rows = devices(merged)
    assert len(rows) == 3
    first = dict(token.split("=") for token in rows[0][6:])
    assert float(first["w"]) == 5
    assert int(first["m"]) == 2
    assert int(first["mult"]) == 2
    assert float(first["ad"]) == 1.5
    assert float(first["pd"]) == 5


def test_other_length_and_capacitor_units_stay_apart():
    rows = devices(merge_fingers.merge(NETLIST))
    assert any("l=1" in row for row in rows)
    assert not any("m=" in token for row in rows[1:] for token in row)
    assert sum("sky130_fd_pr__cap_mim_m3_1" in row for row in rows) == 1


def test_capacitance_is_kept():
    merged = merge_fingers.merge(NETLIST)
    assert merge_fingers.total_capacitance(merged) == pytest.approx(7.5e-15)
    assert "C0 a b 3.5e-15" in merged


def test_cut_or_garbled_netlist_fails():
    with pytest.raises(ValueError, match="cut"):
        merge_fingers.merge(NETLIST.replace(".ends cell\n", ""))
    with pytest.raises(ValueError, match="parse"):
        merge_fingers.merge(NETLIST.replace("w=5 l=1", "w=5u0 l=1"))
    with pytest.raises(ValueError, match="multiplier"):
        merge_fingers.merge(NETLIST.replace("w=5 l=1", "w=5 l=1 m=2"))


def test_scale_suffixes_parse():
    assert merge_fingers.number("1.2385k") == pytest.approx(1238.5)
    assert merge_fingers.number("3.5f") == pytest.approx(3.5e-15)
    assert merge_fingers.number("2MEG") == pytest.approx(2e6)
    assert merge_fingers.number("0.5m") == pytest.approx(5e-4)
    with pytest.raises(ValueError):
        merge_fingers.number("1.2x")
