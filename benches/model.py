#!/usr/bin/env python3
"""URBIS model bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urbis import blocks, model  # noqa: E402
from urbis.converter import bench_main  # noqa: E402


def main():
    setting = blocks.environment()
    print(f"model at {setting['corner']}: block runs", flush=True)
    parameters = model.Parameters(**blocks.parameters(setting))
    model.write_parameters(parameters, setting["folder"] / "parameters.json")
    for name in model.Parameters.labels():
        print(f"{name} = {getattr(parameters, name):.6g}")
    print("fine_noise_mv and sampling_noise_mv are estimates: .noise for the comparator, kT/C for sampling")

    # run the Monte Carlo
    result = model.figures(parameters, report=lambda text: print(f"model: {text}", flush=True))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench_main("model", main)
