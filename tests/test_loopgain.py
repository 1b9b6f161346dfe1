"""Double injection, phase margin and the gate split of the loop bench"""

import numpy as np
import pytest

from urbis.conversion import MeasureError
from urbis.loopgain import double_injection, phase_margin, split_gates


def thevenin_runs(gain, z_return, z_forward):
    """The two runs' readings for a return side of gain -A and impedance Za, forward side Zb."""
    # voltage run: v_forward = v_return + 1, v_return = -A v_forward - Za v_forward / Zb
    v_forward = 1 / (1 + gain + z_return / z_forward)
    v_return = v_forward - 1
    # current run: one unit into the joined node, v (1 / Zb + (1 + A) / Za) = 1
    v = 1 / (1 / z_forward + (1 + gain) / z_return)
    i_return = -(v + gain * v) / z_return
    return v_forward, v_return, i_return


def test_double_injection_gives_the_loaded_loop_gain():
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / 2e5) / (1 + s / 3e8)
    z_return = 5e3 + 1 / (s * 1e-12)
    z_forward = 1 / (1e-4 + s * 2e-13)
    v_forward, v_return, i_return = thevenin_runs(gain, z_return, z_forward)
    loop = double_injection(v_forward, v_return, i_return, 1.0)
    assert np.allclose(loop, gain * z_forward / (z_return + z_forward), rtol=1e-9)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    # 80 dB, poles at 10 kHz and 100 MHz: crossover near 78.6 MHz, margin 51.8 deg
    loop = 1e4 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e8))
    margin, crossover = phase_margin(frequency, loop)
    magnitude = np.abs(1e4 / (1 + 1j * crossover / 1e4) / (1 + 1j * crossover / 1e8))
    assert magnitude == pytest.approx(1, rel=0.01)
    expected = 180 - np.degrees(np.arctan(crossover / 1e4) + np.arctan(crossover / 1e8))
    assert margin == pytest.approx(expected, abs=0.05)


def test_phase_margin_takes_the_least_of_several_crossings():
    frequency = np.logspace(3, 10, 701)
    decade = np.log10(frequency) - 3
    # |T| falls through one at 1 MHz, a bump lifts it above one again near 10 MHz
    magnitude_db = 60 - 20 * decade + 30 * np.exp(-((decade - 4) / 0.2) ** 2)
    phase = -90 - 20 * decade
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    assert len(falls) == 2
    margin, crossover = phase_margin(frequency, loop)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(180 + phase[falls[1]], abs=0.3)
    first, _ = phase_margin(frequency[:falls[0] + 10], loop[:falls[0] + 10])
    assert first == pytest.approx(30, abs=0.1)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(31, 10.0 + 0j))
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(31, 0.1 + 0j))


NETLIST = """* two cells
.subckt other a b
X1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt amp INP OUTP VDD VSS
X0 dp xp tail VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
XM8 OUTP CTRL VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40
+ nf=1 m=1
X2 OUTP ph1eb xp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 xp INP sky130_fd_pr__cap_mim_m3_1 l=3.7 w=3.7
Cw1 xp VSS 1e-15
.ends
"""


def test_split_gates_moves_only_the_named_gates():
    text, moved = split_gates(NETLIST, "amp", "amp_probe",
                              {("nfet", "xp", "dp"): "xpg", ("pfet", "ctrl", None): "ctrlg"})
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_probe INP OUTP VDD VSS xp xpg ctrl ctrlg"
    assert lines[-1] == ".ends amp_probe"
    assert "X0 dp xpg tail VSS" in text
    assert "XM8 OUTP ctrlg VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 m=1" in text
    assert "X2 OUTP ph1eb xp VDD" in text
    assert "X3 xp INP" in text and "Cw1 xp VSS 1e-15" in text
    assert "X1 b a 0 0" not in text
    assert moved == {("nfet", "xp", "dp"): 1, ("pfet", "ctrl", None): 1}


def test_split_gates_refuses_a_gate_left_behind_or_a_missing_cell():
    with pytest.raises(MeasureError):
        # the pfet gated by xp would stay on the return side
        split_gates(NETLIST.replace("X2 OUTP ph1eb xp", "X2 OUTP xp ph1eb"), "amp", "p",
                    {("nfet", "xp", "dp"): "xpg"})
    with pytest.raises(MeasureError):
        split_gates(NETLIST, "nocell", "p", {("nfet", "xp", "dp"): "xpg"})
    with pytest.raises(MeasureError):
        split_gates(NETLIST, "amp", "p", {("nfet", "xq", "dq"): "xqg"})
