import math
import pathlib
import subprocess

import numpy as np
import pytest

from gilt_radix import loopgain, netlist, probe

CASES = pathlib.Path(__file__).parent / "cases"
SWEEP = "dec 20 10k 100g"
POINTS = 141


def two_pole(frequency, a0, p1, p2):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / p1) * (1 + s / p2))


# PHASE MARGIN

def test_two_pole_margin_by_hand():
    # |T| = 1 where x^2 (1 + x^2 / 1e6) = 1e6 with x = f / 1 MHz, so x^2 = 1e6 (sqrt(5) - 1) / 2
    frequency = np.logspace(3, 11, 161)
    margin = loopgain.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 1e9))
    x = math.sqrt(1e6 * (math.sqrt(5) - 1) / 2)
    assert margin.unity_hz == pytest.approx(x * 1e6, rel=0.01)
    assert margin.pm_deg == pytest.approx(180 - math.degrees(math.atan(x) + math.atan(x / 1e3)),
                                          abs=0.2)
    assert margin.pm_deg == pytest.approx(51.90, abs=0.2)
    assert margin.low_gain_db == pytest.approx(60, abs=0.01)
    assert margin.crossings == 1


def test_one_pole_margin_is_ninety():
    frequency = np.logspace(2, 10, 81)
    margin = loopgain.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e5))
    assert margin.pm_deg == pytest.approx(90.6, abs=0.1)
    assert margin.unity_hz == pytest.approx(1e7, rel=0.01)


def test_inverted_loop_raises():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(ValueError, match="negative feedback"):
        loopgain.phase_margin(frequency, -two_pole(frequency, 1000, 1e6, 1e9))


def test_worst_of_several_crossings():
    # a gain that dips under unity and comes back crosses three times, the middle one the worst
    def shape(log_frequency):
        bump = 25 * np.exp(-((log_frequency - 7) / 0.5) ** 2)
        magnitude_db = 20 - 10 * (log_frequency - 3) + bump
        phase_deg = -60 - 60 * np.exp(-((log_frequency - 6.3) / 0.5) ** 2)
        return magnitude_db, phase_deg

    log_frequency = np.linspace(3, 11, 161)
    magnitude_db, phase_deg = shape(log_frequency)
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    margin = loopgain.phase_margin(10 ** log_frequency, gain)

    fine = np.linspace(3, 11, 800001)
    fine_db, fine_phase = shape(fine)
    where = np.nonzero(np.diff(np.sign(fine_db)))[0]
    assert len(where) == 3
    margins = 180 + fine_phase[where]
    assert margin.crossings == 3
    assert margin.pm_deg == pytest.approx(margins.min(), abs=0.5)
    assert margin.pm_deg < margins.max() - 10
    assert math.log10(margin.unity_hz) == pytest.approx(fine[where[np.argmin(margins)]], abs=0.01)


def test_no_crossing_raises():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(ValueError, match="never crosses"):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e9))


def test_sweep_ending_above_unity_raises():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(ValueError, match="still"):
        loopgain.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 1e9))


def test_garbled_sweeps_raise():
    frequency = np.logspace(3, 11, 161)
    gain = two_pole(frequency, 1000, 1e6, 1e9)
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="finite"):
        loopgain.phase_margin(frequency, broken)
    with pytest.raises(ValueError, match="points"):
        loopgain.phase_margin(frequency, gain[:-10])
    with pytest.raises(ValueError, match="rise"):
        loopgain.phase_margin(frequency[::-1], gain)
    with pytest.raises(ValueError, match="three"):
        loopgain.phase_margin(frequency[:2], gain[:2])


def test_worst_picks_the_least_in_either_order():
    assert loopgain.worst({"gcasp": 52.0, "grep": 47.5}) == ("grep", 47.5)
    assert loopgain.worst({"grep": 47.5, "gcasp": 52.0}) == ("grep", 47.5)
    assert loopgain.worst({"pos": -3.0, "mid": 61.0, "neg": 60.0}) == ("pos", -3.0)


def test_worst_refuses_missing_figures():
    with pytest.raises(ValueError):
        loopgain.worst({})
    with pytest.raises(ValueError):
        loopgain.worst({"pos": 60.0, "mid": float("nan")})
    with pytest.raises(ValueError):
        loopgain.worst({"pos": 60.0, "neg": None})


# TIAN PROBE

def test_tian_gives_the_loaded_loop_gain():
    # driver: v = -a v_gate + z_out i_in; gate side: admittance y_in to ground
    frequency = np.logspace(3, 9, 7)
    a, z_out, y_in = 500.0, 2e3 * (1 + 0j), 1j * 2 * np.pi * frequency * 1e-12
    true = a / (1 + z_out * y_in)
    v_gate, v_drive = 1 / (1 + a + z_out * y_in), -(a + z_out * y_in) / (1 + a + z_out * y_in)
    node = 1 / (y_in + (1 + a) / z_out)
    i_gate, i_drive = y_in * node, (1 + a) * node / z_out
    assert np.allclose(loopgain.tian(v_gate, v_drive, i_gate, i_drive), true)


