import json
import os

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from corners import CORNERS, EARLY_REQUEST, RANDOM_RUN, SEED, TRIMMED_FROM_RESET
from gilt_radix import product, records
from gilt_radix.model import Converter, Stage

PERIOD_NS = 250
HIGH_NS = 115
FRAME = 8

READY_PERIODS = 530     # a frame that starts this long after a word change uses the new word
LATENCY_PERIODS = 2     # valid may trail slot 1 of the next frame by this much
MEASURE_PERIODS = 10000 # the measured word reaches weight this long after the last forced frame
SYNC_PERIODS = 3        # pd acts at the third p1 edge after it changes
REQUEST_PERIODS = 4     # cal_done falls this long after cal_start rises
REQUEST_FRAMES = 3      # a calibration starts this many frames after its request at the latest
DRIFT = 0.004           # gain change of both stages before the second calibration
VIN_RANGE = 0.63        # beyond full scale, so that both clip codes occur

# SCHEDULE, IN FRAMES
TRIM_ON = 150
EARLY = 1100            # near the end of the first measurement
TRIM_OFF = 1250
POWER_DOWN = 1400       # for 6 frames, inside a normal frame
REQUEST = 1450
CAL_POWER_DOWN = 2      # frames after the request, for 4 frames, inside a calibration frame
POWER_DOWN_FRAMES = (6, 4)
FRAMES = 2700
RANDOM_FRAMES = 3000
RANDOM_TRIM_FRAMES = 400
RANDOM_FIRST_REQUEST = 80     # inside the random run's power-down, after the first preparation
RANDOM_REQUEST_FRAMES = 10     # after a measurement ends
RANDOM_FLIPS = 0.15     # chance that a decision after d3 of a forced record flips

NORMAL, CAL_A_PLUS, CAL_A_MINUS, CAL_B_PLUS, CAL_B_MINUS = range(5)
CONTROLS = ["sel_in", "zero_a", "zero_b", "force_a", "force_b", "force_val"]
OUTPUTS = CONTROLS + ["weight", "cal_done", "code", "valid", "record", "record_kind"]
MESSAGES = 20


def converter_of(corner, drift=0.0):
    (gain_a, step_a, offset_a, threshold_a), (gain_b, step_b, offset_b, threshold_b) = CORNERS[corner]
    return Converter(Stage(gain=gain_a + drift, dac_step=step_a, offset=offset_a, threshold=threshold_a),
                     Stage(gain=gain_b + drift, dac_step=step_b, offset=offset_b, threshold=threshold_b))


def bits_of(value):
    return [(value >> (15 - j)) & 1 for j in range(16)]


class Frame:
    def __init__(self, number, kind, bits, raw):
        self.number = number
        self.kind = kind            # None when the controls match no frame kind
        self.bits = bits            # the record, forced decisions included
        self.raw = raw              # what the comparators decide
        self.start = FRAME * number + 2         # edge where the logic takes the word in use
        self.due = FRAME * (number + 1) + 2     # edge of today's sequencer valid


