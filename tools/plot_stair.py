"""Staircase plot for the datasheet"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROW = re.compile(r"^\s*(\d+)\s+([0-9.]+)\s+(\d+)\s+([+-]?\d+)\s*$")


def read_table(path):
    """Input, code and error of every step printed by the staircase bench."""
    rows = [ROW.match(line) for line in Path(path).read_text().splitlines()]
    rows = [match.groups() for match in rows if match]
    if len(rows) != 64:
        raise SystemExit(f"{path}: expected 64 steps, found {len(rows)}")
    inputs = [float(row[1]) for row in rows]
    codes = [int(row[2]) for row in rows]
    errors = [int(row[3]) for row in rows]
    return inputs, codes, errors


def main():
    log, output, label = sys.argv[1], sys.argv[2], sys.argv[3]
    inputs, codes, errors = read_table(log)
    print(f"plotting {len(inputs)} steps from {log}")

    # draw transfer and error
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.step(inputs, codes, where="mid", label="transistors")
    upper.step(inputs, [int(level) for level in inputs], "k:", where="mid", linewidth=0.8,
               label="ideal")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    upper.set_title(f"64-step staircase, {label}")
    lower.bar(inputs, errors, width=0.8)
    lower.set_ylim(-1.5, 1.5)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("input (LSB from the bottom of the range)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
