"""Conversion figures from transistor runs"""

import numpy as np


class MeasureError(RuntimeError):
    """A figure cannot be taken from the run."""


def sample(time, values, at):
    """Linear read of a waveform at the given times."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.size < 2 or values.shape != time.shape:
        raise MeasureError("waveform is empty or its length differs from the time axis")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time axis is not sorted")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a read time lies outside the run")
    return np.interp(at, time, values)


def decode_bits(bit_volts, vdd, margin=0.2):
    """Codes from bit levels, least significant bit first; None where a bit is undecided."""
    bits = np.asarray(bit_volts, dtype=float)
    if bits.ndim != 2:
        raise MeasureError("bit levels must be a table of samples by bits")
    low = bits < margin * vdd
    high = bits > (1 - margin) * vdd
    codes = []
    weights = 1 << np.arange(bits.shape[1])
    for row_low, row_high in zip(low, high):
        if np.all(row_low | row_high):
            codes.append(int(np.sum(weights[row_high])))
        else:
            codes.append(None)
    return codes


def code_errors(codes, inputs_lsb):
    """Signed error of each code against the ideal code of its input."""
    if len(codes) != len(inputs_lsb) or len(codes) == 0:
        raise MeasureError("codes and inputs differ in count or are empty")
    if any(code is None for code in codes):
        raise MeasureError("a step was not decoded")
    ideal = np.clip(np.floor(np.asarray(inputs_lsb, dtype=float)), 0, 63)
    return np.asarray(codes, dtype=float) - ideal


def max_code_error(codes, inputs_lsb):
    """Largest code error in LSB."""
    return float(np.max(np.abs(code_errors(codes, inputs_lsb))))


def nonmonotonic_steps(codes):
    """Steps of a rising staircase whose code falls."""
    if len(codes) < 2:
        raise MeasureError("a staircase needs two steps or more")
    if any(code is None for code in codes):
        raise MeasureError("a step was not decoded")
    steps = np.diff(np.asarray(codes, dtype=int))
    return int(np.sum(steps < 0))


def code_transitions(inputs_lsb, codes):
    """Code changes of a rising sweep as (midpoint between the two inputs, code below, code above)."""
    inputs = np.asarray(inputs_lsb, dtype=float)
    if len(codes) != inputs.size or inputs.size < 2:
        raise MeasureError("a sweep needs two samples or more, one code each")
    if any(code is None for code in codes):
        raise MeasureError("a sample was not decoded")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the sweep's inputs do not rise")
    found = []
    for index in range(1, inputs.size):
        if codes[index] != codes[index - 1]:
            middle = float(inputs[index] + inputs[index - 1]) / 2
            found.append((middle, int(codes[index - 1]), int(codes[index])))
    return found


def average(time, values, start, stop):
    """Time average of a waveform between two instants."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))
