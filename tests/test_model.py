"""Error-and-noise model"""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from urbis import model
from urbis.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = model.load_parameters(CASES / "params_ideal.json")
EXAMPLE = model.load_parameters(CASES / "params_example.json")

# exact SNDR of floor() on the -0.5 dBFS sine, from a least-squares sine fit (see below)
IDEAL_SNDR_DB = 37.1864


def ramp_dnl(parameters, instances, settle_pct=0.0, hits_per_code=100):
    """DNL and INL of one instance on a noiseless ramp."""
    ramp = model.ramp_inputs(hits_per_code)
    codes = model.convert(parameters, instances, ramp, settle_pct)
    dnl, inl = model.code_density(ramp, codes)
    return dnl[0], inl[0]


def transitions_dnl(transitions):
    """DNL of codes 1..62 from the transitions into codes 1..63."""
    widths = np.diff(transitions)
    return widths / widths.mean() - 1


def interpolated_transitions(gains, offsets_lsb):
    """Transitions into codes 1..63 for the given amplifier gains and input offsets (LSB)."""
    transitions = []
    for transition in range(1, 64):
        m, j = divmod(transition - 2, 4)
        below, above = m % 4, (m + 1) % 4
        level = 4 * m + 2
        # (4 - j) G_k (x - L + o_k) + j G_k+1 (x - L - 4 + o_k+1) = 0
        weight_below = (4 - j) * gains[below]
        weight_above = j * gains[above]
        transitions.append((weight_below * (level - offsets_lsb[below])
                            + weight_above * (level + 4 - offsets_lsb[above]))
                           / (weight_below + weight_above))
    return np.array(transitions)


def dnl_of(dnl, code):
    return dnl[code - 1]


def expected_dnl(changes):
    """DNL of codes 1..62 that is zero except at the given codes."""
    dnl = np.zeros(model.CODES - 2)
    for code, value in changes.items():
        dnl[code - 1] = value
    return dnl


# Reference encoder

def test_ideal_converter_gives_floor_across_the_range():
    inputs = np.arange(-3.0, 67.0, 0.01) + 0.003
    expected = np.clip(np.floor(inputs), 0, 63)
    reference = np.array([model.decode(*model.ideal_thermometers(x)) for x in inputs])
    print(f"checked {inputs.size} inputs from {inputs[0]:.3f} to {inputs[-1]:.3f} LSB")
    assert np.array_equal(reference, expected)
    assert np.array_equal(model.staircase(IDEAL, inputs), expected)


def test_nominal_staircase_at_code_centres():
    centres = np.arange(64) + 0.5
    for parameters in (EXAMPLE, replace(EXAMPLE, gain=2.0, settle_pct=5.0)):
        assert np.array_equal(model.staircase(parameters, centres), np.arange(64))


def test_vectorised_decode_matches_decode_with_bubbles():
    rng = np.random.default_rng(7)
    coarse = rng.integers(0, 2, (500, model.COARSE_BITS))
    fine = rng.integers(0, 2, (500, model.FINE_BITS))
    expected = [model.decode(c, f) for c, f in zip(coarse, fine)]
    assert np.array_equal(model.decode_many(coarse, fine), expected)


def test_vectorised_thermometers_match_the_reference():
    inputs = np.arange(-2.0, 66.0, 0.05) + 0.01
    coarse, fine = model.thermometers(IDEAL, model.nominal_instances(), inputs, 0.0)
    for index, x in enumerate(inputs):
        reference_coarse, reference_fine = model.ideal_thermometers(x)
        assert np.array_equal(coarse[0, index], reference_coarse), x
        assert np.array_equal(fine[0, index], reference_fine), x


def test_decode_refuses_wrong_bit_counts():
    with pytest.raises(ValueError, match="7 coarse and 16 fine"):
        model.decode([0] * 6, [0] * 16)


# Parameters

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model.write_parameters(EXAMPLE, path)
    assert model.load_parameters(path) == EXAMPLE
    assert EXAMPLE.fine_offset_mv == 4.5
    assert set(model.Parameters.labels()) == set(json.loads(path.read_text()))


@pytest.mark.parametrize("name, message", [
    ("params_missing_gain.json", "missing parameter.*gain"),
    ("params_text_value.json", "fine_offset_mv must be a number"),
    ("params_misspelt.json", "unknown parameter.*sampling_noise_mV"),
    ("params_absent.json", "not found"),
])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(ModelError, match=message):
        model.load_parameters(CASES / name)


