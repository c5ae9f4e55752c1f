import math

import numpy as np
import pytest

from gilt_radix import calibration, linearity, records
from converter import Converter

LEVELS = np.linspace(-0.59, 0.59, 9)
RESOLUTION_LSB = 0.1   # the residue left after 16 decisions is worth up to 0.05 LSB


def code_errors(converter, weights_hook=None):
    radix_a, radix_b = calibration.measure_radices(*converter.calibration())
    values = []
    for vin in LEVELS:
        decisions = converter.convert(vin)
        if weights_hook is None:
            values.append(calibration.code_value(decisions, radix_a, radix_b))
        else:
            values.append(weights_hook(decisions, radix_a, radix_b))
    return linearity.worst_error(LEVELS, values), radix_a, radix_b


def value_with_weights(decisions, w):
    d = calibration.signs(decisions)
    total = sum(a * b for a, b in zip(d, w))
    return 512 + 512 * (0.64 / 0.6) * total / sum(w)


# KNOWN ANSWERS

def test_ideal_radices_give_zero_code_error():
    error, radix_a, radix_b = code_errors(Converter())
    assert radix_a == pytest.approx(1.8, abs=2e-3)
    assert radix_b == pytest.approx(1.8, abs=2e-3)
    assert error < RESOLUTION_LSB


def test_unequal_radices_are_measured():
    converter = Converter(gain_a=1.74, gain_b=1.86, step_a=0.51, step_b=0.50)
    error, radix_a, radix_b = code_errors(converter)
    true_a, true_b = converter.radices()
    assert radix_a == pytest.approx(true_a, abs=2e-3)
    assert radix_b == pytest.approx(true_b, abs=2e-3)
    assert error < RESOLUTION_LSB


def test_nominal_weights_miss_on_unequal_radices():
    converter = Converter(gain_a=1.74, gain_b=1.86, step_a=0.51, step_b=0.50)
    values = [calibration.code_value(converter.convert(v), 1.8, 1.8) for v in LEVELS]
    assert linearity.worst_error(LEVELS, values) > 1.0


def test_codes_sit_on_the_ideal_line():
    converter = Converter()
    radix_a, radix_b = calibration.measure_radices(*converter.calibration())
    for vin in (-0.55, -0.3, 0.0, 0.12, 0.59):
        value = calibration.code_value(converter.convert(vin), radix_a, radix_b)
        assert value == pytest.approx(calibration.ideal_code_value(vin), abs=RESOLUTION_LSB)


def test_ideal_ramp_fills_every_code():
    converter = Converter()
    radix_a, radix_b = calibration.measure_radices(*converter.calibration())
    ramp = np.linspace(-0.6, 0.6, 1024 * 16, endpoint=False) + 0.6 / (1024 * 16)
    codes = [calibration.code(converter.convert(v), radix_a, radix_b) for v in ramp]
    counts = np.bincount(codes, minlength=1024)
    assert len(counts) == 1024
    assert np.all(counts > 0)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    assert np.max(np.abs(dnl)) < 0.15
    assert np.max(np.abs(inl)) < 0.15


def test_code_mapping_floor_and_clip():
    top = [1] * 16
    bottom = [0] * 16
    assert calibration.code(top, 1.8, 1.8) == 1023
    assert calibration.code(bottom, 1.8, 1.8) == 0
    assert calibration.code_value(top, 1.8, 1.8) == pytest.approx(512 + 512 * 0.64 / 0.6)


# OFFSET

@pytest.mark.parametrize("offset_v", [0.0102, -0.0102, 0.0037])
def test_offset_is_measured_in_either_sign(offset_v):
    converter = Converter(gain_a=1.77, gain_b=1.82, offset=offset_v)
    radix_a, radix_b = calibration.measure_radices(*converter.calibration())
    a_plus, a_minus, _, _ = converter.calibration()
    offset_lsb = calibration.measure_offset(a_plus, a_minus, radix_a, radix_b)
    assert offset_lsb == pytest.approx(offset_v / 0.6 * 512, abs=0.25 + RESOLUTION_LSB)
    assert offset_lsb % calibration.OFFSET_STEP_LSB == 0


@pytest.mark.parametrize("offset_v, level, clipped", [(-0.0102, -0.59, 0), (0.0102, 0.59, 1023)])
def test_offset_removal_keeps_the_end_codes(offset_v, level, clipped):
    converter = Converter(offset=offset_v)
    radix_a, radix_b = calibration.measure_radices(*converter.calibration())
    offset_lsb = calibration.measure_offset(*converter.calibration()[:2], radix_a, radix_b)
    decisions = converter.convert(level)
    assert calibration.code(decisions, radix_a, radix_b) == clipped
    removed = calibration.code_value(decisions, radix_a, radix_b, offset_lsb)
    assert removed == pytest.approx(calibration.ideal_code_value(level), abs=0.25 + RESOLUTION_LSB)
    assert calibration.code(decisions, radix_a, radix_b, offset_lsb) == math.floor(removed)


def test_offset_beyond_its_field_fails():
    with pytest.raises(ValueError, match="12-bit"):
        calibration.measure_offset([1] * 16, [1] * 16, 1.8, 1.8)


# FAULTS THE MEASUREMENT MUST SHOW

def test_doubled_weight_is_caught():
    converter = Converter()

    def doubled(decisions, radix_a, radix_b):
        w = calibration.weights(radix_a, radix_b)
        w[4] *= 2
        return value_with_weights(decisions, w)

    error, _, _ = code_errors(converter, doubled)
    assert error > 1.0


def test_swapped_bit_order_is_caught():
    converter = Converter()

    def swapped(decisions, radix_a, radix_b):
        return calibration.code_value(list(reversed(decisions)), radix_a, radix_b)

    error, _, _ = code_errors(converter, swapped)
    assert error > 1.0


def test_swapped_calibration_sign_fails():
    a_plus, a_minus, b_plus, b_minus = Converter().calibration()
    with pytest.raises(ValueError):
        calibration.measure_radices(a_minus, a_plus, b_plus, b_minus)


@pytest.mark.parametrize("bumps", [[0, 0.7, 0, 0, 0, -1.9, 0], [0, 1.9, 0, 0, 0, -0.7, 0]])
def test_worst_error_takes_the_larger_side(bumps):
    levels = np.linspace(-0.5, 0.5, 7)
    values = calibration.ideal_code_value(levels) + np.array(bumps)
    residuals, _, _ = linearity.best_fit_error(levels, values)
    larger = residuals[5] if abs(bumps[5]) > abs(bumps[1]) else residuals[1]
    assert linearity.worst_error(levels, values) == pytest.approx(abs(larger))
    assert linearity.worst_error(levels, values) > 1.0


def test_gain_and_offset_are_taken_out():
    levels = np.linspace(-0.59, 0.59, 9)
    values = 3.0 + 1.02 * calibration.ideal_code_value(levels)
    assert linearity.worst_error(levels, values) < 1e-9


# BROKEN INPUTS

def test_short_record_fails():
    with pytest.raises(ValueError, match="16 decisions"):
        calibration.code_value([1] * 15, 1.8, 1.8)


def test_garbled_decision_fails():
    with pytest.raises(ValueError, match="0 or 1"):
        calibration.code_value([1] * 15 + [2], 1.8, 1.8)


def test_too_few_levels_fail():
    with pytest.raises(ValueError):
        linearity.worst_error([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(ValueError):
        linearity.worst_error([0.1, 0.2, 0.3], [1.0, math.nan, 2.0])