class Bench:
    def __init__(self, dut, corner):
        self.dut = dut
        self.corner = corner
        self.model = corner
        self.rng = np.random.default_rng([SEED, list(CORNERS).index(corner)])
        self.converter = converter_of(corner)
        self.checks = 0
        self.failures = 0

        self.edge = 0
        self.frames = {}
        self.pending = []
        self.zero_k0 = 1
        self.sel_k0 = 0

        self.phase = list(CORNERS).index(corner) % FRAME   # slot of the use_trim changes
        self.request_at = EARLY if corner in EARLY_REQUEST else REQUEST
        self.expected_measurements = 1 if corner in EARLY_REQUEST else 2
        inverse_a, inverse_b, steps = product.unpack(
            product.measure(*self.converter.calibration_records()))
        self.trim = product.pack(min(inverse_a + 97, 65535), inverse_b - 61, steps + 7)
        self.use_trim = int(corner in TRIMMED_FROM_RESET)
        self.cal_start = 0
        # pd windows as (first edge, last edge + 1) of the pin, one in normal frames and one in
        # the calibration frames of the request
        self.power_down = [
            (FRAME * POWER_DOWN + 5, FRAME * (POWER_DOWN + POWER_DOWN_FRAMES[0]) + 5),
            (FRAME * (self.request_at + CAL_POWER_DOWN) + 3,
             FRAME * (self.request_at + CAL_POWER_DOWN + POWER_DOWN_FRAMES[1]) + 3)]
        self.held = 0               # edges in power-down so far
        self.clock_edges = 0        # rising edges of the logic's gated clock since the last read
        self.held_at_due = 0

        self.seen = [(-FRAME * FRAMES, product.NOMINAL_WORD)]   # word in use as the logic sees it
        self.weight = product.NOMINAL_WORD

        # calibration bookkeeping
        self.request = 0            # edge of the latest request, reset included
        self.request_frame = 0
        self.served = False
        self.first_forced = True
        self.group = []
        self.expected_word = None
        self.group_due = None
        self.cal_done = 0
        self.awaiting = True
        self.measurements = 0

    def check(self, ok, message):
        self.checks += 1
        if not ok:
            self.failures += 1
            if self.failures <= MESSAGES:
                self.dut._log.error("%s, edge %d: %s", self.corner, self.edge, message)
        return ok

    # POWER-DOWN
    def pd_pin(self, edge):
        """pd as driven before the p1 edge after `edge`."""
        return int(any(first <= edge < last for first, last in self.power_down))

    def hold(self, edge):
        """pd as the logic acts on it at an edge, after its two synchronising flip-flops."""
        return self.pd_pin(edge - SYNC_PERIODS)

    def dropped(self, number):
        """A frame with pd at any edge from its k = 0 controls to its presentation is never
        presented."""
        edges = list(range(FRAME * number, FRAME * number + 9)) + [FRAME * number + 10]
        return any(self.hold(edge) for edge in edges)

    def read(self):
        values = {}
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            values[name] = int(text, 2) if set(text) <= {"0", "1"} else None
        self.check(all(v is not None for v in values.values()),
                   f"unknown outputs {[n for n, v in values.items() if v is None]}")
        return values

    # ANALOG SIDE
    def start_frame(self, number, out):
        if self.dropped(number):
            self.drop_frame(number, out)
            return
        force_a, force_b, zero_b, force_val = (out[n] for n in ("force_a", "force_b", "zero_b",
                                                                  "force_val"))
        forced = None
        first = 1
        if force_a and not force_b and not zero_b:
            kind = CAL_A_PLUS if force_val else CAL_A_MINUS
        elif force_b and zero_b and not force_a:
            kind = CAL_B_PLUS if force_val else CAL_B_MINUS
            first = 2
        elif not (force_a or force_b or zero_b):
            kind = NORMAL
        else:
            kind = None
        if kind not in (None, NORMAL):
            forced = 1 if force_val else -1
        self.check(kind is not None, f"frame {number}: controls match no frame kind: {out}")

        calibration = kind not in (None, NORMAL)
        self.check(self.zero_k0 == int(calibration) and self.sel_k0 == 0,
                   f"frame {number}: zero_a {self.zero_k0} and sel_in {self.sel_k0} at k = 0")
        if kind == CAL_A_PLUS and self.first_forced:
            self.first_forced = False
            self.check(self.zero_k0 == 1 and self.sel_k0 == 0,
                       f"frame {number}: first forced conversion after a request does not sample vcm")

        vin = self.rng.uniform(-VIN_RANGE, VIN_RANGE)
        if self.zero_k0:
            vin = 0.0
        bits = self.record(vin, first, forced)

        # The comparator of a forced stage still decides on zero, and the logic must ignore it.
        raw = list(bits)
        if forced is not None:
            stage = self.converter.stages[first - 1]
            raw[first - 1] = int(0.0 > stage.threshold)

        frame = Frame(number, kind, bits, raw)
        self.frames[number] = frame
        self.pending.append(frame)
        self.track_calibration(frame)

    def drop_frame(self, number, out):
        """A frame that power-down cuts: idle controls if it starts held, and a calibration that
        was due or under way starts over from A+ once pd falls."""
        forced = out["force_a"] or out["force_b"] or out["zero_b"]
        if self.hold(FRAME * number + 1):
            self.check(not forced, f"frame {number}: forced frame started in power-down")
        if forced or 0 < len(self.group) < 4 or not self.served:
            self.served = False
            self.first_forced = True
            self.group = []
            self.request_frame = self.resume_frame(number)
        self.frames[number] = Frame(number, None, [0] * 16, [0] * 16)

    def resume_frame(self, number):
        while self.dropped(number):
            number += 1
        return number

    def record(self, vin, first, forced):
        return self.converter.records(vin, first=first, forced=forced)[0].tolist()

    def decisions(self, number):
        frame = self.frames.get(number)
        return frame.raw if frame is not None else [0] * 16

    def drive(self):
        da, dbq = records.decision_pins(self.edge, self.decisions)
        self.dut.da.value = da
        self.dut.dbq.value = dbq

    # CONTROLS
    def check_controls(self, out):
        slot = (self.edge - 1) % FRAME
        number = (self.edge - 1) // FRAME
        if self.hold(self.edge):
            self.check(not any(out[name] for name in CONTROLS),
                       f"controls {[out[name] for name in CONTROLS]} in power-down")
            if slot == 0:
                self.start_frame(number, out)
        elif slot == 7:
            self.check(out["sel_in"] == 0, "sel_in high at k = 14")
            self.check(not (out["force_a"] or out["force_b"] or out["zero_b"]),
                       "force or zero_b outside k = 0")
            self.zero_k0 = out["zero_a"]
            self.sel_k0 = out["sel_in"]
        else:
            self.check(out["sel_in"] == 1 and out["zero_a"] == 0,
                       f"sel_in {out['sel_in']} zero_a {out['zero_a']} inside a frame")
            if slot == 0:
                self.start_frame(number, out)
            else:
                self.check(not (out["force_a"] or out["force_b"] or out["zero_b"]),
                           "force or zero_b outside k = 0")

    # CALIBRATION
    def track_calibration(self, frame):
        if frame.kind == CAL_A_PLUS:
            self.check(not self.served, f"frame {frame.number}: calibration without a request")
            self.served = True
            self.group = [frame]
        elif frame.kind in (CAL_A_MINUS, CAL_B_PLUS, CAL_B_MINUS):
            expected = frame.kind - 1
            self.check(bool(self.group) and self.group[-1].kind == expected
                       and self.group[-1].number == frame.number - 1,
                       f"frame {frame.number}: kind {frame.kind} out of order")
            self.group.append(frame)
            if frame.kind == CAL_B_MINUS and len(self.group) == 4:
                try:
                    self.expected_word = product.measure(*[f.bits for f in self.group])
                except ValueError:
                    self.expected_word = None
                self.group_due = frame.due
                self.held_at_due = self.held
        if not self.served:
            self.check(frame.number <= self.request_frame + REQUEST_FRAMES,
                       f"frame {frame.number}: request of frame {self.request_frame} not served")

    def check_calibration(self, out):
        done = out["cal_done"]
        if done and not self.cal_done:
            self.check(self.awaiting and self.group_due is not None
                       and self.expected_word is not None,
                       "cal_done rose without a finished calibration")
            self.check(out["weight"] == self.expected_word,
                       f"weight {out['weight']} is not the measured word {self.expected_word}")
            self.awaiting = False
            self.measurements += 1
        elif done:
            self.check(not self.awaiting or self.edge < self.request + REQUEST_PERIODS,
                       "cal_done still high after a request")
            self.check(out["weight"] == self.weight, "weight changed while cal_done was high")
        elif self.awaiting and self.group_due is not None and self.expected_word is not None:
            # Word changes and power-down hold the measurement back.
            allowed = self.group_due + MEASURE_PERIODS + self.held - self.held_at_due \
                + READY_PERIODS * sum(edge > self.group_due for edge, _ in self.seen)
            if not self.check(self.edge <= allowed, "no measured word within the allowed periods"):
                self.awaiting = False
        if self.hold(self.edge):
            self.held += 1
            self.check(out["weight"] == self.weight, "weight changed in power-down")
            self.check(not out["valid"], "valid in power-down")
        self.cal_done = done

    def ask(self):
        self.cal_start = 1
        self.request = self.edge + 1
        self.request_frame = (self.edge + 1) // FRAME
        self.served = False
        self.first_forced = True
        self.awaiting = True
        self.group = []
        self.group_due = None
        self.expected_word = None
        self.converter = converter_of(self.model, DRIFT)

    def finish(self):
        self.check(self.measurements == self.expected_measurements,
                   f"{self.measurements} measured words, {self.expected_measurements} expected")
        self.check(self.held > 0, "no edge in power-down")

    # PRESENTATION
    def allowed_words(self, start):
        words = {word for edge, word in self.seen if start - READY_PERIODS < edge <= start}
        before = [word for edge, word in self.seen if edge <= start - READY_PERIODS]
        words.add(before[-1])
        return words

    def check_presentation(self, out):
        due = [f for f in self.pending if f.due + LATENCY_PERIODS < self.edge]
        for frame in due:
            self.check(False, f"frame {frame.number} was never presented")
            self.pending.remove(frame)
        if not out["valid"]:
            return
        if not self.check(bool(self.pending) and self.pending[0].due <= self.edge,
                          "valid without a finished frame"):
            return
        frame = self.pending.pop(0)
        record = out["record"]
        self.check(record is not None and bits_of(record) == frame.bits,
                   f"frame {frame.number}: record {record} is not {frame.bits}")
        self.check(out["record_kind"] == frame.kind,
                   f"frame {frame.number}: kind {out['record_kind']} is not {frame.kind}")
        codes = {product.code(frame.bits, word) for word in self.allowed_words(frame.start)}
        self.check(out["code"] in codes,
                   f"frame {frame.number}: code {out['code']} is not in {sorted(codes)}")

    # PERIOD
    def schedule(self):
        if self.edge == FRAME * TRIM_ON + self.phase:
            self.use_trim = 1
        if self.edge == FRAME * TRIM_OFF + self.phase:
            self.use_trim = 0
        if self.edge == FRAME * self.request_at + 3:
            self.ask()

    def check_clock(self):
        """In power-down only the edge that takes hold high, and the edge that takes a request,
        clock the logic."""
        stopped = self.hold(self.edge) and self.hold(self.edge - 1) \
            and self.edge != self.request + SYNC_PERIODS - 1
        self.check(self.clock_edges == int(not stopped),
                   f"{self.clock_edges} edges of the logic's clock, power-down {int(stopped)}")
        self.clock_edges = 0

    def period(self):
        out = self.read()
        if self.edge > 0:
            self.check_clock()
            self.check_controls(out)
            self.check_presentation(out)
            self.check_calibration(out)
        else:
            self.zero_k0 = out["zero_a"]
            self.sel_k0 = out["sel_in"]

        self.schedule()
        if self.cal_start and self.edge >= self.request + 4:
            self.cal_start = 0
        self.dut.use_trim.value = self.use_trim
        self.dut.trim.value = self.trim
        self.dut.cal_start.value = self.cal_start
        self.dut.pd.value = self.pd_pin(self.edge)
        self.drive()

        if out["weight"] is not None:
            self.weight = out["weight"]
        word = self.trim if self.use_trim else self.weight
        if word != self.seen[-1][1]:
            self.seen.append((self.edge + 1, word))


