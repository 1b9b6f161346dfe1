"""Encoder bench vectors and parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from enc_bench import (BenchError, Row, compare, expected_codes, ideal_row, pack, parse_cycles,
                       vector_rows)

IN_RESET = Row("x", (0,) * 7, (0,) * 16, reset=True)


def test_pack_bit_order():
    row = Row("x", (1, 1, 1, 0, 0, 0, 0), (1,) + (0,) * 14 + (1,), reset=True)
    assert pack(row) == "878001"
    assert pack(Row("x", (0,) * 6 + (1,), (0, 1) + (0,) * 14)) == "400002"


def test_expected_codes_through_reset():
    rows = [IN_RESET, IN_RESET, ideal_row("a", 20.5), ideal_row("b", 45.5), ideal_row("c", 3.5)]
    assert expected_codes(rows) == [("reset", 0), ("reset", 0), ("reset", 0), ("a", 20),
                                    ("b", 45)]


def test_expected_codes_after_mid_run_reset():
    rows = [IN_RESET, ideal_row("a", 20.5), ideal_row("b", 45.5), IN_RESET, ideal_row("c", 3.5),
            ideal_row("d", 60.5), ideal_row("e", 0.5)]
    codes = [code for _, code in expected_codes(rows)]
    assert codes == [0, 0, 20, 0, 0, 3, 60]


def test_expected_codes_need_reset_first():
    with pytest.raises(BenchError):
        expected_codes([ideal_row("a", 20.5), IN_RESET])


def test_vectors_cover_the_range():
    rows = vector_rows()
    codes = [code for _, code in expected_codes(rows)]
    assert len(rows) >= 1000
    assert rows[0].reset
    assert set(codes) == set(range(64))
    sweep = [code for group, code in expected_codes(rows) if group == "sweep"]
    assert sweep == [code for code in range(64) for _ in range(4)]
    assert rows == vector_rows()


def test_parse_cycles_known_answer():
    text = "cycle 0 0 0\ncycle 1 17 17\n- enc_tb.sv:70: Verilog $finish\ncycle 2 63 62\nend 3\n"
    assert parse_cycles(text, 3) == [(0, 0), (17, 17), (63, 62)]


@pytest.mark.parametrize("text", [
    "cycle 0 0 0\ncycle 1 17\nend 2\n",
    "cycle 0 0 0\ncycle 1 17 x\nend 2\n",
    "cycle 0 0 0\ncycle 2 17 17\nend 2\n",
    "cycle 0 0 0\ncycle 1 17 17\n",
    "cycle 0 0 0\ncycle 1 17 17\nend 3\n",
    "cycle 0 0 0\ncycle 1 17 17\nend two\n",
    "",
])
def test_parse_cycles_rejects_bad_output(text):
    with pytest.raises(BenchError):
        parse_cycles(text, 2)


def test_compare_finds_late_and_changing_codes():
    expected = [("reset", 0), ("a", 5), ("b", 9), ("c", 12)]
    observed = [(0, 0), (5, 5), (5, 9), (12, 11)]
    assert compare(expected, observed) == [(2, "b", 9, 5, 9), (3, "c", 12, 12, 11)]
    assert compare(expected, [(0, 0), (5, 5), (9, 9), (12, 12)]) == []


def test_compare_needs_every_cycle():
    with pytest.raises(BenchError):
        compare([("a", 1), ("b", 2)], [(1, 1)])
