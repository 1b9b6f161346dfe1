"""URBIS 64-step staircase on transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis.conversion import max_code_error, nonmonotonic_steps
from urbis.converter import bench_main, print_codes, signoff_conversions

WARMUP = [31.5, 31.5]
STEPS = [code + 0.5 for code in range(64)]


def main():
    codes, power, cm = signoff_conversions("stair", WARMUP, STEPS)
    print_codes("step", STEPS, codes)
    print(f"max_code_error_lsb = {max_code_error(codes, STEPS):g}")
    print(f"nonmonotonic_steps = {nonmonotonic_steps(codes)}")
    print(f"analog_power_mw = {1e3 * power:.4f}")
    print(f"cm_error_max_mv = {1e3 * max(abs(value) for value in cm):.3f}")


if __name__ == "__main__":
    bench_main("adc_stair", main)
