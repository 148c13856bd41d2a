from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace
import threading

import pytest

from egcarry import char
from egcarry.char.capacitance import FO4
from egcarry.corners import corner
from egcarry.spice.run import Runner, RunError

# THE FACTOR
# The corner's FO4 delay over its process's shipped corner's, never under 1.
@pytest.mark.parametrize("delay, shipped, factor", [
    (0.40, 0.025, 16.0),
    (0.025, 0.40, 1.0),
    (0.030, 0.030, 1.0),
])
def test_stretch_factor(delay, shipped, factor):
    assert char.stretch_factor(delay, shipped) == pytest.approx(factor)


@pytest.mark.parametrize("delay, shipped", [(0.0, 0.03), (0.03, -0.01), (float("nan"), 0.03)])
def test_stretch_factor_refuses(delay, shipped):
    with pytest.raises(RunError, match="must be positive"):
        char.stretch_factor(delay, shipped)


# THE STRETCH OF A SETUP
# The FO4 stage is stood in for by a table of delays per corner (ns).
def stand_in(monkeypatch, delays, failing=()):
    asked = []

    def fo4(setup):
        asked.append(setup.corner.name)
        if setup.corner.name in failing:
            return None, "no FO4 here", None, setup.cell.name
        delay = delays[setup.corner.name]
        return FO4(slews={"rise": 1.0, "fall": 1.0}, delays={"rise": delay, "fall": delay}), None, None, "x"
    monkeypatch.setattr(char, "_fo4", fo4)
    return asked


def setup_at(kit, name):
    return SimpleNamespace(kit=kit, corner=corner(name, kit), cell=SimpleNamespace(name="sg13g2_inv_1"))


def test_shipped_corner_not_stretched(kit, monkeypatch):
    asked = stand_in(monkeypatch, {})
    assert char.stretch(setup_at(kit, "slow_nom_125")) == (1.0, {})
    assert asked == []


def test_edge_corner_stretched(kit, monkeypatch):
    monkeypatch.setattr(char, "replace", lambda setup, corner: SimpleNamespace(**{**vars(setup), "corner": corner}))
    asked = stand_in(monkeypatch, {"slow_0.6_-55": 0.48, "slow_nom_125": 0.03})
    factor, figures = char.stretch(setup_at(kit, "slow_0.6_-55"))
    assert factor == pytest.approx(16.0)
    assert figures == {"corner": {"corner": "slow_0.6_-55", "fo4_delay": 0.48},
                       "shipped": {"corner": "slow_nom_125", "fo4_delay": 0.03}}
    assert asked == ["slow_0.6_-55", "slow_nom_125"]


def test_stretch_needs_both_fo4(kit, monkeypatch):
    monkeypatch.setattr(char, "replace", lambda setup, corner: SimpleNamespace(**{**vars(setup), "corner": corner}))
    stand_in(monkeypatch, {"typ_0.6_-55": 0.3}, failing=("typ_nom_25",))
    with pytest.raises(RunError, match="needs the FO4 stage at typ_nom_25: no FO4 here"):
        char.stretch(setup_at(kit, "typ_0.6_-55"))


# ONE RUN FOR EVERY CELL AT A CORNER
# Eight threads ask for one key at once; the first computes, the rest wait for its result, and
# an error reaches every caller.
def test_once(kit, tmp_path):
    runner = Runner(kit, jobs=1, build=tmp_path)
    made = []
    gate = threading.Event()

    def make():
        gate.wait(5)
        made.append(1)
        return len(made)

    try:
        with ThreadPoolExecutor(max_workers=8) as pool:
            jobs = [pool.submit(runner.once, "key", make) for _ in range(8)]
            gate.set()
            assert [job.result() for job in jobs] == [1] * 8
        assert made == [1]
        assert runner.once("other", lambda: 2) == 2

        def broken():
            raise RunError("the FO4 failed")
        for _ in range(2):
            with pytest.raises(RunError, match="the FO4 failed"):
                runner.once("broken", broken)
    finally:
        runner.close()
