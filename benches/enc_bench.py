"""URBIS encoder bench against the model"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from urbis.model import decode, ideal_thermometers

TESTBENCH = ROOT / "benches" / "enc_tb.sv"
RTL = ROOT / "rtl" / "urbis_enc.sv"
SEED = 20
RANDOM_PAIRS = 512
SHOWN_FAILURES = 20
BUILD_JOBS = 2


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """One clock cycle of stimulus: a coarse and a fine thermometer, or reset asserted."""
    group: str
    coarse: tuple
    fine: tuple
    reset: bool = False


def bits(value, width):
    return tuple((value >> index) & 1 for index in range(width))


def word(row_bits):
    return sum(bit << index for index, bit in enumerate(row_bits))


def pack(row):
    """Hex word of one row: reset in bit 23, T1..T7 in bits 16 to 22, Q0..Q15 in bits 0 to 15."""
    return f"{int(row.reset) << 23 | word(row.coarse) << 16 | word(row.fine):06x}"


def ideal_row(group, x_lsb, reset=False):
    coarse, fine = ideal_thermometers(x_lsb)
    return Row(group, tuple(int(bit) for bit in coarse), tuple(int(bit) for bit in fine), reset)


def flipped(row_bits, positions):
    return tuple(bit ^ (index in positions) for index, bit in enumerate(row_bits))


def vector_rows():
    """Every stimulus cycle of the bench, in the order it is driven."""
    rng = np.random.default_rng(SEED)
    centres = [code + 0.5 for code in range(64)]
    rows = []

    # start in reset with a full-scale sample on the inputs
    rows += [ideal_row("start", 63.5, reset=True) for _ in range(3)]

    # sweep the range in quarter-LSB steps
    rows += [ideal_row("sweep", (step + 0.5) / 4) for step in range(256)]

    # every coarse code against the fine thermometer of every code
    cross = []
    for x in centres:
        _, fine = ideal_thermometers(x)
        for coarse_code in range(8):
            coarse = tuple(int(index < coarse_code) for index in range(7))
            cross.append(Row("coarse_code", coarse, tuple(int(bit) for bit in fine)))
    rows += [cross[index] for index in rng.permutation(len(cross))]

    # one fine bubble at every position of every code, then two or three at random
    bubbles = []
    for x in centres:
        row = ideal_row("fine_bubble", x)
        bubbles += [Row("fine_bubble", row.coarse, flipped(row.fine, {position}))
                    for position in range(16)]
    for _ in range(256):
        row = ideal_row("fine_bubble", rng.choice(centres))
        positions = set(rng.choice(16, size=rng.integers(2, 4), replace=False).tolist())
        bubbles.append(Row("fine_bubble", row.coarse, flipped(row.fine, positions)))
    rows += [bubbles[index] for index in rng.permutation(len(bubbles))]

    # one coarse bubble at every threshold of every code
    bubbles = []
    for x in centres:
        row = ideal_row("coarse_bubble", x)
        bubbles += [Row("coarse_bubble", flipped(row.coarse, {index}), row.fine)
                    for index in range(7)]
    rows += [bubbles[index] for index in rng.permutation(len(bubbles))]

    # over-range to 1.5 times full scale, alternating ends
    for step in range(64):
        rows.append(ideal_row("over_range", -0.5 * step - 0.25))
        rows.append(ideal_row("over_range", 64.25 + 0.5 * step))

    # reset for three cycles and for one, in mid-run
    inputs = [37.5, 50.5, 21.5, 44.5, 29.5, 58.5]
    rows += [ideal_row("reset", x) for x in inputs]
    rows += [ideal_row("reset", 61.5, reset=True) for _ in range(3)]
    rows += [ideal_row("reset", x) for x in reversed(inputs)]
    rows.append(ideal_row("reset", 61.5, reset=True))
    rows += [ideal_row("reset", x) for x in inputs]

    # random pairs of any bits
    for _ in range(RANDOM_PAIRS):
        rows.append(Row("random", bits(int(rng.integers(0, 1 << 7)), 7),
                        bits(int(rng.integers(0, 1 << 16)), 16)))

    # Hold the last sample one more cycle, because its code appears a cycle later.
    rows.append(Row("flush", rows[-1].coarse, rows[-1].fine))
    return rows


def expected_codes(rows):
    """Code that must stand after the rising edge of each cycle, with the group it checks.

    Cycle k shows the sample of cycle k-1. It shows 0 while reset is asserted and on the first
    rising edge after release, because both registers were cleared.
    """
    if not rows or not rows[0].reset:
        raise BenchError("the vectors must start in reset, the code before it is not defined")
    expected = []
    for cycle, row in enumerate(rows):
        if row.reset or rows[cycle - 1].reset:
            expected.append(("reset", 0))
        else:
            sample = rows[cycle - 1]
            expected.append((sample.group, decode(sample.coarse, sample.fine)))
    return expected


def write_vectors(rows, path):
    path.write_text("".join(pack(row) + "\n" for row in rows))


def run_tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{log}")
    return result.stdout


def build(folder):
    """Verilate the testbench and the encoder into one binary."""
    objects = folder / "obj_dir"
    run_tool(["verilator", "--binary", "-Wall", "-j", str(BUILD_JOBS), "--top-module", "enc_tb",
              "--Mdir", str(objects), "-o", "enc_tb", str(TESTBENCH), str(RTL)],
             folder, "verilator.log")
    binary = objects / "enc_tb"
    if not binary.is_file():
        raise BenchError(f"verilator built no {binary}")
    return binary


def parse_cycles(text, count):
    """Codes read after the rising and before the next rising edge, one pair a cycle."""
    observed = []
    ended = None
    for line in text.splitlines():
        if line.startswith("cycle"):
            match = re.fullmatch(r"cycle (\d+) (\d+) (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled bench line: {line!r}")
            cycle, rise, fall = map(int, match.groups())
            if cycle != len(observed):
                raise BenchError(f"cycle {cycle} where cycle {len(observed)} was due")
            observed.append((rise, fall))
        elif line.startswith("end"):
            match = re.fullmatch(r"end (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled bench line: {line!r}")
            ended = int(match.group(1))
    if ended is None:
        raise BenchError(f"the bench never ended, {len(observed)} of {count} cycles read")
    if ended != count or len(observed) != count:
        raise BenchError(f"{len(observed)} cycles read and {ended} run, {count} written")
    return observed


def compare(expected, observed):
    """Failed cycles as (cycle, group, expected code, code after rising edge, code before next)."""
    if len(expected) != len(observed):
        raise BenchError(f"{len(observed)} cycles read against {len(expected)} expected")
    failures = []
    for cycle, ((group, code), (rise, fall)) in enumerate(zip(expected, observed)):
        if rise != code or fall != code:
            failures.append((cycle, group, code, rise, fall))
    return failures


def group_counts(expected, failures):
    """Cycles and failures of each group, in the order the groups first appear."""
    counts = {}
    for group, _ in expected:
        counts.setdefault(group, [0, 0])[0] += 1
    for _, group, _, _, _ in failures:
        counts[group][1] += 1
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "enc_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    rows = vector_rows()
    expected = expected_codes(rows)
    vectors = folder / "vectors.hex"
    write_vectors(rows, vectors)
    print(f"enc_bench: {len(rows)} cycles written to {vectors}", flush=True)

    print("enc_bench: building with verilator", flush=True)
    binary = build(folder)

    print("enc_bench: running", flush=True)
    output = run_tool([str(binary), f"+vectors={vectors}", f"+count={len(rows)}"],
                      folder, "sim.log")
    observed = parse_cycles(output, len(rows))

    failures = compare(expected, observed)
    for group, (cycles, failed) in group_counts(expected, failures).items():
        print(f"  {group:14s} {cycles:5d} cycles, {failed} failed", flush=True)
    for cycle, group, code, rise, fall in failures[:SHOWN_FAILURES]:
        print(f"  cycle {cycle} ({group}): code {rise} after the rising edge, {fall} before the "
              f"next, expected {code}")
    if len(failures) > SHOWN_FAILURES:
        print(f"  and {len(failures) - SHOWN_FAILURES} more failed cycles")

    print(f"failures = {len(failures)}")
    print(f"vectors_checked = {len(observed)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"enc_bench: {error}", file=sys.stderr)
        sys.exit(1)
