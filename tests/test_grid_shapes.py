import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "reports"))

from grid_shapes import SHARED_BELOW, change, group


def measuring(changes):
    """measure(corner, representative) over a made-up table of changes; own delays are a label."""
    def measure(name, representative):
        if representative is None:
            return f"own {name}"
        return changes[name][representative]
    return measure


# SHARING A SHAPE
# A corner takes the held shape of least change under 1.5 %, else becomes a shape of its own.
def test_least_change_taken_in_both_orders():
    changes = {"a": {"T": 0.010, "E": 0.004}, "b": {"T": 0.004, "E": 0.010}}
    taken = group(["a", "b"], ["T", "E"], measuring(changes))
    assert taken["a"] == ("E", 0.004, "own a")
    assert taken["b"] == ("T", 0.004, "own b")


@pytest.mark.parametrize("value, representative", [
    (SHARED_BELOW, "a"),
    (SHARED_BELOW + 1e-4, "a"),
    (SHARED_BELOW - 1e-4, "T"),
])
def test_limit(value, representative):
    taken = group(["a"], ["T"], measuring({"a": {"T": value}}))
    assert taken["a"][0] == representative


def test_new_shape_held_for_later_corners():
    changes = {"a": {"T": 0.05}, "b": {"T": 0.05, "a": 0.012}, "c": {"T": 0.03, "a": 0.02}}
    taken = group(["a", "b", "c"], ["T"], measuring(changes))
    assert [taken[n][0] for n in "abc"] == ["a", "a", "c"]
    assert taken["a"][1] == 0.0


def test_no_shape_held():
    taken = group(["a"], [], measuring({"a": {}}))
    assert taken["a"] == ("a", 0.0, "own a")


# CHANGE OF DELAY
# The largest over both edges and every point, by sign-free size, against a hand calculation.
def test_change():
    own = [(100.0, 200.0), (300.0, 400.0)]
    assert change([(101.0, 198.0), (300.0, 406.0)], own) == pytest.approx(0.015)
    assert change([(97.0, 200.0), (300.0, 401.0)], own) == pytest.approx(0.03)
