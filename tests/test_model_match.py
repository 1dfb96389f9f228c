import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402
import model_match  # noqa: E402

PLANNED = [8.25, 383.5, 384.0, 1015.25]


# PLANNED INPUTS

def deck_levels():
    with open(os.path.join(ROOT, "bench", "model_match.sp")) as handle:
        text = handle.read()
    levels = [float(value) for value in re.findall(r"\{vcm-vref\+([0-9.]+)\*vref/512\}", text)]
    return [level for index, level in enumerate(levels) if index == 0 or level != levels[index - 1]]


def test_deck_holds_the_planned_inputs_in_order():
    assert deck_levels() == model_match.INPUTS


def test_pairs_sit_a_quarter_lsb_either_side_of_each_edge():
    for edge, (below, above) in model_match.TRANSITIONS.items():
        lower_edge = edge - 0.25
        assert model_match.INPUTS[below] == pytest.approx(lower_edge - 0.25)
        assert model_match.INPUTS[above] == pytest.approx(lower_edge + 0.25)
        assert math.floor(model_match.INPUTS[below] + 0.25) == edge - 1
        assert math.floor(model_match.INPUTS[above] + 0.25) == edge


def test_planned_inputs_are_further_apart_than_the_tolerance_allows():
    spacing = min(b - a for a, b in zip(model_match.INPUTS, model_match.INPUTS[1:]))
    assert spacing > 2 * model_match.TOLERANCE


# MATCHING

def test_each_input_goes_to_its_planned_place():
    found = [(8.26, 9), (383.46, 383), (384.04, 384), (1015.2, 1015)]
    inputs, codes = model_match.match_inputs(found, PLANNED)
    assert codes == [9, 383, 384, 1015]
    assert inputs == [8.26, 383.46, 384.04, 1015.2]


def test_matching_does_not_depend_on_the_order_found():
    found = [(1015.2, 1015), (384.04, 384), (8.26, 9), (383.46, 383)]
    assert model_match.match_inputs(found, PLANNED)[1] == [9, 383, 384, 1015]


def test_close_pair_is_not_swapped():
    inputs, codes = model_match.match_inputs([(383.59, 1), (383.91, 2), (8.25, 3), (1015.25, 4)], PLANNED)
    assert codes == [3, 1, 2, 4]


def test_unplanned_input_fails():
    found = [(8.25, 9), (383.5, 383), (384.0, 384), (1015.25, 1015), (383.75, 383)]
    with pytest.raises(model.BenchError, match="no planned input"):
        model_match.match_inputs(found, PLANNED)


def test_input_just_outside_the_tolerance_fails():
    with pytest.raises(model.BenchError, match="no planned input"):
        model_match.match_inputs([(8.25 + 0.11, 9)], PLANNED)


def test_missing_input_fails():
    with pytest.raises(model.BenchError, match="384.0"):
        model_match.match_inputs([(8.25, 9), (383.5, 383), (1015.25, 1015)], PLANNED)
    with pytest.raises(model.BenchError):
        model_match.match_inputs([], PLANNED)


def test_input_converted_twice_fails():
    found = [(8.25, 9), (383.5, 383), (384.0, 384), (1015.25, 1015), (1015.26, 1015)]
    with pytest.raises(model.BenchError, match="twice"):
        model_match.match_inputs(found, PLANNED)


def test_garbled_input_fails():
    with pytest.raises(model.BenchError):
        model_match.match_inputs([(float("nan"), 9), (383.5, 383), (384.0, 384), (1015.25, 1015)], PLANNED)


# WORST DIFFERENCE

def test_worst_difference_known_answer():
    assert model_match.worst_difference([9, 384, 640], [9, 383, 640]) == 1
    assert model_match.worst_difference([9, 384, 640], [9, 384, 640]) == 0


def test_worst_difference_in_either_order_and_sign():
    assert model_match.worst_difference([10, 20, 30], [12, 20, 31]) == 2
    assert model_match.worst_difference([10, 20, 30], [11, 20, 32]) == 2
    assert model_match.worst_difference([12, 20, 31], [10, 20, 30]) == 2
    assert model_match.worst_difference([10, 20, 30], [10, 17, 30]) == 3


def test_worst_difference_refuses_missing_codes():
    with pytest.raises(model.BenchError):
        model_match.worst_difference([1, 2], [1])
    with pytest.raises(model.BenchError):
        model_match.worst_difference([], [])
    with pytest.raises(model.BenchError):
        model_match.worst_difference([1, None], [1, 2])


# NOISE

def test_noise_terms_are_zeroed_and_the_rest_kept():
    parameters = {"c1": 1.0e-12, "noise_sample": 7e-5, "noise_residue": 3e-5, "offset_odd": -2e-3}
    written = model_match.noiseless(parameters)
    assert written == {"c1": 1.0e-12, "noise_sample": 0.0, "noise_residue": 0.0, "offset_odd": -2e-3}
    assert parameters["noise_sample"] == 7e-5


def test_missing_noise_term_fails():
    with pytest.raises(model.BenchError, match="noise_residue"):
        model_match.noiseless({"c1": 1.0e-12, "noise_sample": 7e-5})


def test_unknown_noise_term_fails():
    with pytest.raises(model.BenchError, match="noise_rms"):
        model_match.noiseless({"noise_rms": 8e-5, "noise_sample": 7e-5, "noise_residue": 3e-5})
