"""Block simulations that give the error model its parameters at one corner."""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from .model import CARRY, DAC_STEP, Stage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# CLOCKS AND LEVELS
# p1 and p2 as the transfer and convert testbenches drive them
PERIOD_NS = 250.0
P1_FALL_NS = 120.0
P2_RISE_NS = 130.0
P2_FALL_NS = 245.0
WRITE_NS = 6.0          # the logic writes its controls just after p1 rises
EDGE_NS = 0.5
VIN_STEP_NS = 135.0     # the input moves early in p2, when stage A holds its sample
VIN_EDGE_NS = 5.0
READ_BEFORE_NS = 3.0    # residues are read this long before their amplify phase ends
VCM = 0.6

# STAGE TRANSFER
WARM_UP = 2             # periods before the first point, for the CMFB and the held charges
LIMIT_V = 0.6           # residue swing kept for the fit
EDGE_V = 0.04           # over-range of a forced decision beyond the zero crossing
POINTS_A = 6            # inputs of each decision sign for stage A
AMPLIFY_NS = 100.0      # amplify-phase budget that the settling factor is taken at
SETTLED_V = (1e-3, 1e-4)
SLOPE_STEP_V = 0.2      # least residue step that the settling is read from

# BLOCK RUNS
# run name to its deck under benches/, the longest first
BLOCK_DECKS = {"transfer": "transfer", "noise_amplify": "noise_amplify",
               "noise_sample": "noise_sample", "comparator": "comp_offset"}

# NOISE
UNITS_S, UNITS_F = 16, 20
UNIT_CAP = 2e-15 * (3.52 + 0.15) ** 2       # MIM unit, F
BOLTZMANN = 1.380649e-23

# RUNS
# Our simulations run at a lower priority than the logic's flow, which signoff starts among the
# last runs and whose steps wait on each other: the simulations then fill the cores it leaves.
SIMULATION_NICE = 10
# The transfer run of one temperature takes about 95 s on an idle core and the three others
# about 15 s between them, so two at a time finish with the transfer run.
JOBS_PER_TEMPERATURE = 2
POLL_S = 0.2

