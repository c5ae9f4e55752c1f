import numpy as np
import pytest

from gilt_radix import calibration, product
from converter import Converter

CODE_TOLERANCE_LSB = 0.01
RADIX_TOLERANCE = 2e-5
OFFSET_40_LSB_V = 40 * 0.6 / 512

# (gain_a, gain_b, step_a, step_b): r_A = gain_b step_a / step_b, r_B = gain_a step_b / step_a
RADIX_CASES = {
    "nominal": (1.80, 1.80, 0.512, 0.512),
    "a_larger": (1.74, 1.86, 0.517, 0.507),
    "b_larger": (1.86, 1.74, 0.507, 0.517),
    "both_low": (1.70, 1.71, 0.512, 0.512),
    "both_high": (1.90, 1.89, 0.512, 0.512),
}


def random_records(count, seed):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 2, size=(count, 16)).tolist()


def float_value(bits, word):
    radix_a, radix_b = product.radices(word)
    return calibration.code_value(bits, radix_a, radix_b, product.offset_lsb(word))


# KNOWN ANSWERS

def test_nominal_word():
    assert product.unpack(product.NOMINAL_WORD) == (36409, 36409, 0)
    assert product.NOMINAL_WORD == product.word_from(1.8, 1.8, 0.0)
    assert product.scale(product.NOMINAL_WORD) == 15908541
    # the reset values of the RTL's weight registers, 2^-10 LSB
    weights = product.code_weights(product.NOMINAL_WORD)
    assert weights[:3] == [248571, 138095, 76720] and weights[-1] == 37
    assert weights[0] == round(15908541 / 64)


def test_weights_fit_their_registers():
    # the largest inverse radices give the largest weights, and larger ones count as the limit
    steps = list(range(0, product.INVERSE_LIMIT, 1021)) + [product.INVERSE_LIMIT, 65535]
    largest = [0] * 16
    for inverse_a in steps:
        for inverse_b in steps:
            weights = product.code_weights(product.pack(inverse_a, inverse_b, 0))
            largest = [max(a, b) for a, b in zip(largest, weights)]
    assert [value.bit_length() for value in largest] == list(product.WEIGHT_WIDTHS)


def test_inverse_radix_beyond_the_limit_counts_as_the_limit():
    limit = product.pack(product.INVERSE_LIMIT, 36409, 8)
    beyond = product.pack(65535, 36409, 8)
    assert product.code_weights(beyond) == product.code_weights(limit)
    assert product.code_weights(limit) != product.code_weights(product.pack(40000, 36409, 8))


def test_end_codes_clip():
    for word in (product.NOMINAL_WORD, product.word_from(1.7, 1.9, 30.0),
                 product.word_from(1.9, 1.7, -30.0)):
        assert product.code([1] * 16, word) == 1023
        assert product.code([0] * 16, word) == 0


@pytest.mark.parametrize("radix_a, radix_b", [(1.8, 1.8), (1.7, 1.9), (1.9, 1.7), (1.72, 1.73),
                                              (1.88, 1.9)])
@pytest.mark.parametrize("offset_lsb", [0.0, 39.75, -40.0])
def test_code_value_follows_the_float_formula(radix_a, radix_b, offset_lsb):
    word = product.word_from(radix_a, radix_b, offset_lsb)
    for bits in random_records(300, 11) + [[1] * 16, [0] * 16, [1] + [0] * 15, [0] + [1] * 15]:
        value = product.code_value(bits, word)
        assert value == pytest.approx(float_value(bits, word), abs=CODE_TOLERANCE_LSB)
        assert product.code(bits, word) == min(max(int(np.floor(value)), 0), 1023)


def test_ideal_ramp_gives_ideal_codes():
    converter = Converter()
    word = product.measure(*converter.calibration())
    levels = np.linspace(-0.6, 0.6, 4096, endpoint=False) + 0.6 / 4096
    codes = np.array([product.code(converter.convert(v), word) for v in levels])
    assert codes[0] == 0 and codes[-1] == 1023
    assert np.max(np.abs(codes - np.floor(calibration.ideal_code_value(levels)))) <= 1


def test_unequal_radices_give_a_ramp_without_missing_codes():
    converter = Converter(gain_a=1.74, gain_b=1.86, step_a=0.517, step_b=0.507)
    word = product.measure(*converter.calibration())
    levels = np.linspace(-0.6, 0.6, 4096)
    codes = np.array([product.code(converter.convert(v), word) for v in levels])
    assert np.all(np.diff(codes) >= 0)
    assert set(codes) == set(range(codes[0], codes[-1] + 1))


# MEASUREMENT

