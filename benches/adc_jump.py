"""URBIS far-code alternation on transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis.conversion import MeasureError, code_errors, max_code_error
from urbis.converter import signoff_conversions

WARMUP = [31.5, 31.5, 31.5, 31.5]


def jump_inputs():
    """Far codes in turn, then each code beside a coarse threshold against its mirror."""
    inputs = [60.5, 12.5] * 3
    for threshold in range(1, 8):
        for code in (8 * threshold - 1, 8 * threshold):
            inputs += [code + 0.5, 63 - code + 0.5]
    return inputs


def main():
    inputs = jump_inputs()
    codes, power, cm = signoff_conversions("jump", WARMUP, inputs)

    # report every sample
    errors = code_errors(codes, inputs)
    print("sample  input_lsb  code  error_lsb")
    for index, (level, code, error) in enumerate(zip(inputs, codes, errors)):
        print(f"{index:6d}  {level:9.2f}  {code:4d}  {error:+9.0f}")

    print(f"max_code_error_lsb = {max_code_error(codes, inputs):g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"adc_jump: {error}", file=sys.stderr)
        sys.exit(1)