def test_tian_with_an_unloaded_gate_is_the_voltage_ratio():
    v_gate, v_drive = np.array([0.01, 0.02j]), np.array([-0.99, 1 - 0.02j])
    gain = loopgain.tian(v_gate, v_drive, np.zeros(2), np.ones(2))
    assert np.allclose(gain, -v_drive / v_gate)


def test_tian_refuses_short_or_broken_input():
    with pytest.raises(ValueError):
        loopgain.tian([1, 1], [1], [0, 0], [1, 1])
    with pytest.raises(ValueError):
        loopgain.tian([1, np.inf], [1, 1], [0, 0], [1, 1])


def test_swapped_probe_tables_raise(tmp_path):
    loop = probe.Loop("case", [probe.Cut("t", "t_gate")])
    rows = ["frequency v(t_gate) v(t_gate) v(t) v(t) i(vprobe_t) i(vprobe_t)"]
    rows += [f"{f} 0.01 0 -0.99 0 1e-6 0" for f in (1e3, 1e4, 1e5)]
    (tmp_path / "case_v.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "case_i.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="current run"):
        probe.loop_gain(tmp_path, loop, 3)
    (tmp_path / "case_v.txt").write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(ValueError, match="rows"):
        probe.loop_gain(tmp_path, loop, 3)
    (tmp_path / "case_v.txt").write_text("\n".join(rows).replace("-0.99", "-0.5") + "\n")
    with pytest.raises(ValueError, match="does not lift"):
        probe.loop_gain(tmp_path, loop, 3)


# KNOWN ANSWERS THROUGH NGSPICE

def run_case(folder, case, cuts, also=()):
    """Split and probe a case netlist as the ota_loop bench does, and return its loop gain."""
    library = netlist.read(CASES / f"{case}.spice")
    flat = netlist.flatten(library, case)
    extra = []
    for net, _ in cuts:
        flat, _ = netlist.split_net(flat, net, net + "_gate", also=also)
        extra += [net, net + "_gate"]
    probed = netlist.expose(flat, extra, case + "_probed")
    loop = probe.Loop("case", [probe.Cut(net, net + "_gate", sign) for net, sign in cuts])
    lines = [f"{case} with its loop probed", probed.text(),
             f"xcase 0 {' '.join(extra)} {case}_probed"]
    lines += probe.sources(loop)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += probe.commands(loop, SWEEP)
    lines += [".endc", ".end", ""]
    deck = folder / "case.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    return loop


def test_single_loop_known_answer(tmp_path):
    loop = run_case(tmp_path, "loop_single", [("t", 1)], also=["cin"])
    margin = loopgain.phase_margin(*probe.loop_gain(tmp_path, loop, POINTS))
    assert margin.pm_deg == pytest.approx(51.90, abs=1.0)
    assert margin.unity_hz == pytest.approx(786.2e6, rel=0.02)
    assert margin.low_gain_db == pytest.approx(60, abs=0.1)

    # The voltage run alone gives Tv = T' + s cin r2 / (1 + s/p2'), where T' and p2' leave cin out,
    # and that is 13 deg off: the current run carries the loading of the gate side.
    frequency, v_gate, v_drive, _, _ = probe.measured(tmp_path, loop, POINTS)
    voltage_only = loopgain.phase_margin(frequency, -v_drive / v_gate)
    s = 2j * np.pi * frequency
    outer = 1 + s * 10e3 * 10e-15
    by_hand = 1000 / ((1 + s / (2 * np.pi * 1e6)) * outer) + s * 5.9155e-15 * 10e3 / outer
    assert voltage_only.pm_deg == pytest.approx(loopgain.phase_margin(frequency, by_hand).pm_deg,
                                                abs=0.5)
    assert voltage_only.pm_deg > margin.pm_deg + 10


def test_margin_does_not_depend_on_the_side_of_the_cut(tmp_path):
    loop = run_case(tmp_path, "loop_single", [("t", 1)])
    margin = loopgain.phase_margin(*probe.loop_gain(tmp_path, loop, POINTS))
    assert margin.pm_deg == pytest.approx(51.90, abs=1.0)


def test_differential_pair_known_answers(tmp_path):
    also = [netlist.child_name("xp", "cin"), netlist.child_name("xn", "cin")]
    loop = run_case(tmp_path, "loop_pair", [("tp", 1), ("tn", -1)], also=also)
    margin = loopgain.phase_margin(*probe.loop_gain(tmp_path, loop, POINTS))
    assert margin.pm_deg == pytest.approx(51.90, abs=1.0)
    assert margin.unity_hz == pytest.approx(786.2e6, rel=0.02)

    common = run_case(tmp_path, "loop_pair", [("tp", 1), ("tn", 1)], also=also)
    margin = loopgain.phase_margin(*probe.loop_gain(tmp_path, common, POINTS))
    assert margin.pm_deg == pytest.approx(33.87, abs=1.0)
    assert margin.unity_hz == pytest.approx(1.4956e9, rel=0.02)
