import glob
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilt_radix import blocks, calibration, linearity, model, product, records  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_TOP = os.path.join(ROOT, "benches", "convert_logic.sv")

# Word on the logic's trim pins in every run. It is fixed, so that the transistor run can start
# before the model's block runs: the trimmed word of the corner is known only after them. Its
# radices differ from each other and from 1.8 and its offset is not zero, so every field of the
# word reaches the codes that the run checks.
TRIM_WORD = product.word_from(1.802, 1.797, 0.75)


class BenchError(Exception):
    pass


def compile_logic(folder, word):
    """The logic under convert_logic, its trim word fixed at compile time.

    Every port that d_cosim bridges slows the whole transient (with the 44 trim pins and the weight
    read-out bridged, 4 us took over five times as long), so the word is a parameter of the top.
    """
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [LOGIC_TOP]
    command = ["iverilog", "-g2012", "-s", "convert_logic", f"-Pconvert_logic.TRIM=44'h{word:011x}",
               "-o", os.path.join(folder, "convert_logic")] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")


def start(folder, header, netlist, word):
    compile_logic(folder, word)
    return blocks.start(folder, blocks.bench_deck("convert", header, netlist))


def power_of(log):
    power = [line for line in log.splitlines() if line.startswith("power_mw = ")]
    if len(power) != 1:
        raise BenchError("the transistor run printed no power")
    return float(power[0].split("=")[1])


# FIGURES
def nominal_errors(bits, levels):
    """Code errors decoded with the nominal radix, no offset removal and no line fit."""
    values = np.array([product.code_value(b, product.NOMINAL_WORD) for b in bits])
    return values - np.array([calibration.ideal_code_value(v) for v in levels])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    nominal = not os.environ.get("SIGNOFF_SEED")
    whole = "adc_core" in blocks.cell_sources(netlist)

    # TRANSISTORS, STARTED FIRST
    word = TRIM_WORD
    process, output = start(folder, header, netlist, word)

    # MODEL AT THIS CORNER, BESIDE THE TRANSISTOR RUN
    # A block deck draws other mismatch than adc_core at the same seed, so the model serves the
    # nominal runs only. The whole extracted core has no leaf blocks for the model's runs.
    converter = None
    try:
        if nominal and not whole:
            characterized = blocks.characterize_all(
                [(os.path.join(folder, "model"), float(os.environ["SIGNOFF_TEMP"]))],
                header, netlist)[0]
            converter = model.Converter(characterized.stage_a, characterized.stage_b)
            model_records = converter.calibration_records()
            model_word = product.measure(*model_records)
            for name, value in characterized.figures.items():
                print(f"model_{name} = {value:.6g}")
    except BaseException:
        process.kill()
        process.wait()
        output.close()
        raise

    power = power_of(blocks.finish(folder, process, output))
    with open(os.path.join(folder, "decisions.vcd")) as dump:
        frames = records.read_vcd_records(dump.read(), with_code=True)
    with open(os.path.join(folder, "levels.txt")) as table:
        levels = records.read_levels(table.read())
    calibration_records, normal = records.split_frames([(kind, bits) for kind, bits, _ in frames])
    rtl_codes = [code for kind, _, code in frames if kind == records.NORMAL]
    first = len(calibration_records)
    expected = sorted(frame for frame in levels if frame >= first)
    if len(normal) != len(expected) or expected != list(range(first, first + len(normal))):
        raise BenchError(f"{len(normal)} normal records for {len(expected)} levels")
    vin = [levels[frame] for frame in expected]

    measured = product.measure(*calibration_records)
    radix_a, radix_b = product.estimates(*calibration_records)
    offset_lsb = product.offset_lsb(measured)
    values = [product.code_value(bits, measured) for bits in normal]
    codes = [product.code(bits, measured) for bits in normal]
    residuals, slope, intercept = linearity.best_fit_error(vin, values)
    trimmed = [product.code(bits, word) for bits in normal]
    mismatches = sum(rtl != python for rtl, python in zip(rtl_codes, trimmed))

    print(f"{'vin (V)':>9} {'code':>5} {'value':>9} {'error (LSB)':>12} {'logic':>6}  decisions d1..d16")
    for level, bits, value, residual, code, rtl in zip(vin, normal, values, residuals, codes, rtl_codes):
        print(f"{level:9.4f} {code:5d} {value:9.3f} {residual:12.3f} {rtl:6d}  {''.join(map(str, bits))}")
    print(f"best-fit line: {slope / 1024 * 1.2:.5f} of the ideal slope, offset {intercept - 512:.2f} LSB after removal")
    print(f"trim pins: word {word:#013x}, the logic's codes checked against the product code with it")
    print(f"code_error_lsb = {linearity.worst_error(vin, values):.4f}")
    print(f"offset_lsb = {offset_lsb:.2f}")
    low, high = vin.index(min(vin)), vin.index(max(vin))
    print(f"code_lowest_level = {codes[low]}")
    print(f"code_highest_level = {codes[high]}")
    print(f"radix_a = {radix_a:.5f}")
    print(f"radix_b = {radix_b:.5f}")
    print(f"power_mw = {power:.4f}")
    print(f"logic_code_mismatches = {mismatches}")

    # AGREEMENT
    if converter is not None:
        model_bits = converter.records(np.array(vin))
        model_errors = nominal_errors(model_bits.tolist(), vin)
        transistor_errors = nominal_errors(normal, vin)
        model_a, model_b = product.estimates(*model_records)
        model_offset = product.offset_lsb(model_word)
        print(f"{'vin (V)':>9} {'transistors':>12} {'model':>9}  code error, nominal radix, no offset removal (LSB)")
        for level, ours, theirs in zip(vin, transistor_errors, model_errors):
            print(f"{level:9.4f} {ours:12.3f} {theirs:9.3f}")
        print(f"agreement_rms_lsb = {np.sqrt(np.mean((model_errors - transistor_errors) ** 2)):.4f}")
        print(f"radix_a_difference = {model_a - radix_a:.5f}")
        print(f"radix_b_difference = {model_b - radix_b:.5f}")
        print(f"offset_difference_lsb = {model_offset - offset_lsb:.2f}")
    elif whole:
        print("agreement: not taken on the whole extracted core, which lists no leaf block for the model")
    else:
        print("agreement: not taken on a mismatch sample")

    # A wrong datapath fails the run, after its figures are printed.
    if mismatches:
        raise BenchError(f"{mismatches} codes of the logic differ from the product code")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, BenchError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
