import os

import pytest

from gilt_radix import blocks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = """* the listed cells
.subckt mdac a b
r1 a b 1k
.ends
.SUBCKT bias a b
r1 a b 1k
.ends
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# TRANSFER DECK

def test_transfer_deck_carries_the_points_that_its_analysis_reads():
    with open(os.path.join(ROOT, "benches", "transfer.sp")) as handle:
        deck = handle.read()
    assert blocks.transfer_sources(blocks.transfer_points()) in deck


def test_transfer_points_alternate_decisions_and_stay_in_the_swing():
    points = blocks.transfer_points()
    signs = [decision for _, decision, _ in points[blocks.WARM_UP:]]
    assert signs == [1, -1] * blocks.POINTS_A
    assert max(abs(vin) for vin, _, _ in points) == pytest.approx(blocks.LIMIT_V)


def test_written_sources_hold_each_level_for_one_period():
    points = [(0.0, 1, False), (0.2, -1, True), (-0.1, 1, False)]
    text = blocks.transfer_sources(points)
    # each level is set early in the p2 before the p1 that samples it
    assert "135.00n 0.600000 140.00n 0.700000" in text
    assert "385.00n 0.700000 390.00n 0.550000" in text
    # force_b is high in period 1 only, set just after p1 rises
    assert "256.00n 0 256.50n {vdd} 506.00n {vdd} 506.50n 0" in text


# DECK FILLING

def test_listed_cells_are_dropped_and_adc_core_is_written_out(tmp_path):
    netlist = write(tmp_path, "cells.spice", NETLIST)
    text = blocks.bench_deck("transfer", "HEADER.spice", netlist)
    lines = text.splitlines()
    assert lines[0].startswith("stage transfer")
    assert lines[1:3] == [".include HEADER.spice", f".include {netlist}"]
    assert ".subckt adc_core" in text
    # adc_core's own includes of the listed cells are gone, the unlisted ones written out
    assert ".subckt mdac" not in text and ".subckt bias" not in text
    assert ".subckt comparator " in text and ".subckt ctrl " in text
    assert sum(line.lower().startswith(".include") for line in lines) == 2


def test_bench_fragments_are_written_out(tmp_path):
    netlist = write(tmp_path, "cells.spice", NETLIST)
    text = blocks.bench_deck("noise_amplify", "HEADER.spice", netlist)
    assert "xcomp_b vdd 0 sp_b sn_b" in text
    assert "benches/noise_stages.spice" not in text


def test_a_missing_include_fails(tmp_path, monkeypatch):
    netlist = write(tmp_path, "cells.spice", NETLIST)
    benches = tmp_path / "benches"
    benches.mkdir()
    write(benches, "broken.sp", "broken deck\n.include cells/nothing.spice\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", str(tmp_path))
    with pytest.raises(blocks.SimulationError, match="nothing.spice"):
        blocks.bench_deck("broken", "HEADER.spice", netlist)


def test_header_temperature_is_replaced_once(tmp_path):
    header = write(tmp_path, "header.spice", "* tt\n.temp 25\n.param vdd=1.8\n")
    assert ".temp 125\n" in blocks.header_text(header, 125)
    doubled = write(tmp_path, "doubled.spice", ".temp 25\n.temp 27\n")
    with pytest.raises(blocks.SimulationError):
        blocks.header_text(doubled, 125)


def test_figures_are_read_and_a_missing_one_fails():
    values = blocks.figures_of("noise\ncharge_noise_v = 3.5e-04\nresidue_v = nan\n")
    assert values["charge_noise_v"] == pytest.approx(3.5e-4)
    with pytest.raises(blocks.SimulationError):
        blocks.needed(values, "residue_v", "run")
    with pytest.raises(blocks.SimulationError):
        blocks.needed(values, "output_noise_v", "run")
