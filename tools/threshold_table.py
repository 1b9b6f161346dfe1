"""Coarse-threshold sweep table for the README"""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
THRESHOLDS = range(1, 8)
CHANGE = re.compile(r"^transition at [-\d.]+ LSB \(([-+\d.]+) from the threshold\): code (\d+) to (\d+)")


def cell(log):
    """Code changes of one sweep, in LSB from the threshold, a falling one marked."""
    if not log.is_file():
        return "not run"
    lines = log.read_text().splitlines()
    if not any(line.startswith("falling_steps = ") for line in lines):
        return "no figure"
    changes = []
    for line in lines:
        match = CHANGE.match(line)
        if match:
            offset, below, above = match.group(1), int(match.group(2)), int(match.group(3))
            changes.append(f"{float(offset):+.3f}" + (" falls" if above < below else ""))
    return ", ".join(changes) if changes else "none"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/threshold") / "spec" / "adc_threshold"
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing")
    print("| threshold (LSB) | " + " | ".join(CORNERS) + " |")
    print("| --- |" + " --- |" * len(CORNERS))
    for threshold in THRESHOLDS:
        cells = [cell(folder / f"{corner}_threshold_{threshold}" / "command.log") for corner in CORNERS]
        print(f"| {8 * threshold} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
