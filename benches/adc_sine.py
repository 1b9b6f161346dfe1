"""URBIS continuous sine on transistors"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis import sine  # noqa: E402
from urbis.conversion import MeasureError  # noqa: E402
from urbis.converter import (FULL_SCALE, PERIOD, VCML, bench_main, codes,  # noqa: E402
                             settled_converter_run)

WARMUP_PERIODS = 2
SAMPLES = 32
CYCLES = 15
FREQUENCY = CYCLES / (SAMPLES * PERIOD)
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-0.5 / 20)

# The sine crosses zero where the top plates are released at tt in the first judged period,
# so the record holds exact zero crossings and peaks.
NOMINAL_RELEASE = 25.4e-9
PHASE = -2 * np.pi * FREQUENCY * (WARMUP_PERIODS * PERIOD + NOMINAL_RELEASE)

# Fitted sampling instant searched over this span around the top plates' release
SEARCH = 5e-9

SAVED = ["xcore.ph1e", "xcore.stf", "reft", "refb"] + [f"t{c}" for c in range(1, 8)]


def input_lines():
    """Differential sine about the bottom-plate common mode."""
    return [
        f"vinp inp_s 0 sin({VCML} {AMPLITUDE / 2:.6f} {FREQUENCY:.6e} 0 0 {np.degrees(PHASE):.6f})",
        f"vinn inn_s 0 sin({VCML} {-AMPLITUDE / 2:.6f} {FREQUENCY:.6e} 0 0 {np.degrees(PHASE):.6f})",
    ]


def main():
    periods = WARMUP_PERIODS + SAMPLES
    waves, vdd, _ = settled_converter_run("sine", WARMUP_PERIODS, periods=periods,
                                          input_lines=input_lines(), save_inner=SAVED)
    time = waves["time"]

    # ideal from the references at the core's pins
    span = np.mean(waves["v(reft)"] - waves["v(refb)"])
    lsb = 16.0 / 9.0 * span / 64
    amplitude_lsb = AMPLITUDE / lsb
    print(f"references at the pins {1e3 * span:.3f} mV apart, LSB {1e3 * lsb:.4f} mV, "
          f"amplitude {amplitude_lsb:.3f} LSB")

    def input_at(at):
        return sine.sine_lsb(at, amplitude_lsb, FREQUENCY, PHASE)

    # top-plate release of each sample, and the fine strobe one period on
    released = sine.edge_in_each_period(sine.crossings(time, waves["v(xcore.ph1e)"], vdd / 2, False),
                                        PERIOD, WARMUP_PERIODS, SAMPLES)
    strobed = sine.edge_in_each_period(sine.crossings(time, waves["v(xcore.stf)"], vdd / 2, True),
                                       PERIOD, WARMUP_PERIODS + 1, SAMPLES)

    # codes and their fitted sampling instant
    judged = codes(waves, vdd, periods)[WARMUP_PERIODS:]
    if any(code is None for code in judged):
        raise MeasureError("a sample was not decoded")
    judged = np.asarray(judged, dtype=float)
    shift = sine.fit_instant(judged, released, input_at, SEARCH)
    if abs(shift) > 0.99 * SEARCH:
        raise MeasureError(f"the fitted instant {1e9 * shift:.2f} ns lies at the edge of its search")
    inputs = input_at(released + shift)
    centre = sine.centre_errors(judged, inputs)

    # input resolved by the residue lines at the fine strobe
    coarse = sine.coarse_codes_at(waves, np.arange(WARMUP_PERIODS, periods) * PERIOD + 47e-9, vdd)
    changes = sine.residue_changes_at(waves, released, strobed)
    resolved = np.array([sine.resolved_input(row, c) for row, c in zip(changes, coarse)])
    correction = np.array([sine.correction_used(x, c) for x, c in zip(resolved, coarse)])
    resolved_error = resolved - inputs

    # SNDR against an ideal quantizer on the same samples
    sndr = sine.sndr_db(judged, CYCLES)
    ideal_sndr = sine.sndr_db(sine.ideal_codes(inputs), CYCLES)

    print(" sample  release_ns  input_lsb  code  centre_err  coarse  resolved_lsb  resolved_err  correction")
    for index in range(SAMPLES):
        print(f"{index:7d}  {1e9 * released[index]:10.3f}  {inputs[index]:9.3f}  {int(judged[index]):4d}"
              f"  {centre[index]:10.3f}  {coarse[index]:6d}  {resolved[index]:12.3f}"
              f"  {resolved_error[index]:+12.3f}  {correction[index]:10.3f}")
    offset = np.mod(released, PERIOD)
    print(f"top plates released {1e9 * np.min(offset):.3f} to {1e9 * np.max(offset):.3f} ns into each period")
    print(f"sampling_instant_ns = {1e9 * shift:.4f}")
    print(f"centre_error_max_lsb = {np.max(centre):.4f}")
    print(f"resolved_error_max_lsb = {np.max(np.abs(resolved_error)):.4f}")
    print(f"correction_max_lsb = {np.max(correction):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"ideal_sndr_db = {ideal_sndr:.3f}")
    print(f"sndr_loss_db = {ideal_sndr - sndr:.3f}")


if __name__ == "__main__":
    bench_main("adc_sine", main)