class RandomBench(Bench):
    """Random decisions, garbled calibration records and random trim words of any value."""

    def __init__(self, dut):
        super().__init__(dut, "nominal")
        self.corner = RANDOM_RUN
        self.rng = np.random.default_rng([SEED, len(CORNERS)])
        self.use_trim = 1
        self.trim = self.random_word()
        self.power_down = [(FRAME * RANDOM_FIRST_REQUEST - 13, FRAME * RANDOM_FIRST_REQUEST + 45)]

    def random_word(self):
        inverse_a, inverse_b = (int(v) for v in self.rng.integers(0, 1 << 16, 2))
        if self.rng.random() < 0.3:
            inverse_a, inverse_b = (int(v) for v in self.rng.choice([0, 1, 65535], 2))
        return product.pack(inverse_a, inverse_b, int(self.rng.integers(-2048, 2048)))

    def record(self, vin, first, forced):
        if forced is None:
            return [int(v) for v in self.rng.integers(0, 2, 16)]
        bits = super().record(vin, first, forced)
        for k in range(3, 16):
            if self.rng.random() < RANDOM_FLIPS:
                bits[k] ^= 1
        return bits

    def schedule(self):
        if self.edge % (FRAME * RANDOM_TRIM_FRAMES) == FRAME * RANDOM_TRIM_FRAMES - 1:
            self.trim = self.random_word()
        # The first request drops the measurement of reset. Later ones follow each finished or
        # refused measurement, so that garbled records come round often.
        if self.edge == FRAME * RANDOM_FIRST_REQUEST + 3:
            self.ask()
        finished = self.group_due is not None and (self.expected_word is None or not self.awaiting)
        if finished and self.edge >= self.group_due + FRAME * RANDOM_REQUEST_FRAMES \
                and self.edge % FRAME == 3:
            self.ask()

    def finish(self):
        self.check(self.measurements > 0, "no measured word")


