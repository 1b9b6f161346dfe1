"""URBIS far-code alternation on transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis.conversion import max_code_error
from urbis.converter import bench_main, print_codes, signoff_conversions

WARMUP = [31.5, 31.5]


OVER_RANGE_LSB = 48.0


def jump_inputs():
    """Far codes in turn, the code below each coarse threshold against its mirror above one, then over-range."""
    inputs = [60.5, 12.5] * 2
    for threshold in range(1, 8):
        code = 8 * threshold - 1
        inputs += [code + 0.5, 63 - code + 0.5]

    # 1.5 times full scale each way, each followed by a sample near the other end
    inputs += [32.0 + OVER_RANGE_LSB, 2.5, 32.0 - OVER_RANGE_LSB, 61.5]
    return inputs


def main():
    inputs = jump_inputs()
    codes, _, _ = signoff_conversions("jump", WARMUP, inputs)
    print_codes("sample", inputs, codes)
    print(f"max_code_error_lsb = {max_code_error(codes, inputs):g}")


if __name__ == "__main__":
    bench_main("adc_jump", main)
