"""Loop gain from a two-injection probe, and its phase margin."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Margin:
    pm_deg: float
    unity_hz: float
    low_gain_db: float   # at the lowest frequency of the sweep
    crossings: int


def _complex(values, label, length=None):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} is not a list of values")
    if length is not None and array.size != length:
        raise ValueError(f"{label} has {array.size} points, not {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not finite")
    return array


def tian(v_gate, v_drive, i_gate, i_drive):
    """Loop gain T (negative feedback is positive real at low frequency) from two AC runs.

    The loop is cut between the driving net and the gate terminals. In the voltage run a series
    source lifts the gate side above the driving side, and v_gate and v_drive are the voltages of
    the two sides. In the current run the sides are joined and a current is injected there, and
    i_gate and i_drive are the parts of it that flow into each side. This is Middlebrook's
    T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v_drive / v_gate and Ti = i_drive / i_gate,
    written without the divisions, so that a gate side that draws no current is allowed.

    R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics, 1975.
    M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability",
    IEEE Circuits and Devices, 2001.
    """
    v_gate = _complex(v_gate, "gate voltage")
    size = v_gate.size
    v_drive = _complex(v_drive, "driving voltage", size)
    i_gate = _complex(i_gate, "gate current", size)
    i_drive = _complex(i_drive, "driving current", size)
    numerator = -v_drive * i_drive - v_gate * i_gate
    denominator = v_gate * i_drive - v_drive * i_gate + 2 * v_gate * i_gate
    if np.any(denominator == 0):
        raise ValueError("probe runs give a loop gain with a zero denominator")
    return numerator / denominator


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing of the loop gain.

    Magnitude in dB and phase are interpolated linearly in log frequency. The sweep must start
    with the loop in negative feedback and end below unity gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise ValueError("a sweep needs at least three frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    gain = _complex(gain, "loop gain", frequency.size)
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase_deg[0]) > 90:
        raise ValueError(f"loop phase is {phase_deg[0]:.0f} deg at {frequency[0]:g} Hz, "
                         f"so the loop is not in negative feedback there")
    if magnitude_db[-1] >= 0:
        raise ValueError(f"loop gain is still {magnitude_db[-1]:.1f} dB at {frequency[-1]:g} Hz")

    log_frequency = np.log10(frequency)
    margins = []
    for k in range(frequency.size - 1):
        low, high = magnitude_db[k], magnitude_db[k + 1]
        if (low > 0) == (high > 0):
            continue
        share = low / (low - high)
        at = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
        phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
        margins.append((180.0 + phase, at))
    if not margins:
        raise ValueError("loop gain never crosses unity in the sweep")
    pm_deg, unity_hz = min(margins)
    return Margin(float(pm_deg), float(unity_hz), float(magnitude_db[0]), len(margins))


def worst(figures):
    """Name and value of the least figure; every figure must be a number."""
    if not figures:
        raise ValueError("no figures to compare")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
    name = min(figures, key=figures.get)
    return name, figures[name]
