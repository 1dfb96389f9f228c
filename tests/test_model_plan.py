"""The stage plan of the model bench: three inputs whose decisions give every DAC level."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import model  # noqa: E402


def test_decisions_follow_the_ideal_recursion():
    digits, residues = model.decisions(0.3, 0.25, -0.25)
    assert digits == [1, -1, 0]
    assert residues == pytest.approx([0.3, -0.4, 0.2])
    digits, residues = model.decisions(-0.3, 0.25, -0.25)
    assert digits == [-1, 1, 0]
    assert residues == pytest.approx([-0.3, 0.4, -0.2])


@pytest.mark.parametrize("upper, lower", [(0.25, -0.25), (0.27, -0.22), (0.75, -0.25), (0.25, -0.75)])
def test_plan_gives_every_level_in_each_phase(upper, lower):
    inputs, margin = model.plan_inputs(upper, lower)
    plans = [model.decisions(start, upper, lower) for start in inputs]
    assert [digits[0] for digits, _ in plans] == [1, 0, -1]
    for phase in (1, 2):
        assert {digits[phase] for digits, _ in plans} == {1, 0, -1}
    found = min(min(abs(value - upper), abs(value - lower)) for _, residues in plans for value in residues)
    assert found == pytest.approx(margin)
    assert margin > 0.02


def test_nominal_plan_keeps_residues_small_and_far_from_thresholds():
    inputs, margin = model.plan_inputs(0.25, -0.25)
    assert margin >= 0.08
    for start in inputs:
        _, residues = model.decisions(start, 0.25, -0.25)
        assert max(abs(value) for value in residues) <= 0.55


def test_impossible_thresholds_fail():
    with pytest.raises(model.BenchError):
        model.plan_inputs(-0.25, 0.25)
    with pytest.raises(model.BenchError):
        model.plan_inputs(1.2, -0.25)