# ERRORS
ERROR_LINE = re.compile(r"^(error|.*\berror:)|singular matrix|timestep too small|"
                        r"no convergence|doanalyses: |simulation\(s\) aborted", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass
class Characterization:
    stage_a: Stage
    stage_b: Stage
    figures: dict = field(default_factory=dict)     # name to value, in printing order
    cpu_seconds: dict = field(default_factory=dict)  # ngspice CPU time of each block
    sources: dict = field(default_factory=dict)      # cell to "extracted" or "schematic"


# RUNS

def header_text(header, temp):
    """The corner's header with its .temp line set to temp."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"(?mi)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if count != 1:
        raise SimulationError(f"{header} has {count} .temp lines, not one")
    return text


def header_at(header, temp, folder):
    """A copy of the corner's header with its .temp line set to temp."""
    text = header_text(header, temp)
    path = os.path.join(folder, f"header_{temp}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def cell_sources(netlist_path):
    """Whether each cell of the signoff netlist is an extracted layout or a schematic."""
    sources = {}
    extracted = set()
    with open(netlist_path) as handle:
        for line in handle:
            match = re.match(r"\*\s*(\w+), extracted", line)
            if match:
                extracted.add(match.group(1).lower())
            match = re.match(r"\.subckt\s+(\w+)", line, re.IGNORECASE)
            if match:
                name = match.group(1).lower()
                sources[name] = "extracted" if name in extracted else "schematic"
    return sources


def _expand(path, listed, seen):
    """Lines of a project file with each .include resolved: a cell that the netlist already
    defines is dropped, any other project file is written out in place."""
    folder = os.path.dirname(path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            kept.append(line)
            continue
        name = match.group(1).strip("'\"")
        target = os.path.join(ROOT, name) if os.path.exists(os.path.join(ROOT, name)) \
            else os.path.join(folder, name)
        if not os.path.exists(target):
            raise SimulationError(f"{path} includes {name}, which is not there")
        cell = os.path.splitext(os.path.basename(target))[0].lower()
        if cell in listed or target in seen:
            continue
        seen.add(target)
        kept += _expand(target, listed, seen)
    return kept


def bench_deck(bench, header, netlist_path):
    """A plain deck of benches/ as the bench's run needs it: the corner's header and the signoff
    netlist in place of the deck's own cell includes, and the levels above the listed cells
    (adc_core) and any bench fragment written out."""
    path = os.path.join(ROOT, "benches", bench + ".sp")
    lines = _expand(path, set(cell_sources(netlist_path)), set())
    text = "\n".join([lines[0], f".include {header}", f".include {netlist_path}"] + lines[1:])
    return text.replace("$ROOT", ROOT) + "\n"


def lower_priority():
    """preexec_fn of a simulation: below the flow's priority."""
    os.nice(SIMULATION_NICE)


def start(folder, deck):
    """Write the deck and its .spiceinit into folder and start ngspice there."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     "set numdgt=10\nset ngbehavior=hsa\n")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    output = open(os.path.join(folder, "ngspice.out"), "w")
    process = subprocess.Popen(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=folder,
                               preexec_fn=lower_priority,
                               stdout=output, stderr=subprocess.STDOUT)
    return process, output


def finish(folder, process, output):
    """Wait for a run and return its log; any ngspice error raises SimulationError."""
    process.wait()
    output.close()
    text = ""
    for name in ("deck.log", "ngspice.out"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                text += handle.read()
    failures = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line.strip())]
    if process.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {process.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return text


def run_all(jobs, limit):
    """Run {name: (folder, deck)} in their order, with at most `limit` ngspice processes at once.

    Returns the logs and the CPU seconds of each run, from the resource usage of its process.
    Only its own processes are waited for, so a run that the caller started stays the caller's.
    """
    logs, seconds = {}, {}
    pending = list(jobs.items())
    running = {}
    try:
        while pending or running:
            while pending and len(running) < limit:
                name, (folder, deck) = pending.pop(0)
                process, output = start(folder, deck)
                running[process.pid] = (name, folder, process, output)
            ended = False
            for pid in list(running):
                reaped, status, usage = os.wait4(pid, os.WNOHANG)
                if reaped == 0:
                    continue
                ended = True
                name, folder, process, output = running.pop(pid)
                # reaped here, so Popen is given the status instead of waiting itself
                process.returncode = os.waitstatus_to_exitcode(status)
                seconds[name] = usage.ru_utime + usage.ru_stime
                logs[name] = finish(folder, process, output)
            if not ended:
                time.sleep(POLL_S)
    finally:
        for _, _, process, output in running.values():
            process.kill()
            process.wait()
            output.close()
    return logs, seconds


def figures_of(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def needed(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise SimulationError(f"{where} printed no {name}")
    return values[name]
# STAGE TRANSFER

def transfer_points():
    """Input, stage A decision and whether stage B's decision is forced, one a period.

    Stage B takes the same forced decision as stage A where its residue stays inside the swing,
    and its own comparator's decision elsewhere.
    """
    points = [(0.0, 1, False)] * WARM_UP
    rising = np.linspace(-EDGE_V, LIMIT_V, POINTS_A)
    for up, down in zip(rising, -rising[::-1]):
        for vin, decision in ((up, 1), (down, -1)):
            residue = 1.8 * vin - DAC_STEP * decision
            points.append((float(vin), decision, bool(-EDGE_V < decision * residue < LIMIT_V)))
    return points


def _steps(levels, at_ns, edge_ns):
    """PWL pairs of a signal that takes levels[n] from at_ns into period n."""
    pairs = [f"0 {levels[0]}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = n * PERIOD_NS + at_ns
            pairs += [f"{t:.2f}n {levels[n - 1]}", f"{t + edge_ns:.2f}n {levels[n]}"]
    return " ".join(pairs)


def _pwl(name, node, pairs, impedance):
    """A source behind its impedance, its PWL pairs wrapped over continuation lines."""
    lines = [f"v{name} {node}_src 0 pwl("]
    chunk = []
    for pair in _pairs(pairs):
        chunk.append(pair)
        if len(chunk) == 6:
            lines.append("+ " + " ".join(chunk))
            chunk = []
    if chunk:
        lines.append("+ " + " ".join(chunk))
    lines.append("+ )")
    lines.append(f"r{name} {node}_src {node} {impedance}")
    return lines


def _pairs(text):
    tokens = text.split()
    return [f"{tokens[k]} {tokens[k + 1]}" for k in range(0, len(tokens), 2)]


def transfer_sources(points):
    """The PWL sources of vin, force_b and force_val in benches/transfer.sp for these points."""
    vin = [p[0] for p in points]
    high = "{vdd}"
    value = [high if p[1] > 0 else "0" for p in points]
    forced_b = [high if p[2] else "0" for p in points]
    # the level of period n is set in period n - 1
    inputs = {"inp": [f"{VCM + v / 2:.6f}" for v in vin],
              "inn": [f"{VCM - v / 2:.6f}" for v in vin]}
    lines = [
        *_pwl("inp", "vinp", _steps(inputs["inp"], VIN_STEP_NS - PERIOD_NS, VIN_EDGE_NS), 100),
        *_pwl("inn", "vinn", _steps(inputs["inn"], VIN_STEP_NS - PERIOD_NS, VIN_EDGE_NS), 100),
        *_pwl("force_b", "force_b", _steps(forced_b, WRITE_NS, EDGE_NS), 50),
        *_pwl("force_val", "force_val", _steps(value, WRITE_NS, EDGE_NS), 50),
    ]
    return "\n".join(lines) + "\n"


def read_transfer(folder, points):
    """Residues of stage A at the end of each p2 and of stage B at the end of the next p1."""
    path = os.path.join(folder, "residues.txt")
    if not os.path.exists(path):
        raise SimulationError(f"{folder} wrote no residues")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is not two clean waveforms")
    t, residue_a, residue_b = data[:, 0] * 1e9, data[:, 1], data[:, 3]
    count = len(points)
    read_a = np.arange(count) * PERIOD_NS + P2_FALL_NS - READ_BEFORE_NS
    read_b = (np.arange(count) + 1) * PERIOD_NS + P1_FALL_NS - READ_BEFORE_NS
    if t[-1] < read_b[-1]:
        raise SimulationError(f"{path} ends at {t[-1]:.0f} ns, before the last point")
    return t, residue_a, np.interp(read_a, t, residue_a), np.interp(read_b, t, residue_b)


def fit_stage(x, decision, y, other=None):
    """Gain, DAC step, output offset, cubic and coupling of one stage from its transfer points.

    The residue is (g (x + c o) - d D + e)(1 + k r^2), with r the bracket and o the other
    input's voltage where given. Returns the parameters and the RMS fit error.
    """
    def residue(p):
        seen = x if other is None else x + p[4] * other
        final = p[0] * seen - decision * p[1] + p[2]
        return final * (1.0 + p[3] * final ** 2)

    guess = [1.8, DAC_STEP, 0.0, 0.0] + ([] if other is None else [0.0])
    result = least_squares(lambda p: residue(p) - y, guess, x_scale="jac", xtol=1e-14,
                           ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise SimulationError(f"stage transfer fit failed: {result.message}")
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


def settling_factor(t, residue, periods):
    """Share of an amplify phase's step still left AMPLIFY_NS into it, and the slowest tau.

    Each phase of stage A with a large step is read from its last crossings of the two levels
    of SETTLED_V, and its tail is carried on as one exponential.
    """
    worst, slowest = 0.0, 0.0
    for n in periods:
        begin = n * PERIOD_NS + P2_RISE_NS
        inside = (t >= begin) & (t <= n * PERIOD_NS + P2_FALL_NS - READ_BEFORE_NS)
        times, values = t[inside] - begin, residue[inside]
        error = np.abs(values - values[-1])
        step = error.max()
        if step < SLOPE_STEP_V:
            continue
        crossings = []
        for level in SETTLED_V:
            last = np.nonzero(error > level)[0][-1]
            share = math.log(error[last] / level) / math.log(error[last] / max(error[last + 1],
                                                                                 level * 1e-3))
            crossings.append(times[last] + share * (times[last + 1] - times[last]))
        tau = (crossings[1] - crossings[0]) / math.log(SETTLED_V[0] / SETTLED_V[1])
        if tau <= 0:
            raise SimulationError(f"amplify phase of period {n} settles with no time constant")
        factor = SETTLED_V[0] / step * math.exp(-(AMPLIFY_NS - crossings[0]) / tau)
        worst, slowest = max(worst, factor), max(slowest, tau)
    if slowest == 0.0:
        raise SimulationError(f"no amplify phase stepped by {SLOPE_STEP_V} V or more")
    return worst, slowest


def transfer_stages(folder, points):
    """Stage A and B parameters of one stage-transfer run, and its figures."""
    t, residue_a, at_a, at_b = read_transfer(folder, points)
    vin = np.array([p[0] for p in points])
    forced = np.array([p[1] for p in points])
    n = np.arange(WARM_UP, len(points))

    # decisions of stage B, from the branch its residue took
    decision_b = np.where(np.abs(at_b - (1.8 * at_a - DAC_STEP))
                          < np.abs(at_b - (1.8 * at_a + DAC_STEP)), 1, -1)
    for k in n:
        if points[k][2] and decision_b[k] != forced[k]:
            raise SimulationError(f"stage B ignored its forced decision in period {k}")
    inside = n[np.abs(at_b[n]) < LIMIT_V + EDGE_V]
    if inside.size < 8:
        raise SimulationError(f"only {inside.size} stage B residues stay inside the swing")

    # stage A samples vin while stage B's output stands on its unselected input
    params_a, error_a = fit_stage(vin[n], forced[n], at_a[n], other=at_b[n - 1])
    params_b, error_b = fit_stage(at_a[inside], decision_b[inside], at_b[inside])
    # Stage B in this run drives no sampling stage, so its settling is not that of a
    # conversion. Stage A's, loaded by stage B as in a conversion, serves both.
    settling, tau = settling_factor(t, residue_a, n)
    params_a, params_b = [float(p) for p in params_a], [float(p) for p in params_b]
    figures = {
        "gain_a": params_a[0], "gain_b": params_b[0],
        "dac_step_a_v": params_a[1], "dac_step_b_v": params_b[1],
        "offset_a_mv": 1e3 * params_a[2], "offset_b_mv": 1e3 * params_b[2],
        "cubic_a": params_a[3], "cubic_b": params_b[3],
        "coupling_a": params_a[4],
        "fit_error_a_uv": 1e6 * error_a, "fit_error_b_uv": 1e6 * error_b,
        "tau_ns": tau, "settling": settling,
    }
    return params_a, params_b, settling, figures


# CHARACTERIZATION

def characterize_all(sets, header, netlist_path, jobs=JOBS_PER_TEMPERATURE):
    """Stage A and B of the error model at the corner of header and netlist, one Characterization
    for each (work_dir, temp) of sets, with all their block runs side by side.

    Each block is one of the plain decks under benches/, run by ngspice in its own folder of
    work_dir. Any failed run, or a figure it did not print, raises SimulationError. The transfer
    runs take most of the time, so they start first, and at most `jobs` runs a temperature go at
    once.
    """
    netlist_path = os.path.abspath(netlist_path)
    points = transfer_points()
    prepared = []
    for work_dir, temp in sets:
        work_dir = os.path.abspath(work_dir)
        os.makedirs(work_dir, exist_ok=True)
        header_copy = header_at(header, temp, work_dir)
        prepared.append((work_dir, temp, {name: bench_deck(bench, header_copy, netlist_path)
                                          for name, bench in BLOCK_DECKS.items()}))
    jobs_by_key = {}
    for name in BLOCK_DECKS:
        for index, (work_dir, _, runs) in enumerate(prepared):
            jobs_by_key[(index, name)] = (os.path.join(work_dir, name), runs[name])
    logs, seconds = run_all(jobs_by_key, jobs * len(prepared))
    return [_analyse(work_dir, temp, points, netlist_path,
                     {name: logs[(index, name)] for name in runs},
                     {name: seconds[(index, name)] for name in runs})
            for index, (work_dir, temp, runs) in enumerate(prepared)]


def _analyse(work_dir, temp, points, netlist_path, logs, seconds):
    params_a, params_b, settling, figures = transfer_stages(os.path.join(work_dir, "transfer"),
                                                            points)

    # comparator threshold, the same for both stages without mismatch
    threshold_mv = needed(figures_of(logs["comparator"]), "offset_mv", "comparator run")

    # noise
    sample = figures_of(logs["noise_sample"])
    amplify = figures_of(logs["noise_amplify"])
    residue = needed(amplify, "residue_v", "amplify noise run")
    if abs(residue) > 0.01:
        raise SimulationError(f"amplify noise run holds {residue:.4f} V of residue, not 0")
    sample_noise = needed(sample, "charge_noise_v", "sampling noise run")
    stage_noise = needed(amplify, "charge_noise_v", "amplify noise run")
    output_noise = needed(amplify, "output_noise_v", "amplify noise run")
    capacitance = (UNITS_S + UNITS_F) * UNIT_CAP
    ktc = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / capacitance)
    figures.update({
        "threshold_mv": threshold_mv,
        "ktc_noise_uv": 1e6 * ktc,
        "sample_noise_uv": 1e6 * sample_noise,
        "stage_noise_uv": 1e6 * stage_noise,
        "ota_noise_uv": 1e6 * math.sqrt(max(stage_noise ** 2 - sample_noise ** 2, 0.0)),
        "output_noise_uv": 1e6 * output_noise,
        "noise_factor": (stage_noise / ktc) ** 2,
    })

    # Every later sample of a stage is taken from the other stage's amplify phase, so both take
    # the noise that stage B samples from stage A. The first sample, from vin, takes its own.
    stages = []
    for params, coupling in ((params_a, params_a[4]), (params_b, 0.0)):
        gain, dac_step, offset, cubic = (float(value) for value in params[:4])
        stages.append(Stage(gain=gain, dac_step=dac_step, offset=offset, cubic=cubic,
                            settling=settling, noise=stage_noise, threshold=threshold_mv / 1e3,
                            carry=CARRY, coupling=float(coupling), vin_noise=sample_noise))
    return Characterization(stages[0], stages[1], figures, seconds, cell_sources(netlist_path))


if __name__ == "__main__":
    print(transfer_sources(transfer_points()), end="")
