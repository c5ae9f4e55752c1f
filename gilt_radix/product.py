import numpy as np

from .calibration import DECISIONS

# WEIGHT WORD
INVERSE_BITS = 16           # inverse radix, unsigned Q0.16
OFFSET_BITS = 12            # converter offset in quarter LSB, two's complement
OFFSET_STEPS_PER_LSB = 4
WORD_BITS = 2 * INVERSE_BITS + OFFSET_BITS

# DATAPATH
ONE_BITS = 24               # fraction of the measurement's weights and estimates
INVERSE_LIMIT = 40960       # 1/1.6 in Q0.16, the largest inverse radix of the code weights
WEIGHT_WIDTHS = (20, 18, 17, 16, 15, 15, 14, 13, 13, 12, 11, 11, 10, 9, 9, 8)   # register bits
SCALE_BITS = 16             # fraction of the chain's code weights, in LSB
WEIGHT_BITS = 10            # fraction of the weights held in the logic's registers, in LSB
SCALE_NUMERATOR_BITS = 53   # 2^53 / (15 S) is 512 (16/15) / S with 24 + 16 fraction bits
ESTIMATE_NUMERATOR_BITS = 48
PASSES = 12
INITIAL_INVERSE = 9320676   # 1/1.8 in Q0.24
CODES = 1024


# CHECKS
def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, got {value!r}")


def _check_word(word):
    _integer("word", word)
    if not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"a weight word holds {WORD_BITS} bits, got {word:#x}")


def _check_radix(name, value):
    one = 1 << ONE_BITS
    if not one < value < 2 * one:
        raise ValueError(f"{name} estimate left (1, 2): {value / one:.5f}")


def _signs(bits):
    try:
        count = len(bits)
    except TypeError:
        raise ValueError(f"a record is a sequence of {DECISIONS} decisions, got {bits!r}") from None
    if isinstance(bits, (str, bytes)) or count != DECISIONS:
        raise ValueError(f"a record holds {DECISIONS} decisions, got {bits!r}")
    signs = []
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, got {bit!r}")
        signs.append(2 * int(bit) - 1)
    return signs


def pack(inverse_a, inverse_b, offset_steps):
    """Weight word of two Q0.16 inverse radices and an offset in quarter LSB."""
    for name, value in (("inverse_a", inverse_a), ("inverse_b", inverse_b)):
        _integer(name, value)
        if not 0 <= value < 1 << INVERSE_BITS:
            raise ValueError(f"{name} must fit {INVERSE_BITS} unsigned bits, got {value}")
    _integer("offset_steps", offset_steps)
    limit = 1 << (OFFSET_BITS - 1)
    if not -limit <= offset_steps < limit:
        raise ValueError(f"offset of {offset_steps} steps does not fit the {OFFSET_BITS}-bit field")
    offset_field = offset_steps & ((1 << OFFSET_BITS) - 1)
    return (inverse_a << (INVERSE_BITS + OFFSET_BITS)) | (inverse_b << OFFSET_BITS) | offset_field


def unpack(word):
    """(inverse_a, inverse_b, offset_steps) of a weight word."""
    _check_word(word)
    inverse_a = word >> (INVERSE_BITS + OFFSET_BITS)
    inverse_b = (word >> OFFSET_BITS) & ((1 << INVERSE_BITS) - 1)
    offset_steps = word & ((1 << OFFSET_BITS) - 1)
    if offset_steps >= 1 << (OFFSET_BITS - 1):
        offset_steps -= 1 << OFFSET_BITS
    return inverse_a, inverse_b, offset_steps


def word_from(radix_a, radix_b, offset_lsb=0.0):
    """Weight word of two radices and an offset in LSB, each rounded to its field."""
    for name, radix in (("radix_a", radix_a), ("radix_b", radix_b)):
        if not radix > 1.0:
            raise ValueError(f"{name} must exceed 1, got {radix}")
    return pack(round((1 << INVERSE_BITS) / radix_a), round((1 << INVERSE_BITS) / radix_b),
                round(offset_lsb * OFFSET_STEPS_PER_LSB))


def radices(word):
    """The radices 1/q of a word, as calibration.code_value takes them."""
    inverse_a, inverse_b, _ = unpack(word)
    if inverse_a == 0 or inverse_b == 0:
        raise ValueError("a zero inverse radix has no radix")
    return (1 << INVERSE_BITS) / inverse_a, (1 << INVERSE_BITS) / inverse_b


def offset_lsb(word):
    return unpack(word)[2] / OFFSET_STEPS_PER_LSB


NOMINAL_WORD = pack(36409, 36409, 0)


# CHAIN AND DIVIDER
# Every weight is truncated from the one before, v(k+1) = floor(v(k) q / 2^bits), with q of stage
# A after an odd decision and of stage B after an even one, as the RTL's shift-and-add chain does.
def _chain(start, inverse_a, inverse_b, first, coefficients, bits):
    total = 0
    weight = start
    for k in range(first, DECISIONS + 1):
        total += coefficients[k - 1] * weight
        weight = (weight * (inverse_a if k % 2 else inverse_b)) >> bits
    return total


def _divide(numerator_bits, divisor):
    return (1 << numerator_bits) // divisor


def _round_weight(weight):
    shift = SCALE_BITS - WEIGHT_BITS
    return (weight + (1 << (shift - 1))) >> shift


def scale(word):
    """Weight of d1 in LSB, 512 (0.64/0.6) / sum(w), in units of 2^-16 LSB."""
    inverse_a, inverse_b, _ = unpack(word)
    return _scale(inverse_a, inverse_b)


def _limited(inverse):
    return min(inverse, INVERSE_LIMIT)


