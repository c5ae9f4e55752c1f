import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

BENCH_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH_DIR)
sys.path[:0] = [ROOT, BENCH_DIR]

from gilt_radix import product, records  # noqa: E402
from gilt_radix.calibration import DECISIONS  # noqa: E402

TOP = "gilt_radix_logic"
MODULE = "trim"
PERIOD_NS = 250
HIGH_NS = 115
FRAME = 8                   # p1 periods a conversion
CAL_PERIODS = 10100         # bound on cal_done after reset
READY_PERIODS = 530         # a frame starting this long after a trim change uses the new word
TAIL_PERIODS = 2 * FRAME    # bound on the last code after its frame

CALIBRATION = ("A+", "A-", "B+", "B-")
FORCED = {"A+": (0, 1), "A-": (0, 0), "B+": (1, 1), "B-": (1, 0)}   # decision index and value


class Garbled(Exception):
    pass


class NotRun(Exception):
    pass


# TRIM FILE
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Garbled(f"{where} is not a number: {value!r}")
    return float(value)


def _record(value, where):
    if (not isinstance(value, list) or len(value) != DECISIONS
            or any(isinstance(bit, bool) or bit not in (0, 1) for bit in value)):
        raise Garbled(f"{where} is not a record of {DECISIONS} decisions (0 or 1): {value!r}")
    return [int(bit) for bit in value]


