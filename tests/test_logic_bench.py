# ------------------------------------------------------------------------------------------------------------
# test_logic_bench.py   Logic bench figures and the harness's code decoding
# ------------------------------------------------------------------------------------------------------------
import pytest

from cuydel import logic_bench
from model import harness


def codes(position):
    interval, fine = divmod(position, 32)
    units = 32 - fine if interval % 2 else fine
    return (interval + 1) // 2, interval // 2, (1 << units) - 1


def test_decode_every_position():
    for position in range(480):
        assert harness.decode(*codes(position)) == position


def test_decode_known_codes():
    # P = 33: taps 2 and 1, 31 units on the odd side
    assert harness.decode(1, 0, (1 << 31) - 1) == 33
    # a blend of taps 0 and 7 with half the units each lies between them, not at either end
    assert harness.decode(0, 3, (1 << 16) - 1) == 7 * 16


def test_decode_held_in_range():
    assert harness.decode(7, 7, (1 << 32) - 1) == 479
    assert harness.decode(0, 0, 0) == 0


def result(failures=(), **figures):
    return {"checks": 3, "failures": list(failures), "figures": figures}


def test_summary_counts_failures_and_cases():
    results = {"a": result(["x", "y"]), "short_line": result(short_line_flagged=1),
               "reset_outputs": result(reset_unknown_outputs=2)}
    figures = logic_bench.summarise(results, ["a", "short_line", "reset_outputs"])
    assert figures["failures"] == 2
    assert figures["cases"] == 3
    assert figures["short_line_flagged"] == 1
    assert figures["reset_unknown_outputs"] == 2


def test_summary_missing_case_fails():
    figures = logic_bench.summarise({"a": result()}, ["a", "short_line"])
    assert figures["missing"] == ["short_line"]
    assert figures["failures"] == 1
    assert figures["cases"] == 1
    assert figures["short_line_flagged"] == 0
    assert figures["reset_unknown_outputs"] is None


def test_summary_short_line_with_a_failure_is_not_flagged():
    results = {"short_line": result(["designed line flagged"], short_line_flagged=1)}
    assert logic_bench.summarise(results, ["short_line"])["short_line_flagged"] == 0


def test_summary_garbled_result_fails():
    with pytest.raises((KeyError, TypeError)):
        logic_bench.summarise({"a": {"figures": {}}}, ["a"])
