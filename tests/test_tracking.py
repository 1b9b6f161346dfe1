"""Tracking bench figures on synthetic readings"""

import numpy as np
import pytest

from urbis import tracking
from urbis.conversion import MeasureError
from urbis.converter import LSB, PERIOD

INSTANTS = 15e-9 + PERIOD * np.arange(tracking.SAMPLES)
SINE = tracking.Sine(zero=INSTANTS[0], start=0.0)


def slopes_lsb_per_ns():
    return tracking.to_lsb(SINE.slope(INSTANTS)) * 1e-9


def test_samples_cover_peak_and_zero_crossing():
    values = tracking.to_lsb(SINE.value(INSTANTS))
    assert values[0] == 0
    assert np.max(np.abs(values)) == pytest.approx(tracking.to_lsb(tracking.AMPLITUDE), rel=1e-9)
    steps = np.round(SINE.phase(INSTANTS) / (2 * np.pi / tracking.SAMPLES)) % tracking.SAMPLES
    assert np.unique(steps).size == tracking.SAMPLES
    assert tracking.FREQUENCY == pytest.approx(9.375e6)


def test_delayed_sampler_gives_its_delay():
    print("fitting a sampler 0.6 ns late and one 0.3 ns early")
    for delay in (0.6e-9, -0.3e-9):
        errors = tracking.to_lsb(SINE.value(INSTANTS - delay) - SINE.value(INSTANTS))
        tau, remainders = tracking.fit_delay(errors, slopes_lsb_per_ns())
        assert tau == pytest.approx(delay * 1e9, rel=2e-3)
        assert tracking.largest(remainders) < 0.025


def test_known_delay_and_remainder_are_split():
    slopes = slopes_lsb_per_ns()
    peak = int(np.argmin(np.abs(slopes)))
    remainder = np.full(slopes.size, 0.1)
    remainder[peak] = -0.4
    tau, remainders = tracking.fit_delay(-0.75 * slopes + remainder, slopes)
    assert tau == pytest.approx(0.75, abs=1e-3)
    assert remainders == pytest.approx(remainder, abs=2e-3)
    assert tracking.largest(remainders) == pytest.approx(0.4, abs=2e-3)


def test_largest_in_either_order():
    assert tracking.largest([0.1, -0.5, 0.2]) == 0.5
    assert tracking.largest([-0.5, 0.1, 0.2][::-1]) == 0.5
    assert tracking.largest([0.3, -0.1]) == tracking.largest([-0.1, 0.3]) == 0.3


def test_fit_refuses_bad_input():
    slopes = slopes_lsb_per_ns()
    with pytest.raises(MeasureError):
        tracking.fit_delay(np.full(slopes.size, np.nan), slopes)
    with pytest.raises(MeasureError):
        tracking.fit_delay(np.zeros(slopes.size - 1), slopes)
    with pytest.raises(MeasureError):
        tracking.fit_delay(np.ones(4), np.zeros(4))
    with pytest.raises(MeasureError):
        tracking.fit_delay([], [])


def test_coarse_code_and_leap_frog_levels():
    assert tracking.coarse_code(8.0) == 0
    assert tracking.coarse_code(8.01) == 1
    assert tracking.coarse_code(32.0) == 3
    assert tracking.coarse_code(63.9) == 7
    assert tracking.amplifier_level(3, 1.0) == -1
    assert tracking.amplifier_level(0, 63.0) == 16
    for value in np.linspace(0.2, 63.8, 200):
        code = tracking.coarse_code(value)
        levels = sorted(tracking.level_lsb(tracking.amplifier_level(amp, value)) for amp in range(4))
        assert levels == [8 * code - 2, 8 * code + 2, 8 * code + 6, 8 * code + 10]
    with pytest.raises(MeasureError):
        tracking.amplifier_level(4, 10.0)
    with pytest.raises(MeasureError):
        tracking.coarse_code(float("nan"))


def test_source_phase_matches_the_sine():
    sine = tracking.Sine(zero=65.4e-9, start=20e-9)
    later = np.array([20e-9, 33e-9, 401e-9])
    phase = np.radians(sine.source_phase())
    source = sine.amplitude * np.sin(2 * np.pi * sine.frequency * (later - sine.start) + phase)
    assert source == pytest.approx(sine.value(later), abs=1e-12)
    assert sine.value(5e-9) == pytest.approx(sine.value(20e-9))
    assert sine.slope(5e-9) == 0
    assert sine.value(65.4e-9) == pytest.approx(0, abs=1e-12)
    assert sine.slope(65.4e-9) == pytest.approx(2 * np.pi * sine.frequency * sine.amplitude)


def test_edges_found_with_direction():
    time = np.linspace(0, 10e-9, 1001)
    ramp = 1.8 * np.clip((time - 3e-9) / 1e-9, 0, 1)
    rising = tracking.edge_times(time, ramp, 0.9, [(0, 10e-9)], falling=False)
    assert rising == pytest.approx([3.5e-9], abs=1e-13)
    falling = tracking.edge_times(time, 1.8 - ramp, 0.45, [(0, 10e-9)], falling=True)
    assert falling == pytest.approx([3.75e-9], abs=1e-13)
    with pytest.raises(MeasureError):
        tracking.edge_times(time, ramp, 0.9, [(0, 10e-9)], falling=True)
    with pytest.raises(MeasureError):
        tracking.edge_times(time, ramp[:-1], 0.9, [(0, 10e-9)], falling=False)