async def count_clock(dut, bench):
    while True:
        await RisingEdge(dut.clock)
        bench.clock_edges += 1


async def run(dut, bench, frames):
    clock = Clock(dut.p1, PERIOD_NS, unit="ns", period_high=HIGH_NS)

    # RESET
    # rst_n falls with the clock stopped, is held across a p1 edge and released in p2.
    dut.rst_n.value = 1
    dut.cal_start.value = 0
    dut.pd.value = 0
    dut.da.value = 0
    dut.dbq.value = 0
    dut.use_trim.value = bench.use_trim
    dut.trim.value = bench.trim
    dut.p1.value = 0
    await Timer(10, unit="ns")
    dut.rst_n.value = 0
    clock.start()
    await RisingEdge(dut.p1)
    await FallingEdge(dut.p1)
    bench.period()
    dut.rst_n.value = 1
    counter = cocotb.start_soon(count_clock(dut, bench))

    for _ in range(FRAME * frames):
        await FallingEdge(dut.p1)
        bench.edge += 1
        bench.period()
    clock.stop()
    counter.cancel()
    bench.finish()

    dut._log.info("%s: %d checks, %d failed", bench.corner, bench.checks, bench.failures)
    results = os.environ.get("LOGIC_RESULTS")
    if results:
        with open(results, "a") as stream:
            stream.write(json.dumps({"corner": bench.corner, "checks": bench.checks,
                                     "failures": bench.failures}) + "\n")
    assert bench.failures == 0, f"{bench.failures} failed checks"


@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS))
async def corner_run(dut, corner):
    await run(dut, Bench(dut, corner), FRAMES)


@cocotb.test()
async def random_run(dut):
    await run(dut, RandomBench(dut), RANDOM_FRAMES)
