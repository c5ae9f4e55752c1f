"""Two-injection loop probes in an ngspice deck, and the loop gain read back from their runs."""

import os
from dataclasses import dataclass

import numpy as np

from . import loopgain


@dataclass
class Cut:
    drive: str   # the net as it stays, with its driver
    gate: str    # the gate terminals taken off it
    sign: int = 1


@dataclass
class Loop:
    name: str
    cuts: list

    def share(self):
        """Injected amplitude on each cut, so that the cuts together carry one unit."""
        return 1.0 / len(self.cuts)


def sources(loop):
    """A 0 V series source and an open current source at every cut, both idle in DC."""
    lines = []
    for cut in loop.cuts:
        lines.append(f"vprobe_{cut.drive} {cut.gate} {cut.drive} dc 0 ac 0")
        lines.append(f"iprobe_{cut.drive} 0 {cut.drive} dc 0 ac 0")
    return lines


def vectors(loop):
    names = []
    for cut in loop.cuts:
        names += [f"v({cut.gate})", f"v({cut.drive})", f"i(vprobe_{cut.drive})"]
    return names


def commands(loop, sweep):
    """Control lines for the voltage run and the current run, each written to its own file."""
    lines = []
    for run, source in (("v", "vprobe"), ("i", "iprobe")):
        for cut in loop.cuts:
            lines.append(f"alter @{source}_{cut.drive}[acmag] = {loop.share()}")
            lines.append(f"alter @{source}_{cut.drive}[acphase] = {0 if cut.sign > 0 else 180}")
        lines.append(f"ac {sweep}")
        lines.append(f"wrdata {loop.name}_{run}.txt " + " ".join(vectors(loop)))
        for cut in loop.cuts:
            lines.append(f"alter @{source}_{cut.drive}[acmag] = 0")
    return lines


def read_table(path, columns, points):
    """Frequency and complex columns of a wrdata file written with wr_singlescale."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} does not parse: {error}") from None
    if data.shape != (points, 1 + 2 * columns):
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} values, "
                         f"not {points} rows of {1 + 2 * columns}")
    values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return data[:, 0], values


def measured(folder, loop, points):
    """Frequency and the four probe quantities of tian(), in differential mode for a pair."""
    columns = 3 * len(loop.cuts)
    frequency, voltage_run = read_table(os.path.join(folder, f"{loop.name}_v.txt"),
                                        columns, points)
    other, current_run = read_table(os.path.join(folder, f"{loop.name}_i.txt"), columns, points)
    if not np.array_equal(frequency, other):
        raise ValueError(f"the two runs of loop {loop.name} have different frequencies")
    # Each run must show its own excitation, which a stale or swapped table would not.
    for k, cut in enumerate(loop.cuts):
        lift = voltage_run[3 * k] - voltage_run[3 * k + 1]
        if not np.allclose(lift, cut.sign * loop.share(), rtol=1e-6, atol=1e-9):
            raise ValueError(f"voltage run of loop {loop.name} does not lift {cut.gate} "
                             f"by {cut.sign * loop.share()}")
        if not np.allclose(current_run[3 * k], current_run[3 * k + 1], rtol=1e-6, atol=1e-12):
            raise ValueError(f"current run of loop {loop.name} has {cut.gate} apart from "
                             f"{cut.drive}")
    v_gate = v_drive = i_gate = 0
    for k, cut in enumerate(loop.cuts):
        v_gate = v_gate + cut.sign * voltage_run[3 * k]
        v_drive = v_drive + cut.sign * voltage_run[3 * k + 1]
        # ngspice counts the probe current from the gate side through the source to the net
        i_gate = i_gate - cut.sign * current_run[3 * k + 2]
    injected = loop.share() * len(loop.cuts)
    return frequency, v_gate, v_drive, i_gate, injected - i_gate


def loop_gain(folder, loop, points):
    frequency, v_gate, v_drive, i_gate, i_drive = measured(folder, loop, points)
    return frequency, loopgain.tian(v_gate, v_drive, i_gate, i_drive)