def test_negative_sigma_and_zero_gain_fail():
    with pytest.raises(ModelError, match="coarse_offset_mv"):
        replace(EXAMPLE, coarse_offset_mv=-1.0)
    with pytest.raises(ModelError, match="gain must be positive"):
        replace(EXAMPLE, gain=0.0)


def test_draws_follow_the_sigmas():
    instances = model.draw_instances(EXAMPLE, 4000, np.random.default_rng(3))
    assert np.std(instances.coarse_offset_mv) == pytest.approx(3.8, rel=0.03)
    assert np.std(instances.fine_offset_mv) == pytest.approx(4.5, rel=0.03)
    assert np.std(instances.amplifier_offset_mv) == pytest.approx(0.6, rel=0.03)
    assert np.std(instances.level_error_mv) == pytest.approx(0.3, rel=0.03)
    assert np.std(instances.fine_units) == pytest.approx(0.003, rel=0.03)
    assert np.mean(instances.sampling_units) == pytest.approx(1.0, abs=1e-3)


# Ideal converter

def test_ideal_converter_has_no_dnl_or_inl_and_exact_sndr():
    figures = model.figures(IDEAL, count=4)
    print(f"ideal figures {figures}")
    assert figures["dnl_p95_lsb"] == 0
    assert figures["inl_p95_lsb"] == 0
    assert figures["dnl_p95_40msps_lsb"] == 0
    assert figures["sndr_p5_db"] == pytest.approx(IDEAL_SNDR_DB, abs=1e-3)


def test_ideal_sndr_agrees_with_a_sine_fit():
    samples = np.arange(model.SINE_SAMPLES)
    phase = 2 * np.pi * (model.SINE_CYCLES * samples + 0.5) / model.SINE_SAMPLES
    amplitude = 32 * 10 ** (-0.5 / 20)
    codes = np.floor(32 + amplitude * np.sin(phase))
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    weights = np.linalg.lstsq(basis, codes, rcond=None)[0]
    signal = np.sum((basis[:, 1:] @ weights[1:]) ** 2)
    error = np.sum((codes - basis @ weights) ** 2)
    fitted = 10 * np.log10(signal / error)
    print(f"ideal SNDR {fitted:.4f} dB by sine fit, 6.02 N + 1.76 - 0.5 = 37.38 dB")
    assert fitted == pytest.approx(IDEAL_SNDR_DB, abs=1e-3)
    assert model.sndr_db(model.staircase(IDEAL, model.sine_inputs())) == pytest.approx(fitted, abs=1e-6)
    assert abs(fitted - (6.02 * 6 + 1.76 - 0.5)) < 0.3


def test_sine_input_level_and_frequency():
    inputs = model.sine_inputs()
    assert inputs.max() == pytest.approx(32 + 30.2099, abs=1e-3)
    assert inputs.min() == pytest.approx(32 - 30.2099, abs=1e-3)
    assert np.argmax(model.spectrum_power(inputs)[1:]) + 1 == 2027
    assert model.SINE_CYCLES / model.SINE_SAMPLES * model.SAMPLE_RATE == pytest.approx(9.8975e6, abs=50)


# Single offsets of known size

@pytest.mark.parametrize("gain, shift", [(4.0, 0.3), (2.0, 0.6)])
def test_fine_offset_moves_its_threshold_by_offset_over_gain(gain, shift):
    parameters = replace(IDEAL, gain=gain)
    instances = model.nominal_instances()
    # -18.75 mV at the network input is -0.3 LSB at the converter input with a gain of 4
    instances.fine_offset_mv[0, 0] = -18.75
    dnl, inl = ramp_dnl(parameters, instances)
    # position 0 sets the transitions at 2, 18, 34 and 50 LSB
    wider = {code: shift for code in (1, 17, 33, 49)}
    narrower = {code: -shift for code in (2, 18, 34, 50)}
    print(f"gain {gain}: code 33 DNL {dnl_of(dnl, 33):+.3f}, code 34 DNL {dnl_of(dnl, 34):+.3f}")
    assert dnl == pytest.approx(expected_dnl(wider | narrower), abs=0.011)
    assert model.worst(inl) == pytest.approx(shift, abs=0.011)


