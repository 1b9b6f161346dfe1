"""Conversion figures"""

import numpy as np
import pytest

from urbis.conversion import (MeasureError, average, code_errors, code_transitions, decode_bits,
                              max_code_error, nonmonotonic_steps, sample)

CENTRES = [code + 0.5 for code in range(64)]


def test_ideal_staircase_has_no_error():
    codes = list(range(64))
    assert max_code_error(codes, CENTRES) == 0
    assert nonmonotonic_steps(codes) == 0


def test_error_sign_and_size():
    codes = list(range(64))
    codes[10] = 12
    codes[40] = 39
    errors = code_errors(codes, CENTRES)
    assert errors[10] == 2
    assert errors[40] == -1
    assert max_code_error(codes, CENTRES) == 2


def test_worst_error_found_in_either_order():
    codes = list(range(64))
    codes[5], codes[50] = 8, 49
    assert max_code_error(codes, CENTRES) == 3
    codes = list(range(64))
    codes[5], codes[50] = 4, 53
    assert max_code_error(codes, CENTRES) == 3


def test_falling_steps_are_counted():
    codes = list(range(64))
    codes[20], codes[21] = 21, 20
    assert nonmonotonic_steps(codes) == 1
    assert nonmonotonic_steps(list(reversed(range(64)))) == 63


def test_undecoded_step_fails():
    codes = list(range(64))
    codes[3] = None
    with pytest.raises(MeasureError):
        max_code_error(codes, CENTRES)
    with pytest.raises(MeasureError):
        nonmonotonic_steps(codes)


def test_count_mismatch_fails():
    with pytest.raises(MeasureError):
        code_errors(list(range(63)), CENTRES)


def test_bits_decode_lsb_first():
    vdd = 1.8
    bits = [[vdd, 0, 0, 0, 0, vdd], [0, vdd, vdd, 0, 0, 0]]
    assert decode_bits(bits, vdd) == [33, 6]


def test_mid_level_bit_is_undecided():
    vdd = 1.8
    assert decode_bits([[vdd / 2, 0, 0, 0, 0, 0]], vdd) == [None]


def test_sample_reads_between_points():
    assert sample([0, 1, 2], [0, 10, 20], [0.5, 1.5]).tolist() == [5, 15]
    with pytest.raises(MeasureError):
        sample([0, 1, 2], [0, 10, 20], [3])
    with pytest.raises(MeasureError):
        sample([0, 1], [0, 1, 2], [0.5])


def test_average_of_a_ramp_and_a_square():
    time = np.linspace(0, 1, 101)
    assert average(time, time, 0, 1) == pytest.approx(0.5)
    square = np.where(time < 0.25, 2.0, 0.0)
    assert average(time, square, 0, 1) == pytest.approx(0.5, abs=0.02)
    with pytest.raises(MeasureError):
        average(time, time, 0.5, 2)


def test_transitions_of_a_sweep():
    inputs = [23.75, 23.8125, 23.875, 23.9375, 24.0, 24.0625]
    found = code_transitions(inputs, [23, 23, 24, 24, 23, 24])
    assert [(below, above) for _, below, above in found] == [(23, 24), (24, 23), (23, 24)]
    assert found[0][0] == pytest.approx(23.84375)
    assert found[1][0] == pytest.approx(23.96875)
    assert nonmonotonic_steps([23, 23, 24, 24, 23, 24]) == 1


def test_transitions_need_a_rising_decoded_sweep():
    with pytest.raises(MeasureError):
        code_transitions([24.0, 23.9], [24, 23])
    with pytest.raises(MeasureError):
        code_transitions([23.9, 24.0], [23, None])
    with pytest.raises(MeasureError):
        code_transitions([23.9, 24.0, 24.1], [23, 24])
    assert code_transitions([23.9, 24.0], [23, 23]) == []
