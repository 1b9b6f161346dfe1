#!/usr/bin/env python3
"""Encoder co-simulation smoke test."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "enc_cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "urbis_enc_cosim.so"

# Inputs of the deck's stimulus, in LSB from the bottom of the range
INPUTS_LSB = [0.5, 7.5, 9.5, 23.5, 39.5, 47.25, 56.5, 63.5]


def run_deck():
    result = subprocess.run(["ngspice", "-b", str(DECK.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise AssertionError(f"ngspice failed on {DECK.name}:\n{log}")
    return dict(re.findall(r"^(code_\w+) = (-?\d+)\s*$", log, re.MULTILINE))


def test_enc_cosim():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, run make cosim first"

    print(f"running {DECK.name}", flush=True)
    codes = run_deck()

    # check the reset code
    assert codes.get("code_reset") == "0", f"code after reset: {codes.get('code_reset')}"

    # check one code per conversion
    for index, x in enumerate(INPUTS_LSB):
        name = f"code_{index}"
        expected = math.floor(x)
        assert name in codes, f"{name} not printed"
        print(f"{x:6.2f} LSB: code {codes[name]}, expected {expected}", flush=True)
        assert int(codes[name]) == expected, f"{name} = {codes[name]}, expected {expected}"


if __name__ == "__main__":
    try:
        test_enc_cosim()
    except AssertionError as error:
        print(f"FAIL: {error}")
        sys.exit(1)
    print("PASS")