def test_fine_offset_of_opposite_sign_narrows_the_lower_code():
    instances = model.nominal_instances()
    instances.fine_offset_mv[0, 0] = 18.75
    dnl, _ = ramp_dnl(IDEAL, instances)
    assert dnl_of(dnl, 33) == pytest.approx(-0.3, abs=0.011)
    assert dnl_of(dnl, 34) == pytest.approx(0.3, abs=0.011)


def test_settling_error_scales_the_referred_fine_offset():
    instances = model.nominal_instances()
    instances.fine_offset_mv[0, 0] = -18.75
    dnl, _ = ramp_dnl(IDEAL, instances, settle_pct=50.0)
    assert dnl_of(dnl, 33) == pytest.approx(0.6, abs=0.011)


def test_coarse_offset_inside_the_redundancy_costs_nothing():
    for offset_lsb in (1.5, -2.5):
        instances = model.nominal_instances()
        instances.coarse_offset_mv[0, 3] = offset_lsb * model.LSB_MV
        dnl, _ = ramp_dnl(IDEAL, instances)
        assert model.worst(dnl) == 0, offset_lsb


def test_coarse_offset_beyond_the_redundancy_moves_one_transition():
    instances = model.nominal_instances()
    # T4 at 34.5 LSB: inputs from 34 to 34.5 LSB read coarse code 3, whose window ends at code 33
    instances.coarse_offset_mv[0, 3] = 2.5 * model.LSB_MV
    dnl, _ = ramp_dnl(IDEAL, instances)
    assert dnl == pytest.approx(expected_dnl({33: 0.5, 34: -0.5}), abs=0.011)


def test_amplifier_offset_moves_its_interpolated_thresholds():
    instances = model.nominal_instances()
    instances.amplifier_offset_mv[0, 0] = 0.2 * model.LSB_MV
    dnl, _ = ramp_dnl(IDEAL, instances, hits_per_code=1000)
    expected = transitions_dnl(interpolated_transitions([4] * 4, [0.2, 0, 0, 0]))
    print(f"codes 30 to 37: {np.round(dnl[29:37], 3)}")
    assert dnl == pytest.approx(expected, abs=0.0015)
    assert dnl[29:37] == pytest.approx([-0.05] * 4 + [0.05] * 4, abs=0.003)


def test_ladder_error_moves_only_the_thresholds_of_its_level():
    instances = model.nominal_instances()
    # level m = 8 sits at 34 LSB
    instances.level_error_mv[0, 8 - model.LOWEST_LEVEL] = 0.2 * model.LSB_MV
    dnl, _ = ramp_dnl(IDEAL, instances, hits_per_code=1000)
    changes = {code: 0.05 for code in (30, 31, 32, 33)} | {code: -0.05 for code in (34, 35, 36, 37)}
    assert dnl == pytest.approx(expected_dnl(changes), abs=0.0011)


def test_fine_unit_moves_the_midpoint_threshold():
    instances = model.nominal_instances()
    # position 2 is 2 units on amplifier 0 and 2 on amplifier 1, so its crossing is 8/(4.1) above L
    instances.fine_units[0, 2, :, 0] = 1.1
    dnl, _ = ramp_dnl(IDEAL, instances, hits_per_code=1000)
    shift = 8 / 4.1 - 2
    assert dnl_of(dnl, 35) == pytest.approx(shift, abs=0.0011)
    assert dnl_of(dnl, 36) == pytest.approx(-shift, abs=0.0011)


def test_fine_unit_on_one_side_moves_half_as_far():
    instances = model.nominal_instances()
    instances.fine_units[0, 2, 0, 0] = 1.1
    dnl, _ = ramp_dnl(IDEAL, instances, hits_per_code=1000)
    assert dnl_of(dnl, 35) == pytest.approx((8 / 4.1 - 2) / 2, abs=0.0011)


@pytest.mark.parametrize("units, ratio", [("sampling_units", 1.1), ("feedback_units", 1 / 1.1)])
def test_amplifier_gain_mismatch_moves_the_interpolated_thresholds(units, ratio):
    instances = model.nominal_instances()
    getattr(instances, units)[0, 1] = 1.1
    assert model.amplifier_gains(IDEAL, instances, 0.0)[0, 1] == pytest.approx(4 * ratio)
    dnl, _ = ramp_dnl(IDEAL, instances, hits_per_code=1000)
    expected = transitions_dnl(interpolated_transitions([4, 4 * ratio, 4, 4], [0] * 4))
    assert dnl == pytest.approx(expected, abs=0.0015)
    assert model.worst(expected) > 0.03


