import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilt_radix import netlist, noise_table  # noqa: E402

CELLS = """
.subckt ota vdd vss inp inn outp outn cmfb ibias vbias
xmpip foldn inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.2
xmnsap foldp vbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5
xmnsbp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5
xmbfp gcasp foldp btp btp sky130_fd_pr__pfet_01v8 w=16 l=0.5
xmbmp gcasp bdp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xrf vfref vss vss sky130_fd_pr__res_high_po_0p35 l=20
.ends ota
.subckt mdac vdd vss outp outn ibias topp topn cmfb vbias fp fn
xota vdd vss topn topp outp outn cmfb ibias vbias ota
xfb fp psd_b outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
.ends mdac
"""

PARTS = {
    "m.xa.xota.xmpip.msky130_fd_pr__pfet_01v8": {"id": 3e-6, "1overf": 4e-6},
    "m.xa.xota.xmnsap.msky130_fd_pr__nfet_01v8": {"id": 6e-6, "rd": 0.0, "1overf": 8e-6},
    "m.xa.xota.xmnsbp.msky130_fd_pr__nfet_01v8": {"id": 5e-6, "1overf": 12e-6},
    "m.xa.xota.xmbfp.msky130_fd_pr__pfet_01v8": {"id": 2e-6, "igs": 0.0},
    "m.xa.xota.xmbmp.msky130_fd_pr__nfet_01v8": {"id": 7e-6},
    "m.xa.xfb.msky130_fd_pr__nfet_01v8_lvt": {"id": 9e-6},
    "m.xb.xfb.msky130_fd_pr__nfet_01v8_lvt": {"id": 1e-6},
}
RESISTORS = {"r.xa.xota.xrf.x0.rbody": (2e-6, 0.5e-6), "rinp": (4e-6, 0.0)}


def printout(extra=0.0, drop=None):
    """noise2 as ngspice prints it: device totals, their parts and the overall total."""
    lines, power = [], 0.0
    for device, parts in PARTS.items():
        lines.append(f"onoise_total.{device} = {math.sqrt(sum(v * v for v in parts.values())):.10e}")
        for part, value in parts.items():
            lines.append(f"onoise_total.{device}.{part} = {value:.10e}")
            power += value ** 2
    for name, (thermal, flicker) in RESISTORS.items():
        lines.append(f"onoise_total_{name} = {math.hypot(thermal, flicker):.10e}")
        lines.append(f"onoise_total_{name}_thermal = {thermal:.10e}")
        lines.append(f"onoise_total_{name}_1overf = {flicker:.10e}")
        power += thermal ** 2 + flicker ** 2
    lines.append(f"inoise_total = {1.234:.10e}")
    lines.append(f"onoise_total = {math.sqrt(power) + extra:.10e}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines) + "\n"


def stage():
    flat = netlist.flatten(netlist.parse(CELLS), "mdac")
    return {element.name: element for element in flat.elements}


def uv(power):
    return 1e6 * math.sqrt(power)


# KNOWN ANSWERS

def test_devices_fall_in_their_groups():
    powers, total = noise_table.tabulate(noise_table.read_values(printout()), stage())
    assert uv(powers["input_pair"]["thermal"]) == pytest.approx(3.0, rel=1e-6)
    assert uv(powers["input_pair"]["flicker"]) == pytest.approx(4.0, rel=1e-6)
    assert uv(powers["fold_sinks"]["thermal"]) == pytest.approx(6.0, rel=1e-6)
    assert uv(powers["fold_sinks"]["flicker"]) == pytest.approx(8.0, rel=1e-6)
    assert uv(powers["cmfb_sinks"]["flicker"]) == pytest.approx(12.0, rel=1e-6)
    assert uv(powers["booster_inputs"]["thermal"]) == pytest.approx(2.0, rel=1e-6)
    assert uv(powers["booster_mirrors"]["thermal"]) == pytest.approx(7.0, rel=1e-6)
    assert uv(powers["feedback_gate"]["thermal"]) == pytest.approx(9.0, rel=1e-6)
    assert uv(powers["ota_bias"]["flicker"]) == pytest.approx(0.5, rel=1e-6)
    assert uv(powers["stage_b"]["thermal"]) == pytest.approx(1.0, rel=1e-6)
    assert uv(powers["sources"]["thermal"]) == pytest.approx(4.0, rel=1e-6)
    assert sum(p["thermal"] + p["flicker"] for p in powers.values()) == pytest.approx(total ** 2)


def test_table_shares_add_up():
    powers, total = noise_table.tabulate(noise_table.read_values(printout()), stage())
    text = noise_table.markdown(powers, total)
    assert "| fold sinks | 6.0 | 8.0 | 10.0 |" in text
    shares = [float(line.split("|")[5].strip(" %")) for line in text.splitlines()[2:-1]]
    assert sum(shares) == pytest.approx(100, abs=0.2)


def test_bench_folder(tmp_path, capsys):
    (tmp_path / "run.log").write_text("residue_v = 1e-9\ncharge_noise_uv = 24.5\n")
    (tmp_path / "noise_generators.txt").write_text(printout())
    (tmp_path / "cells.spice").write_text(CELLS)
    noise_table.run(str(tmp_path))
    figures = noise_table.read_values(capsys.readouterr().out)
    assert figures["fold_sinks_uv"] == pytest.approx(10.0, abs=0.01)
    assert figures["flicker_uv"] == pytest.approx(math.sqrt(16 + 64 + 144 + 0.25), abs=0.01)
    assert (tmp_path / "noise_table.md").exists()


# BROKEN INPUTS

def test_generators_short_of_the_total_fail():
    values = noise_table.read_values(printout(extra=2e-6))
    with pytest.raises(noise_table.TableError):
        noise_table.tabulate(values, stage())


def test_missing_part_fails():
    values = noise_table.read_values(
        printout(drop="onoise_total.m.xa.xota.xmnsbp.msky130_fd_pr__nfet_01v8.1overf"))
    with pytest.raises(noise_table.TableError):
        noise_table.tabulate(values, stage())


def test_missing_total_fails():
    values = noise_table.read_values(printout(drop="onoise_total"))
    with pytest.raises(noise_table.TableError):
        noise_table.tabulate(values, stage())


def test_unknown_device_fails():
    text = printout().replace("xa.xota.xmbmp", "xa.xota.xmbqp")
    with pytest.raises(noise_table.TableError):
        noise_table.tabulate(noise_table.read_values(text), stage())


def test_nan_fails():
    text = printout().replace("onoise_total.m.xa.xfb.msky130_fd_pr__nfet_01v8_lvt.id = 9.0000000000e-06",
                              "onoise_total.m.xa.xfb.msky130_fd_pr__nfet_01v8_lvt.id = nan")
    with pytest.raises(noise_table.TableError):
        noise_table.tabulate(noise_table.read_values(text), stage())


def test_residue_left_on_the_stage_fails(tmp_path):
    (tmp_path / "run.log").write_text("residue_v = 0.05\n")
    (tmp_path / "noise_generators.txt").write_text(printout())
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(noise_table.TableError):
        noise_table.run(str(tmp_path))


def test_missing_printout_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("residue_v = 1e-9\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_table.main() == 1
