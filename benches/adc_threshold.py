"""URBIS codes across a coarse threshold on transistors"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis import sine  # noqa: E402
from urbis.conversion import MeasureError, code_transitions, nonmonotonic_steps  # noqa: E402
from urbis.converter import (LSB, PERIOD, REFB, REFT, bench_main, codes,  # noqa: E402
                             ladder_span_ratio, settled_converter_run)

# A fine transition moved by a tenth of an LSB changes a code only near it, so the input steps
# by 1/16 LSB over one LSB centred on the threshold, at the kit-wide tolerance.
STEP_LSB = 1.0 / 16
HALF_SPAN_LSB = 0.5
WARMUP_PERIODS = 2
RELTOL = 1e-4

SAVED = ["reft", "refb"] + [f"t{c}" for c in range(1, 8)]


def sweep_inputs(threshold, ratio):
    """Inputs on the nominal scale that land on the sweep's points at the pins' scale."""
    centre = 8.0 * threshold
    count = int(round(2 * HALF_SPAN_LSB / STEP_LSB)) + 1
    points = centre - HALF_SPAN_LSB + STEP_LSB * np.arange(count)
    return points, 32.0 + (points - 32.0) * ratio


def main():
    try:
        value = float(os.environ.get("SIGNOFF_THRESHOLD", ""))
    except ValueError:
        value = 0.0
    threshold = int(value)
    if threshold != value or not 1 <= threshold <= 7:
        raise MeasureError("SIGNOFF_THRESHOLD must name a coarse threshold from 1 to 7")

    # sweep points at the pins' scale, warm-up at the first point
    ratio = ladder_span_ratio()
    _, nominal = sweep_inputs(threshold, ratio)
    inputs = [nominal[0]] * WARMUP_PERIODS + list(nominal)
    label = f"threshold{threshold}"
    waves, vdd, _ = settled_converter_run(label, WARMUP_PERIODS, inputs=inputs, save_inner=SAVED,
                                          reltol=RELTOL)

    # ideal from the references at the core's pins
    time = waves["time"]
    judged_window = (time > WARMUP_PERIODS * PERIOD) & (time < len(inputs) * PERIOD)
    span = float(np.mean(waves["v(reft)"][judged_window] - waves["v(refb)"][judged_window]))
    lsb = 16.0 / 9.0 * span / 64
    actual = 32.0 + (nominal - 32.0) * LSB / lsb
    print(f"references at the pins {1e3 * span:.3f} mV apart, LSB {1e3 * lsb:.4f} mV; "
          f"span ratio predicted {ratio:.5f}, read {span / (REFT - REFB):.5f}")

    # codes and coarse counts of the judged samples
    judged = codes(waves, vdd, len(inputs))[WARMUP_PERIODS:]
    if any(code is None for code in judged):
        raise MeasureError("a sample was not decoded")
    coarse = sine.coarse_codes_at(waves, np.arange(WARMUP_PERIODS, len(inputs)) * PERIOD + 47e-9, vdd)

    print(" sample  input_lsb  from_threshold  coarse  code")
    for index, (level, count, code) in enumerate(zip(actual, coarse, judged)):
        print(f"{index:7d}  {level:9.4f}  {level - 8 * threshold:+14.4f}  {count:6d}  {code:4d}")
    for middle, below, above in code_transitions(actual, judged):
        kind = "falls" if above < below else "rises"
        print(f"transition at {middle:.4f} LSB ({middle - 8 * threshold:+.4f} from the threshold): "
              f"code {below} to {above}, {kind}")
    print(f"falling_steps = {nonmonotonic_steps(judged)}")


if __name__ == "__main__":
    bench_main("adc_threshold", main)
