"""URBIS error-and-noise model"""

import numpy as np

CODES = 64
COARSE_BITS = 7
FINE_BITS = 16
AMPLIFIERS = 4
SEGMENT_LSB = 4
FINE_WINDOW = 12


def level_lsb(m):
    """Residue reference level m, in LSB from the bottom of the range."""
    return SEGMENT_LSB * m + 2


def coarse_thresholds_lsb():
    """Coarse thresholds T1 to T7."""
    return 8.0 * np.arange(1, COARSE_BITS + 1)


def levels_in_use(coarse_code):
    """Level of each amplifier for coarse code c: levels 2c-1 to 2c+2, amplifier m mod 4."""
    levels = np.empty(AMPLIFIERS, dtype=int)
    for m in range(2 * coarse_code - 1, 2 * coarse_code + 3):
        levels[m % AMPLIFIERS] = m
    return levels


def ideal_thermometers(x_lsb):
    """Coarse bits T1..T7 and fine bits Q0..Q15 of an ideal converter for input x (LSB)."""
    coarse = (x_lsb > coarse_thresholds_lsb()).astype(int)
    levels = levels_in_use(int(coarse.sum()))
    fine = np.empty(FINE_BITS, dtype=int)
    for position in range(FINE_BITS):
        amplifier, step = divmod(position, SEGMENT_LSB)
        below = level_lsb(levels[amplifier])
        above = level_lsb(levels[(amplifier + 1) % AMPLIFIERS])
        # interpolated residue, (4-j)/4 of one amplifier and j/4 of the next
        residue = ((SEGMENT_LSB - step) * (x_lsb - below) + step * (x_lsb - above)) / SEGMENT_LSB
        fine[position] = int(residue > 0)
    return coarse, fine


def decode(coarse, fine):
    """Output code from the coarse and fine thermometers, as the encoder forms it."""
    coarse = np.asarray(coarse, dtype=int)
    fine = np.asarray(fine, dtype=int)
    if coarse.shape != (COARSE_BITS,) or fine.shape != (FINE_BITS,):
        raise ValueError("decode takes 7 coarse and 16 fine bits")
    coarse_code = int(coarse.sum())

    # rotate the lowest amplifier in use to the front and count outside the wrap
    lowest = (2 * coarse_code - 1) % AMPLIFIERS
    rotated = np.roll(fine, -SEGMENT_LSB * lowest)
    fine_count = int(rotated[:FINE_WINDOW].sum())

    return int(np.clip(8 * coarse_code - 3 + fine_count, 0, CODES - 1))