def _scale(inverse_a, inverse_b):
    inverse_a, inverse_b = _limited(inverse_a), _limited(inverse_b)
    shift = ONE_BITS - INVERSE_BITS
    total = _chain(1 << ONE_BITS, inverse_a << shift, inverse_b << shift, 1, [1] * DECISIONS,
                   ONE_BITS)
    return _divide(SCALE_NUMERATOR_BITS, 15 * total)


# PRODUCT CODE
# The chain runs with 2^-16 LSB, and each weight is rounded to 2^-10 LSB as the logic stores it.
def _code_units(bits, word):
    signs = _signs(bits)
    weights = code_weights(word)
    _, _, offset_steps = unpack(word)
    total = sum(sign * weight for sign, weight in zip(signs, weights))
    return ((CODES // 2) << WEIGHT_BITS) + total - (offset_steps << (WEIGHT_BITS - 2))


def code_value(bits, word):
    """Fixed-point code value before floor and clipping, in LSB."""
    return _code_units(bits, word) / (1 << WEIGHT_BITS)


def code(bits, word):
    """The 10-bit product code of a record (d1 first, 1 for +1) under a weight word."""
    return min(max(_code_units(bits, word) >> WEIGHT_BITS, 0), CODES - 1)


def chain_weights(word):
    """Weight of each decision in 2^-16 LSB, each truncated from the one before.

    Inverse radices above INVERSE_LIMIT count as the limit, which bounds every weight register.
    """
    inverse_a, inverse_b, _ = unpack(word)
    weights = [_scale(inverse_a, inverse_b)]
    inverse_a, inverse_b = _limited(inverse_a), _limited(inverse_b)
    for k in range(1, DECISIONS):
        weights.append((weights[-1] * (inverse_a if k % 2 else inverse_b)) >> INVERSE_BITS)
    return weights


def code_weights(word):
    """Weight of each decision in 2^-10 LSB, as the logic's weight registers hold them."""
    return [_round_weight(weight) for weight in chain_weights(word)]


def codes(records, word):
    """Product codes of many records at once, an (n, 16) array of 0/1, equal to code() of each."""
    bits = np.asarray(records)
    if bits.ndim != 2 or bits.shape[1] != DECISIONS:
        raise ValueError(f"records must have shape (n, {DECISIONS})")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("a decision is 0 or 1")
    _, _, offset_steps = unpack(word)
    signs = 2 * bits.astype(np.int64) - 1
    units = ((CODES // 2) << WEIGHT_BITS) + signs @ np.array(code_weights(word), dtype=np.int64) \
        - (offset_steps << (WEIGHT_BITS - 2))
    return np.clip(units >> WEIGHT_BITS, 0, CODES - 1)


# RADIX MEASUREMENT
def estimates(cal_a_plus, cal_a_minus, cal_b_plus, cal_b_minus):
    """Radices of the last pass as the fixed-point iteration leaves them, before rounding."""
    radix_a, radix_b, _, _, _ = _iterate(cal_a_plus, cal_a_minus, cal_b_plus, cal_b_minus)
    return radix_a / (1 << ONE_BITS), radix_b / (1 << ONE_BITS)


def _iterate(cal_a_plus, cal_a_minus, cal_b_plus, cal_b_minus):
    records = {}
    for name, record, index, forced in (("A+", cal_a_plus, 0, 1), ("A-", cal_a_minus, 0, 0),
                                        ("B+", cal_b_plus, 1, 1), ("B-", cal_b_minus, 1, 0)):
        _signs(record)
        if record[index] != forced:
            raise ValueError(f"calibration record {name} does not carry its forced decision")
        records[name] = [int(bit) for bit in record]

    # (D(-1) - D(+1)) / 2 takes -1, 0 or +1 from each decision
    difference_a = [minus - plus for plus, minus in zip(records["A+"], records["A-"])]
    difference_b = [minus - plus for plus, minus in zip(records["B+"], records["B-"])]

    one = 1 << ONE_BITS
    inverse_a = inverse_b = INITIAL_INVERSE
    for _ in range(PASSES):
        radix_a = _chain(one, inverse_a, inverse_b, 2, difference_a, ONE_BITS)
        _check_radix("radix_a", radix_a)
        inverse_a = _divide(ESTIMATE_NUMERATOR_BITS, radix_a)
        radix_b = _chain(one, inverse_a, inverse_b, 3, difference_b, ONE_BITS)
        _check_radix("radix_b", radix_b)
        inverse_b = _divide(ESTIMATE_NUMERATOR_BITS, radix_b)
    return radix_a, radix_b, inverse_a, inverse_b, records


def measure(cal_a_plus, cal_a_minus, cal_b_plus, cal_b_minus):
    """Weight word measured from the four forced frames A+, A-, B+, B-."""
    _, _, inverse_a, inverse_b, records = _iterate(cal_a_plus, cal_a_minus, cal_b_plus, cal_b_minus)

    shift = ONE_BITS - INVERSE_BITS
    limit = (1 << INVERSE_BITS) - 1
    inverse_a = min((inverse_a + (1 << (shift - 1))) >> shift, limit)
    inverse_b = min((inverse_b + (1 << (shift - 1))) >> shift, limit)

    # mean of the two stage-A totals, in code units of the measured word
    mean = [plus + minus - 1 for plus, minus in zip(records["A+"], records["A-"])]
    total = _chain(_scale(inverse_a, inverse_b), _limited(inverse_a), _limited(inverse_b), 1, mean,
                   INVERSE_BITS)
    steps = (total + (1 << (SCALE_BITS - 3))) >> (SCALE_BITS - 2)
    return pack(inverse_a, inverse_b, steps)
