import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from lib import search  # noqa: E402


def exponential(exact, step=0.015, calls=None):
    """f0 in MHz that rises by step per code and is 1.00 MHz at the fractional code exact."""
    def measure(codes):
        if calls is not None:
            calls.append(list(codes))
        return {code: math.exp((code - exact) * math.log1p(step)) for code in codes}
    return measure


@pytest.mark.parametrize("exact, nearest", [(29.3, 29), (29.7, 30), (9.6, 10), (56.2, 56), (0.4, 0), (62.6, 63)])
def test_finds_the_nearest_code(exact, nearest):
    calls = []
    code, found = search.nearest_code(exponential(exact, calls=calls))
    assert code == nearest
    assert sum(len(codes) for codes in calls) <= 4


def test_a_factor_of_two_in_the_step_still_lands():
    # the first pair fixes the slope, so a corner at twice the step per code needs no other guess
    for step in (0.0075, 0.03):
        assert search.nearest_code(exponential(40.45, step=step))[0] == 40


def test_ends_of_the_range():
    assert search.nearest_code(exponential(-5.0))[0] == 0
    assert search.nearest_code(exponential(70.0))[0] == 63


def test_target_is_not_mistaken_for_its_inverse():
    # f0 = 0.97 MHz at code 29 lies below target, so the answer is above 29, never below
    code, _ = search.nearest_code(exponential(31.0))
    assert code == 31


def test_tie_goes_to_either_neighbour_only():
    code, found = search.nearest_code(exponential(20.5))
    assert code in (20, 21)
    assert {20, 21} <= set(found)


def test_falling_f0_fails():
    def falling(codes):
        return {code: 2.0 - code / 63 for code in codes}
    with pytest.raises(search.SearchError, match="does not rise"):
        search.nearest_code(falling)


def test_flat_step_fails():
    def flat(codes):
        return {code: 1.1 if code > 30 else 0.9 for code in codes}
    with pytest.raises(search.SearchError):
        search.nearest_code(flat)


@pytest.mark.parametrize("bad", [None, float("nan"), 0.0, -1.0, float("inf")])
def test_unmeasurable_f0_fails(bad):
    def broken(codes):
        return {code: (bad if code == codes[-1] else 1.0 + code / 100) for code in codes}
    with pytest.raises(search.SearchError, match="not measurable"):
        search.nearest_code(broken)


def test_missing_code_fails():
    def forgetful(codes):
        return {codes[0]: 1.0}
    with pytest.raises(search.SearchError):
        search.nearest_code(forgetful)
