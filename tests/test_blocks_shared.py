import os

import pytest

from gilt_radix import blocks
from gilt_radix.model import Stage

HEADER = """* tt temp=-40
.param mismatch_factor=1
.temp -40
.option seed=1
"""
NETLIST = """* The cells of bench model
.subckt unit a b
r1 a b 1k
.ends
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_runs_that_differ_in_comments_and_temperature_line_share_a_set(tmp_path):
    header = write(tmp_path, "header.spice", HEADER)
    other = write(tmp_path, "other.spice", HEADER.replace("* tt temp=-40", "* tt")
                  .replace(".temp -40", ".temp 125"))
    netlist = write(tmp_path, "cells.spice", NETLIST)
    convert = write(tmp_path, "convert.spice", NETLIST.replace("model", "convert"))
    assert blocks._set_key(header, netlist, 25.0) == blocks._set_key(other, convert, 25.0)


def test_temperature_corner_and_cells_each_change_the_set(tmp_path):
    header = write(tmp_path, "header.spice", HEADER)
    netlist = write(tmp_path, "cells.spice", NETLIST)
    key = blocks._set_key(header, netlist, 25.0)
    assert key != blocks._set_key(header, netlist, 125.0)
    ss = write(tmp_path, "ss.spice", HEADER + ".include corners/ss.spice\n")
    assert key != blocks._set_key(ss, netlist, 25.0)
    wider = write(tmp_path, "wider.spice", NETLIST.replace("1k", "2k"))
    assert key != blocks._set_key(header, wider, 25.0)


def test_a_stored_set_reads_back_exactly(tmp_path):
    stage = Stage(gain=1.8006123456789, dac_step=0.51247, offset=-3.3893e-5, cubic=-1.33e-4,
                  settling=1.2227e-9, noise=3.3664e-4, threshold=-2.218e-5, coupling=-1.1574e-4,
                  vin_noise=7.8437e-5)
    result = blocks.Characterization(stage, Stage(gain=1.8004), {"tau_ns": 5.8616},
                                     {"transfer": 95.2}, {"mdac": "extracted"}, "/runs/a")
    blocks._store(tmp_path, "key", result)
    assert blocks._shared_result(tmp_path, "key") == result
    assert blocks._shared_result(tmp_path, "missing") is None


def test_a_header_without_one_temperature_line_fails(tmp_path):
    header = write(tmp_path, "header.spice", HEADER.replace(".temp -40\n", ""))
    with pytest.raises(blocks.SimulationError):
        blocks._set_key(header, write(tmp_path, "cells.spice", NETLIST), 25.0)
