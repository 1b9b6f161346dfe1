"""Block-run figures for the model"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from urbis import blocks
from urbis.conversion import MeasureError

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"


def load_agree():
    path = Path(__file__).resolve().parent.parent / "benches" / "agree.py"
    spec = importlib.util.spec_from_file_location("agree_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_mismatch_header_switches_and_seeds():
    text = blocks.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=7 reltol=1e-4" in text
    assert ".param MC_MM_SWITCH=0" in blocks.nominal_header(text)


def test_mismatch_header_without_switch_fails():
    with pytest.raises(MeasureError):
        blocks.mismatch_header("* tt\n.option seed=1\n", 2)
    with pytest.raises(MeasureError):
        blocks.mismatch_header("* tt\n.param MC_MM_SWITCH=0\n", 2)


def test_bench_deck_keeps_title_and_finds_includes():
    deck = blocks.bench_deck("Title line\n.include benches/load.inc\nv1 a 0 1\n", "h.spice", "c.spice", "/root/p")
    lines = deck.splitlines()
    assert lines[:3] == ["Title line", ".include h.spice", ".include c.spice"]
    assert lines[3] == ".include /root/p/benches/load.inc"
    with pytest.raises(MeasureError):
        blocks.bench_deck("", "h.spice", "c.spice", "/root/p")


def test_printed_figures_and_missing_or_bad_values():
    log = "offset_mv = -2.5\nnoise junk = 3\nstep 1 of 9\ngain_rise = 3.25e0\nsettle_pct = nan\n"
    figures = blocks.printed_figures(log)
    assert figures == {"offset_mv": -2.5, "gain_rise": 3.25, "settle_pct": figures["settle_pct"]}
    assert blocks.figure(figures, "offset_mv", "run") == -2.5
    with pytest.raises(MeasureError):
        blocks.figure(figures, "gain_fall", "run")
    with pytest.raises(MeasureError):
        blocks.figure(figures, "settle_pct", "run")


def test_sigma_known_answer_and_too_few():
    assert blocks.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)
    assert blocks.sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(1.2909944, rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.sigma([1.0, 2.0])
    with pytest.raises(MeasureError):
        blocks.sigma([1.0, 2.0, float("nan")])


def test_unit_capacitor_takes_the_most_used_size():
    netlist = (".subckt other a b\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n.ends\n"
               ".subckt resamp a b c\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5\n"
               "X2 a c sky130_fd_pr__cap_mim_m3_1 w=3.7\n+ l=3.7\nX3 b c sky130_fd_pr__cap_mim_m3_1 l=3.7 w=3.7\n.ends\n")
    assert blocks.unit_capacitor(netlist, "resamp") == (3.7, 3.7)
    with pytest.raises(MeasureError):
        blocks.unit_capacitor(netlist, "missing")
    with pytest.raises(MeasureError):
        blocks.unit_capacitor(".subckt resamp a b\nR1 a b 1k\n.ends\n", "resamp")


def test_capacitor_deck_and_values():
    deck = blocks.capacitor_deck(3.7, 3.7, 3)
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7") == 3
    values = blocks.capacitor_values({"unit_f0": 3e-14, "unit_f1": 2.9e-14, "unit_f2": 3.1e-14}, 3)
    assert values.tolist() == [3e-14, 2.9e-14, 3.1e-14]
    with pytest.raises(MeasureError):
        blocks.capacitor_values({"unit_f0": 3e-14}, 2)


def ideal_taps(reft, refb, shift=None):
    step = (reft - refb) / 36
    figures = {f"tap{tap}_v": refb + tap * step for tap in range(1, 36)}
    if shift:
        figures[f"tap{shift[0]}_v"] += shift[1]
    return figures


def test_ladder_level_errors_sign_and_size():
    assert np.allclose(blocks.ladder_level_errors_mv(ideal_taps(0.68, 0.12), 0.68, 0.12), 0, atol=1e-9)

    # tap 3 is level m = 0, the second of the odd taps; 1 mV up on the P side reads +1 mV
    errors = blocks.ladder_level_errors_mv(ideal_taps(0.68, 0.12, (3, 1e-3)), 0.68, 0.12)
    assert errors[1] == pytest.approx(1.0)
    # the same tap is the N side of level m = 15
    assert errors[16] == pytest.approx(-1.0)
    assert np.count_nonzero(np.abs(errors) > 1e-9) == 2
    figures = ideal_taps(0.68, 0.12)
    del figures["tap17_v"]
    with pytest.raises(MeasureError):
        blocks.ladder_level_errors_mv(figures, 0.68, 0.12)


def test_sampling_noise_known_answer():
    # 2kT/C for 4 units of 30 fF at 27 C is 0.2628 mV rms
    assert blocks.sampling_noise_mv(30e-15, 4, 27.0) == pytest.approx(0.26280, rel=1e-4)
    assert blocks.sampling_noise_mv(30e-15, 1, 27.0) == pytest.approx(2 * 0.26280, rel=1e-4)
    with pytest.raises(MeasureError):
        blocks.sampling_noise_mv(0.0, 4, 27.0)


def test_band_noise_over_the_3db_band():
    frequency = np.logspace(4, 10, 6001)
    gain = 1 / np.sqrt((1 + (1e6 / frequency) ** 2) * (1 + (frequency / 1e8) ** 2))
    density = np.full_like(frequency, 1e-8)
    noise, low, high = blocks.band_noise_mv(frequency, density, gain)
    assert low == pytest.approx(1e6, rel=0.03)
    assert high == pytest.approx(1e8, rel=0.03)
    assert noise == pytest.approx(1e-5 * np.sqrt(1e8 - 1e6), rel=0.03)

    # a band that runs off the sweep cannot be integrated
    with pytest.raises(MeasureError):
        blocks.band_noise_mv(frequency, density, np.ones_like(frequency))
    with pytest.raises(MeasureError):
        blocks.band_noise_mv(frequency[:2], density[:2], gain[:2])


def test_agree_differences_both_ways():
    agree = load_agree()
    differences = agree.code_differences([3, 4, 5, 6], [3, 5, 5, 4])
    assert differences.tolist() == [0, 1, 0, -2]
    assert agree.code_differences([3, 5, 5, 4], [3, 4, 5, 6]).tolist() == [0, -1, 0, 2]
    with pytest.raises(MeasureError):
        agree.code_differences([3, 4], [3])
    with pytest.raises(MeasureError):
        agree.code_differences([3, None], [3, 4])
