"""URBIS encoder reset test in Icarus"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from enc_bench import BenchError, ideal_row, run_tool, write_vectors

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "enc_reset_tb.sv"
RTL = ROOT / "rtl" / "urbis_enc.sv"
PHASES = ("before", "assert", "rise", "fall")


def sample_rows():
    """Every code in turn, then beyond both ends and back to mid-scale."""
    xs = [code + 0.5 for code in range(64)] + [-8.0, 72.0, 31.5]
    return [ideal_row("reset", x) for x in xs]


def build(folder):
    binary = folder / "enc_reset.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(RTL)],
             folder, "iverilog.log")
    if not binary.is_file():
        raise BenchError(f"iverilog wrote no {binary}")
    return binary


def parse_samples(text):
    """Code bits read after each edge, as (phase, time in ns, bits), and the check count."""
    samples = []
    checks = None
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word in PHASES:
            match = re.fullmatch(r"(\w+) (\d+) ([01xzXZ]{6})", line.strip())
            if not match:
                raise BenchError(f"garbled test line: {line!r}")
            samples.append((match.group(1), int(match.group(2)), match.group(3).lower()))
        elif word == "end":
            match = re.fullmatch(r"end (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled test line: {line!r}")
            checks = int(match.group(1))
    if checks is None:
        raise BenchError(f"the test never ended, {len(samples)} samples read")
    return samples, checks


def checked_samples(samples, checks):
    """Samples from the assertion of reset on, which must follow the samples before it."""
    phases = [phase for phase, _, _ in samples]
    if phases.count("assert") != 1:
        raise BenchError(f"reset asserted {phases.count('assert')} times, once expected")
    start = phases.index("assert")
    if "before" in phases[start:]:
        raise BenchError("a sample before reset was read after its assertion")
    checked = samples[start:]
    if len(checked) != checks:
        raise BenchError(f"{len(checked)} samples read, {checks} checked by the test")
    if len(checked) < 2:
        raise BenchError("no clock edge was read after reset")
    return checked


def unknown_bits(samples):
    return sum(bits.count("x") + bits.count("z") for _, _, bits in samples)


def unknown_before_reset(samples):
    """Unknown bits before reset. The code must start unknown, or the test could not see one."""
    before = [sample for sample in samples if sample[0] == "before"]
    if unknown_bits(before) == 0:
        raise BenchError("no unknown code bit before reset, so the test cannot detect one")
    return unknown_bits(before), len(before)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "enc_reset"))
    folder.mkdir(parents=True, exist_ok=True)

    rows = sample_rows()
    vectors = folder / "vectors.hex"
    write_vectors(rows, vectors)
    print(f"enc_reset: {len(rows)} samples written to {vectors}", flush=True)

    print("enc_reset: building with iverilog", flush=True)
    binary = build(folder)

    print("enc_reset: running vvp", flush=True)
    output = run_tool(["vvp", "-n", str(binary), f"+vectors={vectors}", f"+count={len(rows)}"],
                      folder, "vvp.log")
    samples, checks = parse_samples(output)
    checked = checked_samples(samples, checks)

    unknown, before = unknown_before_reset(samples)
    print(f"enc_reset: {unknown} unknown bits in {before} samples before reset", flush=True)

    for phase, time, bits in checked:
        if "x" in bits or "z" in bits:
            print(f"  {phase} at {time} ns: code {bits}")
    print(f"enc_reset: {len(checked)} samples checked from reset at {checked[0][1]} ns "
          f"to {checked[-1][1]} ns", flush=True)
    print(f"unknown_outputs = {unknown_bits(checked)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"enc_reset: {error}", file=sys.stderr)
        sys.exit(1)
