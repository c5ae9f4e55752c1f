import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from gilt_radix import blocks, calibration, linearity, model, product, spectrum  # noqa: E402

TRIM_TEMP = 25.0
RAMP_HITS = 64
NOISE_SEED = 1
TRIM_LEVELS = 64        # level records handed to the trim procedure on the RTL


def trim_word(frames):
    """Weight word that the logic measures from the four calibration frames, and its figures."""
    word = product.measure(*frames)
    radix_a, radix_b = product.estimates(*frames)
    return word, radix_a, radix_b, product.offset_lsb(word)


def write_trim_case(path, corner, temp, frames, word, converter):
    """Frames, word and level records for the trim procedure on the RTL (make trim)."""
    levels = np.linspace(linearity.RAMP_LOW_V, linearity.RAMP_HIGH_V, TRIM_LEVELS)
    records = converter.records(levels)
    case = {
        "corner": corner,
        "temperature": temp,
        "calibration": dict(zip(("A+", "A-", "B+", "B-"), frames)),
        "word": word,
        "levels": [{"vin": float(v), "record": r.tolist()} for v, r in zip(levels, records)],
    }
    with open(path, "w") as handle:
        json.dump(case, handle, indent=1)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def input_noise(stage_a, stage_b):
    """Thermal noise of the converter referred to vin, from each sample's noise and the gains."""
    power = (stage_a.noise if stage_a.vin_noise is None else stage_a.vin_noise) ** 2
    gain = 1.0
    for k in range(1, calibration.DECISIONS):
        gain *= (stage_a, stage_b)[(k - 1) % 2].gain
        power += ((stage_a, stage_b)[k % 2].noise / gain) ** 2
    return math.sqrt(power)


def show(name, value):
    if value is None or not math.isfinite(value):
        raise blocks.SimulationError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # BLOCKS AT THE TRIM AND ROW TEMPERATURES, SIDE BY SIDE
    sets = [(os.path.join(folder, "blocks_trim"), TRIM_TEMP)]
    if temp != TRIM_TEMP:
        sets.append((os.path.join(folder, "blocks_row"), temp))
    characterized = blocks.characterize_all(sets, header, netlist)
    trim_blocks, row_blocks = characterized[0], characterized[-1]
    sources = ", ".join(f"{cell} {kind}" for cell, kind in sorted(row_blocks.sources.items()))
    print(f"Every figure below comes from the error model at corner {corner}. Its parameters "
          f"come from ngspice runs of the cells as signoff gives them ({sources}).")
    print("Noise is an estimate from .noise of the stage held in its sampling and amplify "
          "configurations, because ngspice has no periodic noise analysis.")

    # TRIM AT 25 C
    # The frames are taken without noise (M = 1), as the logic measures from single frames.
    trimmed = model.Converter(trim_blocks.stage_a, trim_blocks.stage_b)
    frames = trimmed.calibration_records()
    word, radix_a, radix_b, offset_lsb = trim_word(frames)
    print(f"Trim at 25 C: weight word {word:#013x} as the logic measures it from the model's "
          "four calibration frames, then applied on the trim pins at every temperature.")

    # RAMP AND SINE AT THE ROW TEMPERATURE WITH THE 25 C WORD
    converter = model.Converter(row_blocks.stage_a, row_blocks.stage_b)
    rng = np.random.default_rng(NOISE_SEED)
    ramp = linearity.ramp_input(RAMP_HITS)
    histogram = linearity.ramp_histogram(product.codes(converter.records(ramp, rng), word), ramp.size)
    sine = spectrum.sine_input()
    sine_codes = product.codes(converter.records(sine, rng), word)
    sndr = spectrum.sndr_db(sine_codes)
    quiet = spectrum.sndr_db(product.codes(converter.records(sine), word))
    _, row_radix_a, row_radix_b, row_offset_lsb = trim_word(converter.calibration_records())

    # the same ramp at 25 C, for the datasheet
    trim_histogram = linearity.ramp_histogram(
        product.codes(trimmed.records(ramp, np.random.default_rng(NOISE_SEED)), word), ramp.size)

    # RECORDS FOR MAKE TRIM AND THE DATASHEET PLOTS
    write_trim_case(os.path.join(folder, "trim.json"), corner, temp, frames, word, converter)
    for name, result in (("linearity.csv", histogram), ("linearity_25c.csv", trim_histogram)):
        codes = np.arange(result.first, result.first + result.dnl.size)
        write_table(os.path.join(folder, name), ["code", "dnl_lsb", "inl_lsb"],
                    [codes, result.dnl, result.inl[:result.dnl.size]])
    levels = 20 * np.log10(np.abs(np.fft.rfft(sine_codes - np.mean(sine_codes))) + 1e-12)
    write_table(os.path.join(folder, "spectrum.csv"), ["bin", "dbfs"],
                [np.arange(levels.size), levels - np.max(levels) + spectrum.LEVEL_DBFS])

    # FIGURES
    print(f"Linearity from a ramp of {ramp.size} samples, SNDR from {spectrum.POINTS} points "
          f"with {spectrum.CYCLES} cycles at {spectrum.LEVEL_DBFS} dBFS, noise seed {NOISE_SEED}.")
    show("inl_lsb", histogram.peak_inl)
    show("dnl_lsb", histogram.peak_dnl)
    show("inl_25c_lsb", trim_histogram.peak_inl)
    show("dnl_25c_lsb", trim_histogram.peak_dnl)
    show("sndr_db", sndr)
    show("sndr_noiseless_db", quiet)
    show("input_noise_uv", 1e6 * input_noise(row_blocks.stage_a, row_blocks.stage_b))
    show("radix_a_25c", radix_a)
    show("radix_b_25c", radix_b)
    show("offset_25c_lsb", offset_lsb)
    show("radix_a_at_temp", row_radix_a)
    show("radix_b_at_temp", row_radix_b)
    show("offset_at_temp_lsb", row_offset_lsb)
    for suffix, result in (("", row_blocks), ("_25c", trim_blocks)):
        for name, value in result.figures.items():
            show(name + suffix, value)
        show("block_cpu_s" + suffix, sum(result.cpu_seconds.values()))
    print("Block CPU seconds at the row temperature: "
          + ", ".join(f"{name} {seconds:.1f}" for name, seconds in row_blocks.cpu_seconds.items()))


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
