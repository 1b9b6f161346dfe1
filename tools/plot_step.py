"""Amplifier step plot for the datasheet"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_step(path):
    """Time and differential output written by the step bench."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0].split() != ["time", "vd"]:
        raise SystemExit(f"{path}: not a step record with columns time and vd")
    data = np.loadtxt(lines[1:], ndmin=2)
    return data[:, 0], data[:, 1]


def main():
    record, output, label = sys.argv[1], sys.argv[2], sys.argv[3]
    time, output_voltage = read_step(record)
    print(f"plotting {time.size} points from {record}")

    # draw both amplify phases from the window's close
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, start, name in ((axes[0], 228e-9, "rising step"), (axes[1], 553e-9, "falling step")):
        inside = (time >= start - 5e-9) & (time <= start + 22e-9)
        axis.plot(1e9 * (time[inside] - start), 1e3 * output_voltage[inside])
        axis.axvline(20, color="k", linestyle=":", linewidth=0.8)
        axis.set_title(name)
        axis.set_xlabel("time from window close (ns)")
    axes[0].set_ylabel("differential output (mV)")
    figure.suptitle(f"residue amplifier full-segment step, {label}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
