"""The bounded search on stub predicates."""

import math

import pytest

from errorguard.characterise.search import search

FLOOR, CEILING, STEPS = 0.30, 3.30, 8
STEP = (CEILING - FLOOR) / 2 ** STEPS


def above(threshold, calls=None):
    def works(x):
        if calls is not None:
            calls.append(x)
        return x >= threshold
    return works


def below(threshold):
    return lambda x: x <= threshold


def test_never_failing_is_a_bound_at_the_floor():
    result = search(lambda x: True, FLOOR, CEILING, STEPS, unit="V")
    assert (result.bound, result.value, result.calls) == ("works", FLOOR, 2)
    assert str(result) == "works down to the floor, 0.300 V (a bound)"


def test_always_failing_is_a_bound_at_the_ceiling():
    result = search(lambda x: False, FLOOR, CEILING, STEPS, unit="V")
    assert (result.bound, result.value, result.calls) == ("fails", CEILING, 2)
    assert str(result) == "fails up to the ceiling, 3.300 V (a bound)"


def test_bounds_swap_ends_when_working_below():
    works = search(lambda x: True, FLOOR, CEILING, STEPS, works_above=False)
    fails = search(lambda x: False, FLOOR, CEILING, STEPS, works_above=False)
    assert (works.bound, works.value) == ("works", CEILING)
    assert (fails.bound, fails.value) == ("fails", FLOOR)
    assert str(works) == "works up to the ceiling, 3.300 (a bound)"


def test_threshold_found_within_one_step_working_above():
    result = search(above(0.7313), FLOOR, CEILING, STEPS, unit="V")
    assert result.bound is None and not result.out_of_steps
    assert 0.7313 <= result.value <= 0.7313 + STEP
    assert result.failing < 0.7313 <= result.working == result.value
    assert result.working - result.failing == pytest.approx(STEP)
    assert result.calls == 2 + STEPS
    assert str(result) == "0.734 V (between 0.722 and 0.734)"


def test_threshold_found_within_one_step_working_below():
    result = search(below(0.7313), FLOOR, CEILING, STEPS, works_above=False)
    assert result.bound is None and result.calls == 2 + STEPS
    assert 0.7313 - STEP <= result.value <= 0.7313
    assert result.working == result.value <= 0.7313 < result.failing
    assert result.failing - result.working == pytest.approx(STEP)


def test_both_ends_are_tried_first():
    calls = []
    search(above(0.7313, calls), FLOOR, CEILING, STEPS)
    assert calls[:2] == [FLOOR, CEILING]
    assert len(calls) == 2 + STEPS


def test_too_fine_a_resolution_runs_out_of_steps():
    result = search(above(0.7313), FLOOR, CEILING, STEPS, resolution=0.001, unit="V")
    assert result.out_of_steps
    assert "out of steps" in str(result)
    assert not search(above(0.7313), FLOOR, CEILING, STEPS, resolution=STEP).out_of_steps


def test_threshold_at_the_floor_is_a_bound():
    result = search(above(FLOOR), FLOOR, CEILING, STEPS)
    assert (result.bound, result.value) == ("works", FLOOR)


def test_threshold_one_step_above_the_floor_is_found_there():
    result = search(above(FLOOR + STEP), FLOOR, CEILING, STEPS)
    assert result.bound is None
    assert (result.failing, result.working) == (FLOOR, FLOOR + STEP)


def test_threshold_at_the_ceiling_is_found_there():
    result = search(above(CEILING), FLOOR, CEILING, STEPS)
    assert result.bound is None
    assert result.value == CEILING


@pytest.mark.parametrize("arguments", [
    (0.7, 0.7, 8), (3.3, 0.3, 8), (0.3, 3.3, 0), (0.3, 3.3, 2.5), (0.3, 3.3, True),
    (math.nan, 3.3, 8), (0.3, math.inf, 8), (0.3, "3.3", 8)])
def test_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        search(lambda x: True, *arguments)


@pytest.mark.parametrize("resolution", [0.0, -0.01, math.nan])
def test_bad_resolution_raises(resolution):
    with pytest.raises(ValueError):
        search(lambda x: True, FLOOR, CEILING, STEPS, resolution=resolution)


def test_ends_against_the_working_side_raise():
    with pytest.raises(ValueError):
        search(below(0.7313), FLOOR, CEILING, STEPS, works_above=True)


def test_undecided_verdict_raises():
    with pytest.raises(TypeError):
        search(lambda x: None, FLOOR, CEILING, STEPS)
