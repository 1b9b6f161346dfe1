"""Sampling delay of the residue and coarse paths"""

import numpy as np

from urbis.conversion import MeasureError, average, sample
from urbis.converter import FULL_SCALE, LSB, PERIOD

SAMPLES = 32
CYCLES = 15
FREQUENCY = CYCLES / (SAMPLES * PERIOD)
AMPLITUDE = 10 ** (-0.5 / 20) * FULL_SCALE / 2
THRESHOLDS_LSB = 8.0 * np.arange(1, 8)
GAIN_ORDER = 3


def finite_array(values, name, least=1):
    """Values as a float array, refused when short or not numbers."""
    values = np.asarray(values, dtype=float)
    if values.size < least:
        raise MeasureError(f"{name} needs {least} values or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return values


def coarse_code(input_lsb):
    """Number of coarse thresholds below an input counted in LSB from the bottom."""
    level = float(finite_array([input_lsb], "input")[0])
    return int(np.sum(THRESHOLDS_LSB < level))


def amplifier_level(amp, input_lsb):
    """Reference level m that the leap-frog windows give amplifier amp for this input."""
    if amp not in range(4):
        raise MeasureError(f"amplifier {amp} does not exist")
    code = coarse_code(input_lsb)
    return next(level for level in range(2 * code - 1, 2 * code + 3) if level % 4 == amp)


def level_lsb(level):
    """Reference level m in LSB from the bottom of the range."""
    return 4 * level + 2


class Sine:
    """Differential input that stands still until start, then follows a sine through zero at zero."""

    def __init__(self, zero, start, amplitude=AMPLITUDE, frequency=FREQUENCY):
        self.zero = zero
        self.start = start
        self.amplitude = amplitude
        self.frequency = frequency

    def phase(self, time):
        return 2 * np.pi * self.frequency * (np.maximum(np.asarray(time, dtype=float), self.start) - self.zero)

    def value(self, time):
        """Differential input in volts."""
        return self.amplitude * np.sin(self.phase(time))

    def slope(self, time):
        """Differential slope in volts a second, zero while the input stands still."""
        moving = np.asarray(time, dtype=float) >= self.start
        return np.where(moving, 2 * np.pi * self.frequency * self.amplitude * np.cos(self.phase(time)), 0.0)

    def source_phase(self):
        """Phase in degrees of an ngspice SIN source that starts at start."""
        return float(np.degrees(self.phase(self.start)) % 360.0)


def edge_times(time, values, level, windows, falling):
    """First crossing of level inside each (start, stop) window, linearly interpolated."""
    time = finite_array(time, "time axis", least=2)
    values = finite_array(values, "waveform", least=2)
    if values.shape != time.shape:
        raise MeasureError("waveform and time axis differ in length")
    edges = []
    for start, stop in windows:
        inside = np.flatnonzero((time >= start) & (time <= stop))
        if inside.size < 2:
            raise MeasureError(f"no points between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        before = values[inside[:-1]] - level
        after = values[inside[1:]] - level
        crossed = (before > 0) & (after <= 0) if falling else (before < 0) & (after >= 0)
        if not np.any(crossed):
            raise MeasureError(f"no {'falling' if falling else 'rising'} crossing of {level:.3f} V "
                               f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        first = inside[np.argmax(crossed)]
        share = (level - values[first]) / (values[first + 1] - values[first])
        edges.append(time[first] + share * (time[first + 1] - time[first]))
    return np.asarray(edges)


def differential(waves, plus, minus, at):
    """Difference of two saved nodes read at the given times."""
    for name in (plus, minus):
        if name not in waves:
            raise MeasureError(f"{name} was not saved")
    time = waves["time"]
    return sample(time, waves[plus], at) - sample(time, waves[minus], at)


def window_average(waves, plus, minus, starts, stops):
    """Time average of the difference of two saved nodes over each window."""
    for name in (plus, minus):
        if name not in waves:
            raise MeasureError(f"{name} was not saved")
    difference = np.asarray(waves[plus], dtype=float) - np.asarray(waves[minus], dtype=float)
    windows = zip(starts, stops, strict=True)
    return np.array([average(waves["time"], difference, start, stop) for start, stop in windows])


def readings(table, names, count):
    """Differential readings by name, each one value a sample."""
    result = {}
    for name in names:
        if name not in table:
            raise MeasureError(f"no {name} reading")
        result[name] = finite_array(table[name], name, least=count)
        if result[name].size != count:
            raise MeasureError(f"{name} has {result[name].size} readings, not {count}")
    return result


def charge_ratios(releases, amplifies):
    """Summing-node and feedback capacitance over the sampling capacitance.

    Each release and amplify reading maps "x", "bottom" and "out" to differential values, one
    a sample, from any number of runs. The summing node floats from release to the end of
    amplify, so bottom-plate move = node ratio x summing-node move - feedback ratio x output
    move on every sample, and both ratios follow by least squares. They take the extraction's
    parasitics, which the unit count alone misses.
    """
    moves = {"x": [], "bottom": [], "out": []}
    for release, amplify in zip(releases, amplifies, strict=True):
        count = len(np.atleast_1d(release.get("x", [])))
        start = readings(release, moves, count)
        end = readings(amplify, moves, count)
        for name in moves:
            moves[name].append(end[name] - start[name])
    moves = {name: np.concatenate(parts) if parts else np.array([]) for name, parts in moves.items()}
    if moves["x"].size < 3:
        raise MeasureError("the capacitance ratios need three samples or more")
    basis = np.column_stack([moves["x"], -moves["out"]])
    if np.linalg.matrix_rank(basis) < 2:
        raise MeasureError("summing node and output moves do not separate the two ratios")
    (node, feedback), *_ = np.linalg.lstsq(basis, moves["bottom"], rcond=None)
    if not 0.1 < feedback < 1.0:
        raise MeasureError(f"feedback over sampling capacitance reads {feedback:.3f}, not near 1/4")
    if not 1 + feedback < node < 4:
        raise MeasureError(f"summing-node over sampling capacitance reads {node:.3f}, below the units "
                           "themselves or far above them")
    misfit = float(np.sqrt(np.mean((basis @ [node, feedback] - moves["bottom"]) ** 2)))
    return float(node), float(feedback), misfit


def charge_input(release, still, still_input, node, feedback):
    """Input that a still-input auto-zero would have stored as the same summing-node charge.

    release holds "x", "bottom" and "out" at each release; still holds the same three at the
    release of a sample whose input stood still at still_input.
    """
    names = ("x", "bottom", "out")
    count = len(np.atleast_1d(release.get("x", [])))
    now = readings(release, names, count)
    then = {name: float(finite_array([still.get(name, np.nan)], name)[0]) for name in names}
    moved = node * (now["x"] - then["x"]) - feedback * (now["out"] - then["out"])
    return still_input + (now["bottom"] - then["bottom"]) - moved


def referred_change(inputs, outputs, moved):
    """Input change that moves each output of a transfer to its moved value.

    The transfer is a cubic through the (input, output) pairs, and both the output and the
    moved output are taken back through it, so the cubic's misfit at each pair cancels.
    """
    inputs = finite_array(inputs, "transfer inputs", least=GAIN_ORDER + 2)
    outputs = finite_array(outputs, "transfer outputs", least=GAIN_ORDER + 2)
    moved = finite_array(moved, "moved outputs", least=1)
    if not inputs.shape == outputs.shape == moved.shape:
        raise MeasureError("transfer inputs, outputs and moved outputs differ in count")
    if np.unique(inputs).size <= GAIN_ORDER + 1:
        raise MeasureError("transfer inputs do not spread")
    scale = np.max(np.abs(inputs))
    shape = np.polyfit(inputs / scale, outputs, GAIN_ORDER)
    slope = np.polyder(shape)
    span = np.linspace(-1.5, 1.5, 301)
    if np.any(np.sign(np.polyval(slope, span)) != np.sign(np.polyval(slope, 0.0))):
        raise MeasureError("the transfer is not monotonic over one and a half times its input range")

    # take a level back through the cubic, starting from the sample's own input
    def inverse(levels):
        guess = inputs / scale
        for _ in range(50):
            step = (np.polyval(shape, guess) - levels) / np.polyval(slope, guess)
            guess = guess - step
            if np.all(np.abs(step) < 1e-12):
                return guess * scale
        raise MeasureError("an output could not be taken back through the transfer")

    return inverse(moved) - inverse(outputs)


def fit_delay(errors_lsb, slopes_lsb_per_ns):
    """Delay tau (ns) and remainders r (LSB) of errors e = -tau s + r, by least squares."""
    errors = finite_array(errors_lsb, "errors", least=2)
    slopes = finite_array(slopes_lsb_per_ns, "slopes", least=2)
    if errors.shape != slopes.shape:
        raise MeasureError("errors and slopes differ in count")
    spread = np.sum(slopes ** 2)
    if spread <= 0:
        raise MeasureError("the input never moves, so no delay can be fitted")
    tau = -float(np.sum(errors * slopes) / spread)
    return tau, errors + tau * slopes


def largest(values):
    """Largest magnitude in a set of values."""
    return float(np.max(np.abs(finite_array(values, "values"))))


def to_lsb(volts):
    return np.asarray(volts, dtype=float) / LSB
