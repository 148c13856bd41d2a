import math
from dataclasses import dataclass


class BisectError(Exception):
    pass


@dataclass(frozen=True)
class Bisection:
    value: float          # x where the function meets the target, by linear interpolation in the bracket
    low: float            # the last bracket
    high: float
    evaluations: int      # calls of the function, the two ends included


def _evaluate(function, x):
    y = function(x)
    if not isinstance(y, (int, float)) or not math.isfinite(y):
        raise BisectError(f"the function gave {y!r} at {x:g}")
    return float(y)


def bisect(function, target, low, high, steps, tolerance):
    """x in [low, high] with function(x) == target, for a function that rises over the bracket.

    Each evaluation counts against steps, the two ends included. The search fails when the target
    lies outside function(low) and function(high), and when steps evaluations leave the bracket
    wider than tolerance.
    """
    # LIMITS
    if not all(math.isfinite(v) for v in (target, low, high, tolerance)):
        raise BisectError(f"target {target!r}, bracket {low!r} to {high!r}, tolerance {tolerance!r}: "
                          "all must be finite numbers")
    if not low < high:
        raise BisectError(f"bracket {low:g} to {high:g}: low must be below high")
    if tolerance <= 0:
        raise BisectError(f"tolerance {tolerance:g} must be above 0")
    if not isinstance(steps, int) or steps < 2:
        raise BisectError(f"steps {steps!r}: the two ends alone take 2 evaluations")

    # ENDS
    y_low = _evaluate(function, low)
    y_high = _evaluate(function, high)
    evaluations = 2
    if y_low > y_high:
        raise BisectError(f"the function falls from {y_low:g} at {low:g} to {y_high:g} at {high:g}, "
                          "a rising one is needed")
    if target < y_low:
        raise BisectError(f"target {target:g} lies below the function's {y_low:g} at the low end {low:g}")
    if target > y_high:
        raise BisectError(f"target {target:g} lies above the function's {y_high:g} at the high end {high:g}")

    # HALVING
    while high - low > tolerance:
        if evaluations >= steps:
            raise BisectError(f"{steps} evaluations leave the bracket {low:g} to {high:g} "
                              f"({high - low:g}) wider than the tolerance {tolerance:g}")
        middle = (low + high) / 2
        y_middle = _evaluate(function, middle)
        evaluations += 1
        if y_middle < target:
            low, y_low = middle, y_middle
        else:
            high, y_high = middle, y_middle

    # INTERPOLATION
    if y_high == y_low:
        value = (low + high) / 2
    else:
        value = low + (target - y_low) * (high - low) / (y_high - y_low)
    return Bisection(value=value, low=low, high=high, evaluations=evaluations)
