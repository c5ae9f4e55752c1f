"""Radix measurement and product code of the two-stage algorithmic converter."""

import math

DECISIONS = 16
NOMINAL_RADIX = 1.8
PASSES = 12
WINDOW_V = 0.64
FULL_SCALE_V = 0.6
CODES = 1024
OFFSET_STEP_LSB = 0.25
OFFSET_BITS = 12


def weights(radix_a, radix_b, count=DECISIONS):
    """Input-referred weights w_1..w_count with w_1 = 1.

    A decision of stage A followed by one of B divides by radix_a, the reverse by radix_b.
    """
    if radix_a <= 1.0 or radix_b <= 1.0:
        raise ValueError(f"radices must exceed 1, got {radix_a} and {radix_b}")
    result = [1.0]
    for k in range(1, count):
        result.append(result[-1] / (radix_a if k % 2 == 1 else radix_b))
    return result


def signs(decisions):
    """Map a record of 0/1 decisions (d1 first) to -1/+1."""
    if len(decisions) != DECISIONS:
        raise ValueError(f"a record holds {DECISIONS} decisions, got {len(decisions)}")
    out = []
    for bit in decisions:
        if bit not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, got {bit!r}")
        out.append(2 * bit - 1)
    return out


def back_end(decisions, first, radix_a, radix_b):
    """Value of decisions first..16 with the weight of decision `first` taken as 1."""
    w = weights(radix_a, radix_b)
    d = signs(decisions)
    return sum(d[k] * w[k] for k in range(first - 1, DECISIONS)) / w[first - 1]


def measure_radices(cal_a_plus, cal_a_minus, cal_b_plus, cal_b_minus, passes=PASSES):
    """Radices from the four forced conversions at zero input.

    Forcing d1 (stage A) to +1 and then -1 moves the residue by twice the DAC step of A, which the
    back end d2..d16 digitizes in units of w_2, so r_A = (D(-1) - D(+1)) / 2. The same with d2 and
    d3..d16 gives r_B. The back-end weights depend on both radices, so the two equations are
    iterated from the nominal radix for a fixed number of passes, each pass using the latest
    estimates. C. K. Yun, 20-Stage Pipelined ADC with Radix-Based Calibration, section 4.2.2,
    nudges each radix by a small step until the forced difference is right; here the difference
    gives the radix directly, which converges in a few passes.
    """
    for name, record, bit, value in (("A+", cal_a_plus, 0, 1), ("A-", cal_a_minus, 0, 0),
                                     ("B+", cal_b_plus, 1, 1), ("B-", cal_b_minus, 1, 0)):
        signs(record)
        if record[bit] != value:
            raise ValueError(f"calibration record {name} does not carry its forced decision")
    radix_a = radix_b = NOMINAL_RADIX
    for _ in range(passes):
        radix_a = (back_end(cal_a_minus, 2, radix_a, radix_b)
                   - back_end(cal_a_plus, 2, radix_a, radix_b)) / 2
        radix_b = (back_end(cal_b_minus, 3, radix_a, radix_b)
                   - back_end(cal_b_plus, 3, radix_a, radix_b)) / 2
        if not (1.0 < radix_a < 2.0 and 1.0 < radix_b < 2.0):
            raise ValueError(f"radix estimate left (1, 2): {radix_a:.4f}, {radix_b:.4f}")
    return radix_a, radix_b


def lsb_per_unit(radix_a, radix_b):
    """Code LSB per unit of D = sum of d_k w_k, with w_1 = 1."""
    return CODES / 2 * (WINDOW_V / FULL_SCALE_V) / sum(weights(radix_a, radix_b))


def measure_offset(cal_a_plus, cal_a_minus, radix_a, radix_b):
    """Code of zero input in LSB, from the two stage-A calibration frames.

    Both frames convert vcm, so with the measured weights their totals agree and their mean D_0 is
    the converter's offset. It is returned in quarter LSB steps, as the 12-bit offset field of the
    weight word carries it.
    """
    totals = [back_end(record, 1, radix_a, radix_b) for record in (cal_a_plus, cal_a_minus)]
    offset = (totals[0] + totals[1]) / 2 * lsb_per_unit(radix_a, radix_b)
    steps = round(offset / OFFSET_STEP_LSB)
    limit = 2 ** (OFFSET_BITS - 1)
    if not -limit <= steps < limit:
        raise ValueError(f"offset of {offset:.1f} LSB does not fit the {OFFSET_BITS}-bit field")
    return steps * OFFSET_STEP_LSB


def code_value(decisions, radix_a, radix_b, offset_lsb=0.0):
    """Unrounded code 512 + 512 (0.64/0.6) (D - D_0) / sum(w), before floor and clipping."""
    return CODES / 2 + back_end(decisions, 1, radix_a, radix_b) * lsb_per_unit(radix_a, radix_b) - offset_lsb


def code(decisions, radix_a, radix_b, offset_lsb=0.0):
    """The 10-bit output code: clip(floor(code_value), 0, 1023)."""
    value = code_value(decisions, radix_a, radix_b, offset_lsb)
    return min(max(math.floor(value), 0), CODES - 1)


def ideal_code_value(vin_diff):
    """Code value of a differential input on the ideal transfer line."""
    return CODES / 2 + CODES / 2 * vin_diff / FULL_SCALE_V