def test_amplifier_gain_is_the_mean_of_both_sides():
    instances = model.nominal_instances()
    instances.sampling_units[0, 2, 0, :] = 1.1
    instances.feedback_units[0, 3, 1] = 1.25
    gains = model.amplifier_gains(replace(IDEAL, gain=3.95), instances, 2.0)[0]
    assert gains == pytest.approx(3.95 * 0.98 * np.array([1, 1, 1.05, 0.9]))


# Noise

@pytest.mark.parametrize("name, sigma_mv, settle_pct, sigmas", [
    ("sampling_noise_mv", 0.2 * model.LSB_MV, 0.0, 1.0),
    ("fine_noise_mv", 0.2 * 4 * model.LSB_MV, 0.0, 1.0),
    ("fine_noise_mv", 0.2 * 4 * model.LSB_MV, 50.0, 0.5),
])
def test_noise_is_drawn_per_conversion_at_its_size(name, sigma_mv, settle_pct, sigmas):
    parameters = replace(IDEAL, **{name: sigma_mv})
    inputs = np.full(40000, 34.2)
    _, fine = model.thermometers(parameters, model.nominal_instances(), inputs, settle_pct,
                                 np.random.default_rng(5))
    # 34.2 LSB is 0.2 LSB above the threshold of position 0, which sees amplifier 0 alone
    share = np.mean(fine[0, :, 0])
    print(f"{name} {sigma_mv:.3f} mV, settling {settle_pct} %: Q0 set in {share:.4f}")
    assert share == pytest.approx(norm.cdf(sigmas), abs=0.01)


def test_fixed_seed_repeats():
    first = model.figures(EXAMPLE, count=3)
    second = model.figures(EXAMPLE, count=3)
    assert first == second


# Code density

def ideal_ramp(hits_per_code=100):
    inputs = model.ramp_inputs(hits_per_code)
    return inputs, np.clip(np.floor(inputs), 0, 63).astype(int)


def test_code_density_known_widths():
    inputs, codes = ideal_ramp()
    # code 10 takes 30 hits of code 11
    codes[(inputs >= 11) & (inputs < 11.3)] = 10
    dnl, inl = model.code_density(inputs, codes)
    assert dnl == pytest.approx(expected_dnl({10: 0.3, 11: -0.3}), abs=1e-9)
    assert inl[8:11] == pytest.approx([0, 0.3, 0], abs=1e-9)


def test_code_density_inl_accumulates_and_takes_many_records():
    inputs, codes = ideal_ramp()
    # transitions 21 to 24 moved to 21.2, 22.4 and 23.2 LSB
    shifted = codes.copy()
    shifted[(inputs >= 21) & (inputs < 21.2)] = 20
    shifted[(inputs >= 22) & (inputs < 22.4)] = 21
    shifted[(inputs >= 23) & (inputs < 23.2)] = 22
    dnl, inl = model.code_density(inputs, np.stack([codes, shifted]))
    assert dnl[1, 19:23] == pytest.approx([0.2, 0.2, -0.2, -0.2], abs=1e-9)
    assert model.worst(dnl) == pytest.approx([0, 0.2], abs=1e-9)
    assert model.worst(inl) == pytest.approx([0, 0.4], abs=1e-9)
    assert inl[1, 19:23] == pytest.approx([0.2, 0.4, 0.2, 0], abs=1e-9)


def test_worst_is_taken_in_either_order():
    assert model.worst(np.array([0.3, -0.5])) == 0.5
    assert model.worst(np.array([-0.5, 0.3])) == 0.5
    assert model.worst(np.array([0.5, -0.3])) == 0.5
    assert model.worst(np.array([-0.3, 0.5])) == 0.5


