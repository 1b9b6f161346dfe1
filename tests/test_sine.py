"""Continuous-input figures on synthetic records"""

import numpy as np
import pytest

from urbis import sine
from urbis.conversion import MeasureError

PERIOD = 50e-9
FREQUENCY = 15 / 32 / PERIOD
AMPLITUDE = 30.2


def test_sine_sits_at_mid_scale_and_reaches_its_peak():
    quarter = 1 / (4 * FREQUENCY)
    values = sine.sine_lsb([0.0, quarter, 3 * quarter], AMPLITUDE, FREQUENCY, 0.0)
    assert values == pytest.approx([32.0, 32.0 + AMPLITUDE, 32.0 - AMPLITUDE])


def test_crossings_by_direction():
    time = np.arange(0, 10) * 1e-9
    values = np.array([0, 1, 2, 1, 0, 1, 2, 1, 0, 1], dtype=float)
    assert sine.crossings(time, values, 1.5, True) == pytest.approx([1.5e-9, 5.5e-9])
    assert sine.crossings(time, values, 1.5, False) == pytest.approx([2.5e-9, 6.5e-9])


def test_one_edge_in_each_period():
    edges = [24.7e-9, 74.6e-9, 124.8e-9]
    assert sine.edge_in_each_period(edges, PERIOD, 1, 2) == pytest.approx([74.6e-9, 124.8e-9])
    with pytest.raises(MeasureError):
        sine.edge_in_each_period(edges, PERIOD, 1, 3)
    with pytest.raises(MeasureError):
        sine.edge_in_each_period(edges + [80e-9], PERIOD, 1, 2)


def quantized_record(shift, count=256):
    """Ideal codes of a sine sampled shift after the nominal instants."""
    instants = np.arange(count) * PERIOD + 24.7e-9
    cycles = 121

    def input_at(at):
        return sine.sine_lsb(at, AMPLITUDE, cycles / (count * PERIOD), -0.3)

    codes = np.floor(input_at(instants + shift))
    return codes, instants, input_at


@pytest.mark.parametrize("shift", [1.3e-9, -0.6e-9, 0.0])
def test_fit_recovers_a_known_instant(shift):
    codes, instants, input_at = quantized_record(shift)
    assert sine.fit_instant(codes, instants, input_at, 5e-9) == pytest.approx(shift, abs=0.05e-9)


def test_fit_rejects_a_garbled_record():
    codes, instants, input_at = quantized_record(0.0)
    with pytest.raises(MeasureError):
        sine.fit_instant(codes[:-1], instants, input_at, 5e-9)
    with pytest.raises(MeasureError):
        sine.fit_instant([], [], input_at, 5e-9)


def test_centre_errors():
    assert sine.centre_errors([10, 20, 30], [10.5, 21.7, 29.0]) == pytest.approx([0.0, 1.2, 1.5])
    with pytest.raises(MeasureError):
        sine.centre_errors([1, 2], [1.5])


def residues_for(x, gain, coarse_code):
    """Differential residue changes by amplifier for input x at a coarse code."""
    changes = np.zeros(4)
    for m in sine.levels_in_use(coarse_code):
        changes[m % 4] = gain * (x - sine.level_lsb(m)) / sine.RESIDUE_SIGN
    return changes


@pytest.mark.parametrize("x, coarse_code", [(13.3, 1), (8.2, 1), (7.9, 1), (17.6, 2), (62.4, 7), (1.2, 0)])
def test_resolved_input_is_independent_of_gain(x, coarse_code):
    for gain in (4.0, 3.2):
        assert sine.resolved_input(residues_for(x, gain, coarse_code), coarse_code) == pytest.approx(x)


def test_resolved_input_extrapolates_beyond_the_levels():
    # coarse code 1 uses levels 6 to 18, so 20.5 lies above every one of them
    assert sine.resolved_input(residues_for(20.5, 4.0, 1), 1) == pytest.approx(20.5)
    assert sine.resolved_input(residues_for(4.0, 4.0, 1), 1) == pytest.approx(4.0)


def test_resolved_input_follows_the_residue_sign():
    # outer residues clipped, as a saturated amplifier gives them
    changes = np.clip(residues_for(13.3, 4.0, 1), -14, 14)
    assert sine.resolved_input(changes, 1) == pytest.approx(13.3)
    assert sine.resolved_input(-changes, 1) == pytest.approx(13.0)


def test_resolved_input_rejects_bad_residues():
    with pytest.raises(MeasureError):
        sine.resolved_input([1.0, 2.0, 3.0], 1)
    with pytest.raises(MeasureError):
        sine.resolved_input([1.0, np.nan, 3.0, 4.0], 1)
    with pytest.raises(MeasureError):
        sine.resolved_input(np.zeros(4), 8)


@pytest.mark.parametrize("x, coarse_code, used", [
    (23.5, 3, 0.5), (24.6, 3, 0.0), (32.7, 3, 0.7), (-1.0, 0, 0.0), (63.9, 7, 0.0), (7.2, 1, 0.8),
])
def test_correction_used(x, coarse_code, used):
    assert sine.correction_used(x, coarse_code) == pytest.approx(used)


def test_sndr_of_a_known_spur():
    count, cycles = 32, 15
    index = np.arange(count)
    signal = 10 * np.sin(2 * np.pi * cycles * index / count + 0.4) + 31.5
    spur = np.cos(2 * np.pi * 3 * index / count)
    assert sine.sndr_db(signal + spur, cycles) == pytest.approx(20.0, abs=1e-9)
    assert sine.sndr_db(signal + 2 * spur, cycles) == pytest.approx(20.0 - 20 * np.log10(2), abs=1e-9)


def test_sndr_rejects_a_bad_record():
    with pytest.raises(MeasureError):
        sine.sndr_db(np.arange(4.0), 1)
    with pytest.raises(MeasureError):
        sine.sndr_db(np.sin(2 * np.pi * 3 * np.arange(32) / 32), 3)


def test_ideal_quantizer_sndr_near_its_theory():
    count, cycles = 4096, 2027
    instants = np.arange(count)
    inputs = 32 + 32 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * cycles * instants / count + 0.1)
    assert sine.sndr_db(sine.ideal_codes(inputs), cycles) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.3)


def test_coarse_code_from_the_thermometer():
    time = np.linspace(0, 100e-9, 101)
    waves = {"time": time}
    for c in range(1, 8):
        waves[f"v(t{c})"] = np.where(time > 50e-9, 1.8 * (c <= 5), 1.8 * (c <= 2))
    assert list(sine.coarse_codes_at(waves, [20e-9, 80e-9], 1.8)) == [2, 5]
    waves["v(t3)"] = np.full_like(time, 0.9)
    with pytest.raises(MeasureError):
        sine.coarse_codes_at(waves, [20e-9], 1.8)


def test_residue_changes_from_release_to_strobe():
    time = np.linspace(0, 100e-9, 1001)
    waves = {"time": time}
    for amp in range(4):
        waves[f"v(xcore.r{amp}p)"] = 1.2 + 1e6 * (amp + 1) * time
        waves[f"v(xcore.r{amp}n)"] = np.full_like(time, 1.2)
    changes = sine.residue_changes_at(waves, [20e-9], [70e-9])
    assert changes[0] == pytest.approx(1e6 * 50e-9 * np.arange(1, 5))
    with pytest.raises(MeasureError):
        sine.residue_changes_at(waves, [20e-9], [170e-9])
