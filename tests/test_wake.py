import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wake.sp"

# The bench's probes, replaced by the nodes of a synthetic circuit.
PROBES = {
    "v(xcore.xbias.degen)": "v(bias_probe)",
    "v(xcore.outp_a)": "v(outp_a)",
    "v(xcore.outn_a)": "v(outn_a)",
    "v(xcore.outp_b)": "v(outp_b)",
    "v(xcore.outn_b)": "v(outn_b)",
}

# Steady before pd rises at 4.3 us, zero in power-down, and back after pd falls at 14.8 us.
ON = "(1 - u(time - 4.3u) + u(time - 14.8u))"
AWAY = "u(time - 14.8u)*exp(-(time - 14.8u)/{tau})"


def measurement():
    """The bench's .control block with its probes on the synthetic nodes."""
    text = DECK.read_text()
    block = text[text.index(".control"):text.index(".endc") + len(".endc")]
    for probe, node in PROBES.items():
        assert probe in block
        block = block.replace(probe, node)
    return block


def run(tmp_path, circuit):
    lines = ["synthetic wake-up", "vdd vdd 0 1.8",
             "iload vdd 0 pwl(0 1m 4.3u 1m 4.31u 0.5u 14.8u 0.5u 14.81u 1m)", *circuit,
             measurement(), ".end", ""]
    deck = tmp_path / "wake.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    return {name: float(value) for name, value in figures.items()}, output


def stage(name, level, tau, offset="0"):
    """Both outputs of a stage at level, away by 0.1 V after pd falls and back with tau."""
    value = f"{ON}*({level} + {offset}*u(time - 14.8u)) + 0.1*{AWAY.format(tau=tau)}"
    return [f"bout{side}_{name} out{side}_{name} 0 v = {value}" for side in "pn"]


def bias(tau):
    """The voltage across the degeneration resistor, 72 mV while the core runs."""
    return [f"bbias bias_probe 0 v = 72m*{ON} - 72m*{AWAY.format(tau=tau)}"]


def test_known_wake_up(tmp_path):
    figures, output = run(tmp_path, bias("1u") + stage("a", 0.6, "2u") + stage("b", 0.55, "1u"))
    assert figures["pd_current_ua"] == pytest.approx(0.5, rel=0.01), output
    assert figures["degen_mv"] == pytest.approx(72, rel=0.01)

    # 2 % after tau ln 50, 5 mV of 100 mV after tau ln 20, late by one period at most
    assert figures["wake_bias_us"] == pytest.approx(math.log(50), abs=0.02)
    assert math.log(20) * 2 <= figures["wake_cm_us"] <= math.log(20) * 2 + 0.25
    assert figures["wake_us"] == figures["wake_cm_us"]


def test_slow_bias_sets_the_figure(tmp_path):
    figures, output = run(tmp_path, bias("2u") + stage("a", 0.6, "0.5u") + stage("b", 0.55, "0.5u"))
    assert figures["wake_us"] == pytest.approx(2 * math.log(50), abs=0.02), output


def test_common_mode_that_stays_off_prints_no_wake(tmp_path):
    figures, output = run(tmp_path, bias("1u") + stage("a", 0.6, "1u", offset="8m")
                          + stage("b", 0.55, "1u"))
    assert "wake_us" not in figures
    assert "still settling" in output


def test_missing_probe_is_an_error(tmp_path):
    circuit = bias("1u") + stage("a", 0.6, "1u") + stage("b", 0.55, "1u")
    figures, output = run(tmp_path, [line for line in circuit if "outn_b" not in line])
    assert "error" in output.lower()
