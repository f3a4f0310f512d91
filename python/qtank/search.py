# ============================================================================
#  search.py             bisection over integer codes
# ============================================================================

import math
import numbers

import numpy as np


class SearchError(ValueError):
    pass


def _range(low, high):
    for name, value in (("low", low), ("high", high)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise SearchError(f"{name} must be an integer, not {value!r}")
    if low > high:
        raise SearchError(f"empty range: low {low} is above high {high}")
    return int(low), int(high)


class _Cached:
    def __init__(self, function):
        self.function = function
        self.values = {}

    def __call__(self, code):
        if code not in self.values:
            self.values[code] = self.function(code)
        return self.values[code]


def _boolean(predicate):
    cached = _Cached(predicate)

    def holds(code):
        answer = cached(code)
        if not isinstance(answer, (bool, np.bool_)):
            raise SearchError(f"the predicate gave {answer!r} at code {code}, not a bool")
        return bool(answer)
    return holds


def lowest_true(predicate, low, high):
    """Lowest code in [low, high] where a monotone predicate holds.

    Returns high + 1 when it holds nowhere. Every code is tried at most
    once, and at most ceil(log2(n)) + 1 codes are tried for n codes.
    """
    low, high = _range(low, high)
    holds = _boolean(predicate)

    # high + 1 stands for "true beyond the range"
    bottom, top = low, high + 1
    while bottom < top:
        middle = (bottom + top) // 2
        if holds(middle):
            top = middle
        else:
            bottom = middle + 1
    return bottom


def highest_true(predicate, low, high, limit):
    """Highest code in [low, high] where a predicate that holds up to some
    code and fails above it still holds.

    Returns low - 1 when it holds nowhere. The bracket halves with every
    try, and the search stops when it holds one code. A range that needs
    more than limit tries raises, so a caller sizes limit as
    ceil(log2(n + 1)) for n codes.
    """
    low, high = _range(low, high)
    holds = _boolean(predicate)

    # low - 1 stands for "false everywhere"
    bottom, top = low - 1, high
    tries = 0
    while bottom < top:
        if tries == limit:
            raise SearchError(f"no edge within {limit} tries, still between codes {bottom} and {top}")
        tries += 1
        middle = (bottom + top + 1) // 2
        if holds(middle):
            bottom = middle
        else:
            top = middle - 1
    return bottom


def nearest_zero(function, low, high):
    """Code in [low, high] whose value of a monotone function is nearest zero.

    The direction is taken from the two ends. Returns (code, value), the
    lower code on a tie.
    """
    low, high = _range(low, high)
    cached = _Cached(function)

    def value(code):
        result = cached(code)
        try:
            number = float(result)
        except (TypeError, ValueError):
            raise SearchError(f"the function gave {result!r} at code {code}") from None
        if not math.isfinite(number):
            raise SearchError(f"the function gave {number} at code {code}")
        return number

    if low == high:
        return low, value(low)
    first, last = value(low), value(high)
    if first == last:
        raise SearchError(f"the function is flat at {first:.6g} from code {low} to {high}")
    rising = last > first

    # first code at or past zero in the direction of travel
    crossing = lowest_true(
        lambda code: value(code) >= 0.0 if rising else value(code) <= 0.0, low, high)
    candidates = [code for code in (crossing - 1, crossing) if low <= code <= high]
    code = min(candidates, key=lambda code: (abs(value(code)), code))
    return code, value(code)