@pytest.mark.parametrize("case", list(RADIX_CASES))
@pytest.mark.parametrize("offset_v", [0.0, OFFSET_40_LSB_V, -OFFSET_40_LSB_V])
def test_measurement_follows_the_float_one(case, offset_v):
    gain_a, gain_b, step_a, step_b = RADIX_CASES[case]
    converter = Converter(gain_a=gain_a, gain_b=gain_b, step_a=step_a, step_b=step_b,
                          offset=offset_v)
    records = converter.calibration()
    radix_a, radix_b = calibration.measure_radices(*records)
    offset_lsb = calibration.measure_offset(records[0], records[1], radix_a, radix_b)

    estimate_a, estimate_b = product.estimates(*records)
    assert estimate_a == pytest.approx(radix_a, abs=RADIX_TOLERANCE)
    assert estimate_b == pytest.approx(radix_b, abs=RADIX_TOLERANCE)

    # The fields round 1/r, so a radix near a rounding tie may land one step away.
    measured = product.unpack(product.measure(*records))
    rounded = product.unpack(product.word_from(radix_a, radix_b, offset_lsb))
    for field, reference in zip(measured, rounded):
        assert abs(field - reference) <= 1


def test_unequal_radices_keep_their_order():
    for case, larger in (("a_larger", 0), ("b_larger", 1)):
        gain_a, gain_b, step_a, step_b = RADIX_CASES[case]
        converter = Converter(gain_a=gain_a, gain_b=gain_b, step_a=step_a, step_b=step_b)
        word = product.measure(*converter.calibration())
        radices = product.radices(word)
        assert radices[larger] > radices[1 - larger] + 0.05
        for radix, true in zip(radices, converter.radices()):
            assert radix == pytest.approx(true, abs=2e-3)


def test_offset_is_removed():
    converter = Converter(gain_a=1.78, gain_b=1.81, offset=0.02)
    word = product.measure(*converter.calibration())
    assert product.offset_lsb(word) == pytest.approx(0.02 / 0.6 * 512, abs=0.25 + 0.1)
    value = product.code_value(converter.convert(0.0), word)
    assert value == pytest.approx(512, abs=0.35)


# WORD FIELDS

@pytest.mark.parametrize("steps", [-2048, -161, -1, 0, 1, 161, 2047])
def test_pack_and_unpack_round_trip(steps):
    for inverse_a, inverse_b in ((36409, 36409), (0, 65535), (65535, 1), (34493, 38551)):
        word = product.pack(inverse_a, inverse_b, steps)
        assert 0 <= word < 1 << 44
        assert product.unpack(word) == (inverse_a, inverse_b, steps)


def test_word_from_rounds_to_the_fields():
    word = product.word_from(1.7, 1.9, -3.3)
    assert product.unpack(word) == (round(65536 / 1.7), round(65536 / 1.9), -13)


# BROKEN INPUTS

@pytest.mark.parametrize("bits", [[1] * 15, [1] * 17, [1] * 15 + [2], [0] * 15 + [-1],
                                  "1" * 16, None, 0xffff, [0.5] * 16])
def test_garbled_record_fails(bits):
    with pytest.raises(ValueError):
        product.code(bits, product.NOMINAL_WORD)


@pytest.mark.parametrize("word", [-1, 1 << 44, 2.0, "0x8e398e39000", None, True])
def test_garbled_word_fails(word):
    with pytest.raises(ValueError):
        product.code([1, 0] * 8, word)
    with pytest.raises(ValueError):
        product.unpack(word)


@pytest.mark.parametrize("fields", [(65536, 0, 0), (-1, 0, 0), (0, 0, 2048), (0, 0, -2049)])
def test_field_out_of_range_fails(fields):
    with pytest.raises(ValueError):
        product.pack(*fields)


def test_calibration_record_without_its_forced_decision_fails():
    a_plus, a_minus, b_plus, b_minus = Converter().calibration()
    with pytest.raises(ValueError, match="forced"):
        product.measure(a_minus, a_plus, b_plus, b_minus)
    with pytest.raises(ValueError, match="forced"):
        product.measure(a_plus, a_minus, b_minus, b_plus)


def test_radix_estimate_outside_the_range_fails():
    a_plus, a_minus, b_plus, b_minus = Converter().calibration()
    # equal back ends give r_A = 0
    flat = [0] + a_plus[1:]
    with pytest.raises(ValueError, match=r"left \(1, 2\)"):
        product.measure(a_plus, flat, b_plus, b_minus)
    with pytest.raises(ValueError):
        product.measure(a_plus, a_minus, b_plus, [1] * 16)


def test_bulk_codes_equal_single_codes_in_both_radix_orders():
    generator = np.random.default_rng(11)
    records = generator.integers(0, 2, (500, 16))
    for word in (product.word_from(1.79, 1.81, -3.25), product.word_from(1.81, 1.79, 6.5)):
        bulk = product.codes(records, word)
        assert bulk.tolist() == [product.code(record.tolist(), word) for record in records]


def test_bulk_codes_reject_garbled_records():
    with pytest.raises(ValueError, match="shape"):
        product.codes(np.zeros((3, 15), dtype=int), product.NOMINAL_WORD)
    with pytest.raises(ValueError, match="0 or 1"):
        product.codes(np.full((2, 16), 2), product.NOMINAL_WORD)
