# ============================================================================
#  test_search.py        bisection over DAC codes
# ============================================================================

import math

import numpy as np
import pytest

from qtank.search import SearchError, highest_true, lowest_true, nearest_zero


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.function(code)


@pytest.mark.parametrize("low, high", [(0, 63), (12, 56), (5, 5), (0, 1), (3, 100)])
def test_lowest_true_finds_every_threshold(low, high):
    limit = math.ceil(math.log2(high - low + 1)) + 1
    for threshold in range(low, high + 2):
        predicate = Counted(lambda code: code >= threshold)
        assert lowest_true(predicate, low, high) == threshold
        assert len(predicate.calls) <= limit
        assert len(set(predicate.calls)) == len(predicate.calls)


def test_lowest_true_accepts_numpy_bools():
    assert lowest_true(lambda code: np.int64(code) > 40, 0, 63) == 41


def test_lowest_true_bad_input_raises():
    with pytest.raises(SearchError, match="empty range"):
        lowest_true(lambda code: True, 10, 9)
    with pytest.raises(SearchError, match="integer"):
        lowest_true(lambda code: True, 0.5, 9)
    with pytest.raises(SearchError, match="not a bool"):
        lowest_true(lambda code: None, 0, 9)


@pytest.mark.parametrize("low, high", [(50, 200), (100, 109), (7, 7), (0, 1)])
def test_highest_true_finds_every_edge(low, high):
    tries = math.ceil(math.log2(high - low + 2))
    for edge in range(low - 1, high + 1):
        predicate = Counted(lambda code: code <= edge)
        assert highest_true(predicate, low, high, tries) == edge
        assert len(predicate.calls) <= tries
        assert all(low <= code <= high for code in predicate.calls)


def test_highest_true_stops_at_its_limit():
    # 151 codes need 8 tries, so 7 must raise and name the bracket left
    predicate = Counted(lambda code: code <= 137)
    with pytest.raises(SearchError, match="within 7 tries"):
        highest_true(predicate, 50, 200, 7)
    assert len(predicate.calls) == 7
    assert highest_true(lambda code: code <= 137, 50, 200, 8) == 137


def test_highest_true_bad_input_raises():
    with pytest.raises(SearchError, match="empty range"):
        highest_true(lambda code: True, 10, 9, 8)
    with pytest.raises(SearchError, match="not a bool"):
        highest_true(lambda code: None, 0, 9, 8)
    with pytest.raises(SearchError, match="integer"):
        highest_true(lambda code: True, 0, 9.5, 8)


@pytest.mark.parametrize("slope", [0.1, -0.1])
@pytest.mark.parametrize("zero", [0.0, 7.3, 25.49, 25.51, 63.0, 70.0, -4.0])
def test_nearest_zero_both_directions(slope, zero):
    function = Counted(lambda code: slope * (code - zero))
    code, value = nearest_zero(function, 0, 63)
    expected = min(max(round(zero), 0), 63)
    assert code == expected
    assert value == pytest.approx(slope * (expected - zero))
    assert len(set(function.calls)) <= math.ceil(math.log2(64)) + 4


def test_nearest_zero_of_a_conductance_curve():
    # net conductance in mS against code, through zero at code 35.74
    conductance = lambda code: 1.2 - 0.03 * code - 0.0001 * code * code
    code, value = nearest_zero(conductance, 0, 63)
    assert code == 36
    assert abs(value) == min(abs(conductance(c)) for c in range(64))


def test_nearest_zero_bad_input_raises():
    with pytest.raises(SearchError, match="empty range"):
        nearest_zero(lambda code: code, 5, 4)
    with pytest.raises(SearchError, match="flat"):
        nearest_zero(lambda code: 1.0, 0, 63)
    with pytest.raises(SearchError, match="gave"):
        nearest_zero(lambda code: float("nan"), 0, 63)
    with pytest.raises(SearchError, match="gave"):
        nearest_zero(lambda code: "high", 0, 63)
