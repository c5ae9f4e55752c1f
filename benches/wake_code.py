import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilt_radix import blocks, product, records  # noqa: E402
from convert import TRIM_WORD, BenchError, compile_logic  # noqa: E402

PD_RISE_PS = 15_300_000
PD_FALL_PS = 26_300_000
STEP_LIMIT_LSB = 1.0


def around_power_down(frames):
    """The last valid normal record before pd rises and the first one after pd falls."""
    normal = [frame for frame in frames if frame[0] == records.NORMAL]
    before = [frame for frame in normal if frame[3] < PD_RISE_PS]
    after = [frame for frame in normal if frame[3] > PD_FALL_PS]
    during = [frame for frame in frames if PD_RISE_PS <= frame[3] <= PD_FALL_PS]
    if not before or not after:
        raise BenchError(f"{len(before)} valid codes before power-down and {len(after)} after it")
    return before[-1], after[0], during


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    compile_logic(folder, TRIM_WORD)
    process, output = blocks.start(folder, blocks.bench_deck("wake_code", header, netlist))
    blocks.finish(folder, process, output)
    with open(os.path.join(folder, "decisions.vcd")) as dump:
        frames = records.read_vcd_records(dump.read(), with_code=True, with_time=True)

    before, after, during = around_power_down(frames)
    mismatches = sum(code != product.code(bits, TRIM_WORD) for kind, bits, code, _ in frames
                     if kind == records.NORMAL)
    step = product.code_value(after[1], TRIM_WORD) - product.code_value(before[1], TRIM_WORD)
    print(f"{'valid at (us)':>13} {'kind':>4} {'code':>5} {'value':>9}  decisions d1..d16")
    for kind, bits, code, time_ps in frames:
        print(f"{time_ps / 1e6:13.3f} {kind:4d} {code:5d} {product.code_value(bits, TRIM_WORD):9.3f}"
              f"  {''.join(map(str, bits))}")
    print(f"pd high from {PD_RISE_PS / 1e6} to {PD_FALL_PS / 1e6} us")
    print(f"code_before = {before[2]}")
    print(f"code_after = {after[2]}")
    print(f"code_step_lsb = {step:.4f}")
    print(f"first_code_us = {(after[3] - PD_FALL_PS) / 1e6:.3f}")
    print(f"codes_in_power_down = {len(during)}")
    print(f"logic_code_mismatches = {mismatches}")
    if mismatches or during or abs(step) > STEP_LIMIT_LSB:
        raise BenchError("the first valid code after power-down is not within 1 LSB of the code "
                         "before it, a code was marked valid in power-down, or a logic code "
                         "differs from the product code")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, BenchError) as error:
        print(f"wake_code: {error}", file=sys.stderr)
        sys.exit(1)