def test_garbled_ramps_fail_with_a_clear_error():
    for case in json.loads((CASES / "garbled_ramps.json").read_text()):
        inputs = model.ramp_inputs(case.get("hits_per_code", 100))
        if "drop_lsb" in case:
            low, high = case["drop_lsb"]
            inputs = inputs[(inputs < low) | (inputs >= high)]
        if "reverse_lsb" in case:
            low, high = case["reverse_lsb"]
            inside = (inputs >= low) & (inputs < high)
            inputs[inside] = inputs[inside][::-1]
        if "hold_lsb" in case:
            low, high = case["hold_lsb"]
            inside = (inputs >= low) & (inputs < high)
            inputs[inside] = inputs[inside][0]
        if "stop_lsb" in case:
            inputs = inputs[inputs < case["stop_lsb"]]
        if "start_lsb" in case:
            inputs = inputs[inputs >= case["start_lsb"]]
        codes = np.clip(np.floor(inputs), 0, 63).astype(int)
        with pytest.raises(ModelError, match=case["message"]) as error:
            model.code_density(inputs, codes)
        print(f"{case['name']}: {error.value}")


def test_ramp_with_wrong_codes_fails():
    inputs, codes = ideal_ramp()
    with pytest.raises(ModelError, match="inputs but"):
        model.code_density(inputs, codes[:-1])
    codes[5] = 64
    with pytest.raises(ModelError, match="integers from 0 to 63"):
        model.code_density(inputs, codes)


# SNDR and percentiles

def test_sndr_of_a_known_harmonic():
    samples = np.arange(model.SINE_SAMPLES)
    tone = np.sin(2 * np.pi * model.SINE_CYCLES * samples / model.SINE_SAMPLES)
    harmonic = 0.01 * np.sin(2 * np.pi * 3 * model.SINE_CYCLES * samples / model.SINE_SAMPLES)
    assert model.sndr_db(tone + harmonic) == pytest.approx(40.0, abs=1e-9)
    assert model.sndr_db(31.5 + tone + harmonic) == pytest.approx(40.0, abs=1e-9)
    assert model.sndr_db(tone + 2 * harmonic) == pytest.approx(40.0 - 6.0206, abs=1e-4)


def test_sndr_of_a_tone_at_nyquist():
    samples = np.arange(model.SINE_SAMPLES)
    tone = np.sin(2 * np.pi * model.SINE_CYCLES * samples / model.SINE_SAMPLES)
    nyquist = 0.01 * (-1.0) ** samples
    # an alternating sequence of amplitude a has the power a^2, twice that of a sine
    assert model.sndr_db(tone + nyquist) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-9)


def test_sndr_refuses_a_short_record():
    with pytest.raises(ModelError, match="no bin 2027"):
        model.sndr_db(np.zeros(1000))


def test_percentile_picks_the_right_side():
    values = np.random.default_rng(11).permutation(np.arange(1.0, 201.0))
    assert values[model.percentile_instance(values, 95)] == 190
    assert values[model.percentile_instance(values, 5)] == 10


def test_figures_take_high_dnl_and_low_sndr():
    rng = np.random.default_rng(13)
    count = 200
    worst_dnl = rng.permutation(np.arange(1, count + 1)) / 1000
    worst_inl = rng.permutation(np.arange(1, count + 1)) / 500
    sndr = 30 + rng.permutation(np.arange(1, count + 1)) / 100
    dnl = np.zeros((count, 62))
    dnl[:, 10] = -worst_dnl
    inl = np.zeros((count, 62))
    inl[:, 40] = worst_inl
    run = model.MonteCarlo(dnl=dnl, inl=inl, dnl_40msps=2 * dnl, sine_codes=None, sndr_db=sndr)
    figures = run.figures()
    assert figures["dnl_p95_lsb"] == pytest.approx(0.190)
    assert figures["inl_p95_lsb"] == pytest.approx(0.380)
    assert figures["dnl_p95_40msps_lsb"] == pytest.approx(0.380)
    assert figures["sndr_p5_db"] == pytest.approx(30.10)


# Command line

def test_command_line_prints_the_figures(capsys):
    assert model.main([str(CASES / "params_ideal.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["dnl_p95_lsb", "inl_p95_lsb", "dnl_p95_40msps_lsb", "sndr_p5_db"]
    assert float(figures["dnl_p95_lsb"]) == 0
    assert float(figures["sndr_p5_db"]) == pytest.approx(IDEAL_SNDR_DB, abs=1e-3)


def test_command_line_refuses_a_missing_parameter(capsys):
    assert model.main([str(CASES / "params_missing_gain.json")]) == 1
    assert "missing parameter(s) gain" in capsys.readouterr().err
