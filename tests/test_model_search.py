"""The threshold search's reading of one staircase of comparator decisions."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import model  # noqa: E402

START = 1.0
STEP = 0.25e-3


def decide(levels_low, count):
    return [index >= levels_low for index in range(count)]


def test_monotonic_switch_gives_the_last_low_level():
    # low at levels 0 to 5, high from level 6: the bracket is level 5
    bracket = model.switching_bracket(decide(6, 17), START, STEP, "test")
    assert bracket == pytest.approx(START + 5 * STEP)


def test_monotonic_switch_moves_with_the_start():
    assert model.switching_bracket(decide(2, 17), START, STEP, "test") == pytest.approx(START + STEP)
    assert model.switching_bracket(decide(9, 17), START, STEP, "test") == pytest.approx(START + 8 * STEP)


def test_band_of_both_decisions_counts_the_low_ones():
    # 0 0 0 0 0 0 1 0 1 0 1 1 ...: eight lows, so the bracket is level 7
    decisions = [False] * 6 + [True, False, True, False] + [True] * 7
    assert model.switching_bracket(decisions, START, STEP, "test") == pytest.approx(START + 7 * STEP)


def test_band_wider_than_the_limit_is_refused():
    # lows and highs alternate from level 2 to level 47, a band of 11.5 mV
    decisions = [False] + [index % 2 == 1 for index in range(47)] + [True]
    with pytest.raises(model.BenchError):
        model.switching_bracket(decisions, START, STEP, "test")


def test_no_switch_inside_the_staircase_gives_none():
    assert model.switching_bracket([False] * 17, START, STEP, "test") is None
    assert model.switching_bracket([True] * 17, START, STEP, "test") is None


def test_high_at_the_first_level_gives_none():
    assert model.switching_bracket([True] + [False] * 4 + [True] * 12, START, STEP, "test") is None


def test_missing_decisions_or_step_fail():
    with pytest.raises(model.BenchError):
        model.switching_bracket([], START, STEP, "test")
    with pytest.raises(model.BenchError):
        model.switching_bracket(decide(3, 17), START, 0.0, "test")