def load(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise Garbled(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise Garbled(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise Garbled(f"{path} does not hold an object")
    for key in ("corner", "temperature", "calibration", "word", "levels"):
        if key not in data:
            raise Garbled(f"{path} has no {key!r}")

    corner = data["corner"]
    if not isinstance(corner, str) or not re.fullmatch(r"[\w.-]+", corner):
        raise Garbled(f"corner is not a name: {corner!r}")
    temperature = _number(data["temperature"], "temperature")

    frames = data["calibration"]
    if not isinstance(frames, dict) or sorted(frames) != sorted(CALIBRATION):
        raise Garbled(f"calibration must hold exactly {', '.join(CALIBRATION)}")
    calibration = {}
    for name in CALIBRATION:
        calibration[name] = _record(frames[name], f"calibration {name}")
        index, value = FORCED[name]
        if calibration[name][index] != value:
            raise Garbled(f"calibration {name} does not have d{index + 1} forced to {value}")

    word = data["word"]
    integer = isinstance(word, int) and not isinstance(word, bool)
    if not integer or not 0 <= word < 1 << product.WORD_BITS:
        raise Garbled(f"word is not a {product.WORD_BITS}-bit integer: {word!r}")

    levels = data["levels"]
    if not isinstance(levels, list) or not levels:
        raise Garbled("levels is not a list of levels")
    rows = []
    for number, level in enumerate(levels):
        if not isinstance(level, dict) or "vin" not in level or "record" not in level:
            raise Garbled(f"level {number} has no vin and record")
        rows.append((_number(level["vin"], f"vin of level {number}"),
                     _record(level["record"], f"record of level {number}")))

    return {"corner": corner, "temperature": temperature, "calibration": calibration,
            "word": word, "levels": rows}


# ANALOG SIDE
def _value(signal):
    text = str(signal.value)
    return int(text, 2) if set(text) <= {"0", "1"} else None


class Tester:
    def __init__(self, dut, trim):
        self.dut = dut
        self.calibration = trim["calibration"]
        self.levels = [record for _, record in trim["levels"]]
        self.held = self.levels[0]          # vin rests at the first level between steps

        self.edge = 0
        self.raw = {}                       # frame number -> what the comparators decide
        self.played = []                    # calibration frames in the order the logic asked
        self.errors = []

        self.applying = False
        self.trim = 0
        self.use_trim = 0
        self.word = None
        self.cal_periods = None
        self.first_level = None
        self.next_level = 0
        self.level_of = {}                  # frame number -> level index
        self.presented = 0                  # one valid a frame, from the first frame after reset
        self.codes = [None] * len(self.levels)
        self.last_due = None

    def error(self, message):
        if message not in self.errors:
            self.errors.append(message)

    def start_frame(self, number):
        force_a, force_b, zero_b, force_val = (_value(getattr(self.dut, name)) for name in
                                               ("force_a", "force_b", "zero_b", "force_val"))
        if force_a == 1 and force_b == 0 and zero_b == 0:
            kind = "A+" if force_val else "A-"
        elif force_a == 0 and force_b == 1 and zero_b == 1:
            kind = "B+" if force_val else "B-"
        elif force_a == 0 and force_b == 0 and zero_b == 0:
            kind = None
        else:
            self.error(f"frame {number}: controls force_a {force_a} force_b {force_b} "
                       f"zero_b {zero_b} match no frame kind")
            self.raw[number] = self.held
            return

        if kind is not None:
            expected = CALIBRATION[len(self.played)] if len(self.played) < 4 else None
            if kind != expected:
                self.error(f"frame {number}: calibration frame {kind} where {expected} was due")
            self.played.append(kind)
            # The comparator of the forced stage still decides. Drive the opposite of the forced
            # value, so that only the logic's own forced decision can reach the record.
            bits = list(self.calibration[kind])
            index, value = FORCED[kind]
            bits[index] = 1 - value
            self.raw[number] = bits
            return

        level = self.first_level is not None and number >= self.first_level
        if level and self.next_level < len(self.levels):
            self.level_of[number] = self.next_level
            self.raw[number] = self.levels[self.next_level]
            self.next_level += 1
            self.last_due = FRAME * (number + 1) + 2
        else:
            self.raw[number] = self.held

    def decisions(self, number):
        return self.raw.get(number, self.held)

    def drive(self):
        da, dbq = records.decision_pins(self.edge, self.decisions)
        self.dut.da.value = da
        self.dut.dbq.value = dbq

    def period(self):
        if self.edge > 0 and (self.edge - 1) % FRAME == 0:
            self.start_frame((self.edge - 1) // FRAME)

        if _value(self.dut.valid) == 1:
            number = self.presented
            self.presented += 1
            if number in self.level_of:
                self.codes[self.level_of[number]] = _value(self.dut.code)

        # step 2 begins at the period after cal_done
        if not self.applying and _value(self.dut.cal_done) == 1:
            self.word = _value(self.dut.weight)
            self.cal_periods = self.edge
            if self.word is None:
                self.error("weight holds unknown bits at cal_done")
            else:
                self.applying = True
                self.trim = self.word
                self.use_trim = 1
                self.first_level = (self.edge + 1 + READY_PERIODS) // FRAME + 1

        self.dut.trim.value = self.trim
        self.dut.use_trim.value = self.use_trim
        self.drive()

    def finished(self):
        if self.errors:
            return True
        if not self.applying:
            return self.edge >= CAL_PERIODS
        if self.last_due is None or self.next_level < len(self.levels):
            return False
        read = all(code is not None for code in self.codes)
        return read or self.edge >= self.last_due + TAIL_PERIODS

    def results(self):
        return {"word": self.word, "cal_periods": self.cal_periods, "calibration": self.played,
                "codes": self.codes, "errors": self.errors}


def _cocotb_test():
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge, Timer

    @cocotb.test()
    async def production_trim(dut):
        tester = Tester(dut, load(os.environ["TRIM_FILE"]))
        clock = Clock(dut.p1, PERIOD_NS, unit="ns", period_high=HIGH_NS)

        # reset with use_trim low
        # rst_n falls with the clock stopped, is held across a p1 edge and released in p2.
        dut.rst_n.value = 1
        dut.pd.value = 0
        dut.cal_start.value = 0
        dut.da.value = 0
        dut.dbq.value = 0
        dut.use_trim.value = 0
        dut.trim.value = 0
        dut.p1.value = 0
        await Timer(10, unit="ns")
        dut.rst_n.value = 0
        clock.start()
        await RisingEdge(dut.p1)
        await FallingEdge(dut.p1)
        tester.period()
        dut.rst_n.value = 1

        # calibration, then trim and levels
        while not tester.finished():
            await FallingEdge(dut.p1)
            tester.edge += 1
            tester.period()
        clock.stop()

        with open(os.environ["TRIM_RESULTS"], "w") as stream:
            json.dump(tester.results(), stream)

    return production_trim


if os.environ.get("TRIM_FILE") and os.environ.get("TRIM_RESULTS"):
    production_trim = _cocotb_test()


# SIMULATION
def simulate(path, work):
    try:
        from cocotb_tools.runner import get_runner
        from cocotb_tools.check_results import get_results
    except ImportError as error:
        raise NotRun(f"cocotb is not installed ({error})") from None

    rtl = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                 if name.endswith(".sv"))
    if not rtl:
        raise NotRun("no RTL in rtl/")
    os.makedirs(work, exist_ok=True)
    results = os.path.join(work, "trim_results.json")
    xml = os.path.join(work, "trim_results.xml")
    for stale in (results, xml):
        if os.path.exists(stale):
            os.remove(stale)

    runner = get_runner("icarus")
    build = os.path.join(work, "sim_build")
    try:
        runner.build(sources=rtl, hdl_toplevel=TOP, build_dir=build, always=True,
                     log_file=os.path.join(work, "build.log"))
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=work,
                    results_xml=xml, seed=1, log_file=os.path.join(work, "sim.log"),
                    extra_env={"TRIM_FILE": os.path.abspath(path), "TRIM_RESULTS": results})
        tests, failed = get_results(Path(xml))
    except (RuntimeError, SystemExit) as error:
        raise NotRun(f"the simulation did not run ({error}), see the logs in {work}") from None
    if tests != 1 or failed or not os.path.exists(results):
        raise NotRun(f"the simulation stopped without results, see {work}/sim.log")
    with open(results) as stream:
        return json.load(stream)


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="Production trim of the logic on a trim file.")
    parser.add_argument("trim_file")
    parser.add_argument("--work", help="scratch folder (build/trim/<corner> by default)")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when the word or a code differs")
    args = parser.parse_args(argv)

    try:
        trim = load(args.trim_file)
    except Garbled as error:
        print(f"trim file: {error}", file=sys.stderr)
        return 1
    work = args.work or os.path.join(ROOT, "build", "trim", trim["corner"])
    levels = [record for _, record in trim["levels"]]

    print(f"step 1: calibrate at 25 C with use_trim low, forced frames of {args.trim_file}")
    try:
        run = simulate(args.trim_file, work)
    except NotRun as error:
        print(error, file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    if run["errors"]:
        for message in run["errors"]:
            print(f"analog side: {message}", file=sys.stderr)
        return 1
    word = run["word"]
    if word is None:
        print(f"cal_done did not rise within {CAL_PERIODS} p1 periods of reset", file=sys.stderr)
        return 1

    print(f"calibration frames played: {' '.join(run['calibration'])}")
    print(f"cal_done {run['cal_periods']} p1 periods after reset, weight word {word:#013x}")
    try:
        radix_a, radix_b = product.radices(word)
        print(f"radices r_A {radix_a:.5f} r_B {radix_b:.5f}, "
              f"offset {product.offset_lsb(word):+.2f} LSB")
    except ValueError as error:
        print(f"the word has no radices: {error}")
    print(f"step 2: word on trim with use_trim high, {len(levels)} levels at "
          f"{trim['temperature']:g} C ({trim['corner']})")

    codes = run["codes"]
    read = sum(code is not None for code in codes)
    mismatches = sum(code is not None and code != product.code(record, word)
                     for code, record in zip(codes, levels))
    print(f"trim_word = {word}")
    print(f"trim_word_matches = {int(word == trim['word'])}")
    print(f"trim_codes = {read}")
    if read < len(levels):
        print(f"{len(levels) - read} of {len(levels)} level codes were not read", file=sys.stderr)
        print(f"simulation CPU time {cpu:.1f} s")
        return 1
    print(f"trim_code_mismatches = {mismatches}")
    print(f"simulation CPU time {cpu:.1f} s")

    if args.strict and (word != trim["word"] or mismatches):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
