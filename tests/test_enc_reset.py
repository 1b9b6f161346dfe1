"""Encoder reset test parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from enc_bench import BenchError
from enc_reset import checked_samples, parse_samples, unknown_before_reset, unknown_bits

OUTPUT = """before 26 xxxxxx
before 51 xxxxxx
assert 56 000000
fall 76 000000
rise 101 0x0z00
fall 126 010110
end 4
benches/enc_reset_tb.sv:74: $finish called at 135000 (1ps)
"""


def test_parse_known_answer():
    samples, checks = parse_samples(OUTPUT)
    assert checks == 4
    assert samples[0] == ("before", 26, "xxxxxx")
    assert samples[4] == ("rise", 101, "0x0z00")
    assert len(samples) == 6


def test_unknown_bits_counted_after_reset_only():
    samples, checks = parse_samples(OUTPUT)
    checked = checked_samples(samples, checks)
    assert [phase for phase, _, _ in checked] == ["assert", "fall", "rise", "fall"]
    assert unknown_bits(checked) == 2
    assert unknown_bits(samples) == 14


@pytest.mark.parametrize("text", [
    OUTPUT.replace("end 4\n", ""),
    OUTPUT.replace("0x0z00", "0x0z0"),
    OUTPUT.replace("fall 126", "fall 1.26"),
    OUTPUT.replace("end 4", "end four"),
    "",
])
def test_parse_rejects_bad_output(text):
    with pytest.raises(BenchError):
        checked_samples(*parse_samples(text))


@pytest.mark.parametrize("text", [
    OUTPUT.replace("end 4", "end 5"),
    OUTPUT.replace("assert 56", "rise 56"),
    OUTPUT.replace("fall 76", "assert 76"),
    OUTPUT.replace("fall 126", "before 126"),
    "assert 56 000000\nend 1\n",
])
def test_checked_samples_reject_bad_order_or_count(text):
    samples, checks = parse_samples(text)
    with pytest.raises(BenchError):
        checked_samples(samples, checks)


def test_code_must_start_unknown():
    samples, _ = parse_samples(OUTPUT)
    assert unknown_before_reset(samples) == (12, 2)
    samples, _ = parse_samples(OUTPUT.replace("before 26 xxxxxx", "before 26 000000")
                               .replace("before 51 xxxxxx", "before 51 000000"))
    with pytest.raises(BenchError):
        unknown_before_reset(samples)
    with pytest.raises(BenchError):
        unknown_before_reset(samples[2:])
