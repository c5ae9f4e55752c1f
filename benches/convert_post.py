import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilt_radix import calibration, linearity, records  # noqa: E402


def main(run_dir):
    with open(os.path.join(run_dir, "decisions.vcd")) as dump:
        frames = records.read_vcd_records(dump.read())
    with open(os.path.join(run_dir, "levels.txt")) as table:
        levels = records.read_levels(table.read())

    calibration_records, normal = records.split_frames(frames)
    first = len(calibration_records)
    expected = sorted(frame for frame in levels if frame >= first)
    if len(normal) != len(expected) or expected != list(range(first, first + len(normal))):
        raise ValueError(f"{len(normal)} normal records for {len(expected)} levels")

    radix_a, radix_b = calibration.measure_radices(*calibration_records)
    offset_lsb = calibration.measure_offset(*calibration_records[:2], radix_a, radix_b)
    vin = [levels[frame] for frame in expected]
    values = [calibration.code_value(bits, radix_a, radix_b, offset_lsb) for bits in normal]
    codes = [calibration.code(bits, radix_a, radix_b, offset_lsb) for bits in normal]
    residuals, slope, intercept = linearity.best_fit_error(vin, values)

    print(f"{'vin (V)':>9} {'code':>5} {'value':>9} {'error (LSB)':>12}  decisions d1..d16")
    for level, bits, value, residual, code in zip(vin, normal, values, residuals, codes):
        print(f"{level:9.4f} {code:5d} {value:9.3f} {residual:12.3f}  {''.join(map(str, bits))}")
    print(f"best-fit line: {slope / 1024 * 1.2:.5f} of the ideal slope, offset {intercept - 512:.2f} LSB after removal")
    print(f"code_error_lsb = {linearity.worst_error(vin, values):.4f}")
    print(f"offset_lsb = {offset_lsb:.2f}")
    low, high = vin.index(min(vin)), vin.index(max(vin))
    print(f"code_lowest_level = {codes[low]}")
    print(f"code_highest_level = {codes[high]}")
    print(f"radix_a = {radix_a:.5f}")
    print(f"radix_b = {radix_b:.5f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError) as error:
        print(f"convert post: {error}", file=sys.stderr)
        sys.exit(1)