def amplify_moves(node, feedback, count=32, seed=3):
    """Release and amplify readings that keep the summing-node charge."""
    generator = np.random.default_rng(seed)
    release = {"x": generator.normal(0, 3e-3, count), "out": generator.normal(0, 30e-3, count),
               "bottom": generator.normal(0, 0.2, count)}
    moved_x = generator.normal(0, 3e-3, count)
    moved_out = -140 * moved_x + generator.normal(0, 20e-3, count)
    amplify = {"x": release["x"] + moved_x, "out": release["out"] + moved_out,
               "bottom": release["bottom"] + node * moved_x - feedback * moved_out}
    return release, amplify


def test_capacitance_ratios_recovered():
    release, amplify = amplify_moves(1.84, 0.268)
    other = amplify_moves(1.84, 0.268, seed=4)
    node, feedback, misfit = tracking.charge_ratios([release, other[0]], [amplify, other[1]])
    assert node == pytest.approx(1.84, rel=1e-9)
    assert feedback == pytest.approx(0.268, rel=1e-9)
    assert misfit < 1e-12


def test_capacitance_ratios_refuse_bad_readings():
    release, amplify = amplify_moves(1.84, 0.268)
    with pytest.raises(MeasureError):
        tracking.charge_ratios([release], [dict(amplify, out=amplify["out"][:-1])])
    with pytest.raises(MeasureError):
        tracking.charge_ratios([release], [{"x": amplify["x"], "bottom": amplify["bottom"]}])
    colinear = dict(amplify, out=release["out"] - 140 * (amplify["x"] - release["x"]))
    with pytest.raises(MeasureError):
        tracking.charge_ratios([release], [colinear])
    with pytest.raises(MeasureError):
        tracking.charge_ratios([release], [{**amplify, "x": amplify["x"] * np.nan}])
    with pytest.raises(MeasureError):
        tracking.charge_ratios(*[[part] for part in amplify_moves(0.9, 0.268)])


def test_charge_input_sign_and_size():
    still = {"x": 1.150, "out": 1.140, "bottom": 0.101}
    release = {"x": np.array([1.150, 1.151, 1.150, 1.150]),
               "out": np.array([1.140, 1.140, 1.150, 1.140]),
               "bottom": np.array([0.101, 0.101, 0.101, 0.111])}
    stored = tracking.charge_input(release, still, 0.1, node=1.8, feedback=0.25)
    assert stored == pytest.approx([0.1, 0.1 - 1.8e-3, 0.1 + 2.5e-3, 0.11], abs=1e-12)
    with pytest.raises(MeasureError):
        tracking.charge_input({"x": release["x"], "out": release["out"]}, still, 0.1, 1.8, 0.25)
    with pytest.raises(MeasureError):
        tracking.charge_input(release, {"x": 1.15, "out": 1.14}, 0.1, 1.8, 0.25)


def test_change_taken_back_through_a_cubic_transfer():
    inputs = np.linspace(-0.3, 0.3, 32)

    def transfer(level):
        return -0.75 * level + 0.4 * level ** 3 + 0.02

    changes = np.linspace(-0.02, 0.03, 32)
    referred = tracking.referred_change(inputs, transfer(inputs), transfer(inputs + changes))
    assert referred == pytest.approx(changes, abs=1e-9)
    referred = tracking.referred_change(inputs, transfer(inputs), transfer(inputs - changes))
    assert referred == pytest.approx(-changes, abs=1e-9)


def test_transfer_refuses_bad_readings():
    inputs = np.linspace(-0.3, 0.3, 32)
    outputs = 3.6 * inputs
    with pytest.raises(MeasureError):
        tracking.referred_change(inputs, inputs ** 2, outputs)
    with pytest.raises(MeasureError):
        tracking.referred_change(np.zeros(32), outputs, outputs)
    with pytest.raises(MeasureError):
        tracking.referred_change(inputs[:4], outputs[:4], outputs[:4])
    with pytest.raises(MeasureError):
        tracking.referred_change(inputs, outputs, outputs[:-1])
    with pytest.raises(MeasureError):
        tracking.referred_change(inputs, outputs, np.full(32, np.nan))


def test_lsb_of_the_converter():
    assert LSB == pytest.approx(16 / 9 * 0.56 / 64)
    assert tracking.to_lsb(LSB * 2.5) == pytest.approx(2.5)


def test_window_average_of_a_difference():
    time = np.linspace(0, 4e-9, 401)
    waves = {"time": time, "v(a)": 1.2 + 0.01 * np.sin(2 * np.pi * time / 0.5e-9), "v(b)": np.full_like(time, 1.1)}
    means = tracking.window_average(waves, "v(a)", "v(b)", [1e-9, 2e-9], [1.5e-9, 3e-9])
    assert means == pytest.approx([0.1, 0.1], abs=1e-6)
    with pytest.raises(MeasureError):
        tracking.window_average(waves, "v(a)", "v(c)", [1e-9], [2e-9])
    with pytest.raises(MeasureError):
        tracking.window_average(waves, "v(a)", "v(b)", [3.5e-9], [4.5e-9])
