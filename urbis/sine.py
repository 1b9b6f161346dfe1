"""Continuous-input figures"""

import numpy as np
from scipy.optimize import minimize_scalar

from urbis.conversion import MeasureError, sample

CODES = 64
SEGMENT_LSB = 4
COARSE_SEGMENT_LSB = 8
AMPLIFIERS = 4

# The residue of an amplifier rises as the input rises above its level.
RESIDUE_SIGN = 1.0


def level_lsb(m):
    """Residue reference level m, in LSB from the bottom of the range."""
    return SEGMENT_LSB * m + 2


def sine_lsb(time, amplitude_lsb, frequency, phase):
    """Input in LSB from the bottom of the range at the given times."""
    return CODES / 2 + amplitude_lsb * np.sin(2 * np.pi * frequency * np.asarray(time, dtype=float) + phase)


def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.size < 2 or values.shape != time.shape:
        raise MeasureError("waveform is empty or its length differs from the time axis")
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_in_each_period(edges, period, first, count):
    """The one edge inside each of count periods from period first on."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for index in range(first, first + count):
        inside = edges[(edges >= index * period) & (edges < (index + 1) * period)]
        if inside.size != 1:
            raise MeasureError(f"period {index} has {inside.size} edges where one is expected")
        found.append(float(inside[0]))
    return np.asarray(found)


def fit_instant(codes, instants, input_at, search):
    """Shift of the sampling instants that best fits code + 0.5 to the input, by least squares."""
    codes = np.asarray(codes, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if codes.size == 0 or codes.shape != instants.shape:
        raise MeasureError("codes and sampling instants differ in count or are empty")

    def cost(shift):
        return float(np.sum((codes + 0.5 - input_at(instants + shift)) ** 2))

    # scan coarsely, then refine around the best point
    grid = np.linspace(-search, search, 801)
    best = grid[int(np.argmin([cost(shift) for shift in grid]))]
    step = grid[1] - grid[0]
    refined = minimize_scalar(cost, bounds=(best - step, best + step), method="bounded",
                              options={"xatol": 1e-14})
    return float(refined.x) if refined.fun <= cost(best) else float(best)


def centre_errors(codes, inputs_lsb):
    """Distance of each code's centre from its input, in LSB."""
    codes = np.asarray(codes, dtype=float)
    inputs_lsb = np.asarray(inputs_lsb, dtype=float)
    if codes.size == 0 or codes.shape != inputs_lsb.shape:
        raise MeasureError("codes and inputs differ in count or are empty")
    return np.abs(codes + 0.5 - inputs_lsb)


def levels_in_use(coarse_code):
    """Levels of the four amplifiers for a coarse code, lowest first."""
    if not 0 <= coarse_code <= 7:
        raise MeasureError(f"coarse code {coarse_code} lies outside 0 to 7")
    return list(range(2 * coarse_code - 1, 2 * coarse_code + 3))


def resolved_input(residue_changes, coarse_code):
    """Input at which the residues of adjacent levels cross zero, in LSB.

    Each residue is the change of an amplifier's differential output since its comparators'
    top plates were released, indexed by amplifier. Outside the levels the nearest pair is
    extrapolated, so an input beyond the correction range still reads a figure.
    """
    changes = np.asarray(residue_changes, dtype=float)
    if changes.shape != (AMPLIFIERS,) or not np.all(np.isfinite(changes)):
        raise MeasureError("four finite residues are needed")
    levels = levels_in_use(coarse_code)
    residues = [RESIDUE_SIGN * changes[m % AMPLIFIERS] for m in levels]

    # first pair whose residues change sign, else the end pair nearest the input
    pair = None
    for index in range(len(levels) - 1):
        if residues[index] >= 0 > residues[index + 1]:
            pair = index
            break
    if pair is None:
        pair = len(levels) - 2 if residues[-1] >= 0 else 0
    above, below = residues[pair], residues[pair + 1]
    if above == below:
        raise MeasureError("adjacent residues are equal, so the amplifiers have no gain")
    return level_lsb(levels[pair]) + SEGMENT_LSB * above / (above - below)


def correction_used(resolved_lsb, coarse_code):
    """How far the residue-resolved input lies outside its coarse segment, in LSB."""
    low = COARSE_SEGMENT_LSB * coarse_code if coarse_code > 0 else -np.inf
    high = COARSE_SEGMENT_LSB * (coarse_code + 1) if coarse_code < 7 else np.inf
    return float(max(0.0, low - resolved_lsb, resolved_lsb - high))


def sndr_db(codes, cycles):
    """SNDR of a coherent record: a sine at its known bin fitted, everything else noise."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasureError("a coherent record needs eight samples or more and a bin below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    signal = (weights[1] ** 2 + weights[2] ** 2) / 2
    noise = float(np.mean(residual ** 2))
    if noise <= 1e-20 * signal:
        raise MeasureError("the record has no noise, so its SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


def ideal_codes(inputs_lsb):
    """Codes of an ideal 6-bit quantizer."""
    return np.clip(np.floor(np.asarray(inputs_lsb, dtype=float)), 0, CODES - 1)


def residue_changes_at(waves, released, strobed):
    """Change of each amplifier's differential output from its release to its strobe."""
    time = waves["time"]
    table = []
    for amp in range(AMPLIFIERS):
        differential = waves[f"v(xcore.r{amp}p)"] - waves[f"v(xcore.r{amp}n)"]
        table.append(sample(time, differential, strobed) - sample(time, differential, released))
    return np.column_stack(table)


def coarse_codes_at(waves, at, vdd, bits=7):
    """Coarse code from the thermometer T1 to T7 read at the given times."""
    time = waves["time"]
    levels = np.column_stack([sample(time, waves[f"v(t{c})"], at) for c in range(1, bits + 1)])
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        raise MeasureError("a coarse bit is undecided where it is read")
    return np.sum(levels > vdd / 2, axis=1).astype(int)
