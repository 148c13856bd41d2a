import math
import re
from collections import defaultdict
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from egcarry.cells import CELLS, arcs, leakage_states, when_of
from egcarry.char.setup import Setup
from egcarry.char import timing
from egcarry.char.timing import (CENTRE_SHARE, COARSE, POINTS_PER_DECK, POWER, STEPS_PER_SLEW, TABLES,
                                 ArcFailure, ArcRun, additions, centre_error, check_points, miss,
                                 slowest, start_grid, too_coarse)
from egcarry.corners import Corner
from egcarry.liberty.interp import bilinear
from egcarry.spice.run import Result, RunError
from egcarry.waveform import Shape

# MISS BOUNDS
# The larger of 3 % of the direct value and 1.5 ps (0.0015 ns).
@pytest.mark.parametrize("direct, interpolated, missed", [
    (1.0, 1.0301, True),          # 3.01 % of 1 ns, over 1.5 ps
    (1.0, 1.0299, False),
    (1.0, 0.9699, True),
    (1.0, 0.9701, False),
    (-1.0, -1.0301, True),        # relative to the size of a negative delay
    (0.01, 0.0116, True),         # 1.6 ps on 10 ps, where 3 % is 0.3 ps
    (0.01, 0.0114, False),
    (0.01, 0.0084, True),
    (0.01, 0.0086, False),
])
def test_miss(direct, interpolated, missed):
    assert miss(direct, interpolated)[0] is missed
    assert miss(direct, interpolated)[1] == pytest.approx(abs(interpolated - direct))


# START GRID
def test_start_grid():
    slews, loads = start_grid([0.1, 0.2], [0.001, 0.004, 0.01])
    assert slews == [0.1, 0.2]
    assert loads == [0.001, 0.002, 0.003, 0.004, 0.01]


# CHECK POINTS
def test_check_points():
    slews, loads = [0.1, 0.2, 0.4], [0.001, 0.003, 0.007, 0.015]
    points = check_points(slews, loads)

    # 3 rows x 3 load midpoints, 2 slew midpoints x 4 loads, 2 x 3 centres
    kinds = [kind for _, _, kind in points]
    assert (kinds.count("load"), kinds.count("slew"), kinds.count("centre")) == (9, 8, 6)
    assert len(set(points)) == 23
    assert (0.1, 0.002, "load") in points
    assert (0.3, 0.015, "slew") in points
    assert (0.15, 0.011, "centre") in points


# ADDITIONS
SLEWS, LOADS = [0.1, 0.2, 0.4], [0.001, 0.003, 0.007]


@pytest.mark.parametrize("missed, new_slews, new_loads", [
    # a centre alone adds both axes
    ([(0.3, 0.005, "centre")], {0.3}, {0.005}),
    # with a load midpoint of the row below or above, the load axis
    ([(0.3, 0.005, "centre"), (0.2, 0.005, "load")], set(), {0.005}),
    ([(0.3, 0.005, "centre"), (0.4, 0.005, "load")], set(), {0.005}),
    # with a slew midpoint of the column left or right, the slew axis
    ([(0.3, 0.005, "centre"), (0.3, 0.003, "slew")], {0.3}, set()),
    ([(0.3, 0.005, "centre"), (0.3, 0.007, "slew")], {0.3}, set()),
    # with both, both axes
    ([(0.3, 0.005, "centre"), (0.2, 0.005, "load"), (0.3, 0.007, "slew")], {0.3}, {0.005}),
    # an edge miss of another cell leaves the centre alone
    ([(0.3, 0.005, "centre"), (0.1, 0.002, "load")], {0.3}, {0.002, 0.005}),
    # edges alone
    ([(0.1, 0.002, "load")], set(), {0.002}),
    ([(0.15, 0.007, "slew")], {0.15}, set()),
])
def test_additions(missed, new_slews, new_loads):
    assert additions(missed, SLEWS, LOADS) == (new_slews, new_loads)


# A FAKE RUNNER
# It reads each point's slew from its comment and its load from its 'alter cload' line,
# the output edges from its delay measurements and the temperature and supply from its .temp and
# VVDD lines, and prints the deck's 'egc' line from an analytic model in ns and pF. The load takes
# C x its swing over each half. The supply charge of each half is what gives the energy model's
# internal energy (pJ) once the load's charge on an output rise and the leakage of the state that
# the half ends in are added, over the half that the deck's charge measurements span.
def plain_energy(edge, slew, load):
    return (0.004 if edge == "rise" else 0.003) + 0.002 * slew + 0.01 * load + 0.001 * slew * load


# Leakage of each input state (pW), unequal and large, so that leakage taken from the wrong state
# moves an energy by a part in a thousand or more.
def fake_leakage(name):
    return {when_of(state): 1e5 * (k + 1) for k, state in enumerate(leakage_states(name))}


def supply_charge(energy, leakage, start, end, vdd, load_charge):
    """Charge (C) through VVDD, negative where the supply gives it, for energy in pJ, leakage in
    pW, the half from start to end (s) and the charge (C) that the supply puts on the load."""
    joules = energy * 1e-12 + leakage * 1e-12 * (end - start) + vdd * load_charge
    return -joules / vdd


class FakeRunner:
    def __init__(self, model, folder, energy=plain_energy):
        self.model = model
        self.energy = energy
        self.folder = folder
        self.names = []

    def submit(self, name, text):
        points = re.findall(r"^\* POINT \d+: input slew (\S+) ns\nalter cload (\S+)$", text, re.M)
        temper = float(re.search(r"^\.temp (\S+)$", text, re.M).group(1))
        vdd = float(re.search(r"^VVDD VDD 0 (\S+)$", text, re.M).group(1))
        first = re.search(r"^\s*meas tran delay1 .* (rise|fall)=1$", text, re.M).group(1)
        second = re.search(r"^\s*meas tran delay2 .* (rise|fall)=1$", text, re.M).group(1)
        halves = re.findall(r"^meas tran charge1 integ i\(VVDD\) from=(\S+) to=(\S+)\n"
                            r"meas tran charge2 integ i\(VVDD\) from=(\S+) to=(\S+)$", text, re.M)
        cell = re.search(r"^XDUT .* (\S+)$", text, re.M).group(1)
        pin = re.search(r"^VIN (\w+) 0 PWL", text, re.M).group(1)
        sides = {p: int(float(v) > 0) for p, v in re.findall(r"^VSIDE_(\w+) \w+ 0 (\S+)$", text, re.M)}
        assert len(halves) == len(points), name
        leakage = fake_leakage(cell)
        ends = [leakage[when_of(sorted({**sides, pin: value}.items()))] for value in (1, 0)]
        lines = []
        for point, ((slew, farad), limits) in enumerate(zip(points, halves)):
            slew, load = float(slew), float(farad) * 1e12
            delay1, slew1 = self.model(first, slew, load)
            delay2, slew2 = self.model(second, slew, load)
            settle1 = 0.0 if first == "fall" else vdd
            settle2 = 0.0 if second == "fall" else vdd
            # The output starts each point where the second half leaves it.
            load1 = load * 1e-12 * (settle1 - settle2)
            load2 = load * 1e-12 * (settle2 - settle1)
            first_from, first_to, second_from, second_to = (float(x) for x in limits)
            charge1 = supply_charge(self.energy(first, slew, load), ends[0], first_from, first_to,
                                    vdd, max(load1, 0.0))
            charge2 = supply_charge(self.energy(second, slew, load), ends[1], second_from, second_to,
                                    vdd, max(load2, 0.0))
            lines.append(
                f"egc point={point} load={farad} delay1={delay1 * 1e-9:.12e} slew1={slew1 * 1e-9:.12e} "
                f"settle1={settle1} delay2={delay2 * 1e-9:.12e} slew2={slew2 * 1e-9:.12e} "
                f"settle2={settle2} charge1={charge1:.12e} charge2={charge2:.12e} "
                f"load1={load1:.12e} load2={load2:.12e} temper={temper} vdd={vdd}")
        self.names.append(name)
        future = Future()
        future.set_result(Result(self.folder / f"{name}.sp", self.folder / f"{name}.log",
                                 "\n".join(lines) + "\n"))
        return future


def fake_setup(name, ports, runner, header):
    return Setup(
        kit=SimpleNamespace(model_section=lambda process: "mos_tt"),
        corner=Corner(name="typ_nom_25", process="typ", factor="nom", temp=25,
                      supplies={"core": {"VDD": 1.2}}),
        view="schematic", cell=CELLS[name], netlist=Path("sg13g2_stdcell.spice"),
        ports=ports, header=header, runner=runner,
        shape=Shape(points=((0.0, 0.0), (0.5, 0.2), (1.5, 0.8), (3.0, 1.0)), source="test"),
        leakage=fake_leakage(name))


def arc_run(model, tmp_path, header):
    setup = fake_setup("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), FakeRunner(model, tmp_path), header)
    return ArcRun(setup, arcs("sg13g2_inv_1")[0])


# AXES OF THE MODEL RUNS, ns and pF
AXIS_SLEWS = [0.02, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2]
AXIS_LOADS = [0.001, 0.01, 0.02, 0.05, 0.1, 0.2, 0.4]


def output_slew(slew, load):
    return 0.01 + 0.05 * slew + 6 * load


# SMOOTH MODEL
# sqrt(slew x load) bends near the small loads and slews. The rise is 1.3 times the fall.
def smooth(edge, slew, load):
    scale = 1.3 if edge == "rise" else 1.0
    delay = 0.005 + 0.05 * slew + 2 * load + 2 * math.sqrt(slew * load)
    return scale * delay, scale * output_slew(slew, load)


def test_smooth_model_converges(tmp_path, header):
    run = arc_run(smooth, tmp_path, header)
    slews, loads, passes = run.characterise(AXIS_SLEWS, AXIS_LOADS)

    assert passes >= 2
    assert len(slews) < 20 and len(loads) < 20
    assert set(AXIS_SLEWS) <= set(slews) and set(AXIS_LOADS) <= set(loads)

    # Every grid point holds the model's value, rise and fall in their own tables.
    tables = {name: run.table(name, slews, loads)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for i, s in enumerate(slews):
        for j, l in enumerate(loads):
            assert tables["cell_rise"][i][j] == pytest.approx(smooth("rise", s, l)[0], rel=1e-9)
            assert tables["cell_fall"][i][j] == pytest.approx(smooth("fall", s, l)[0], rel=1e-9)
            assert tables["rise_transition"][i][j] == pytest.approx(smooth("rise", s, l)[1], rel=1e-9)
            assert tables["fall_transition"][i][j] == pytest.approx(smooth("fall", s, l)[1], rel=1e-9)

    # Each check point of the final grid meets the bound against the model itself.
    for s, l, _ in check_points(slews, loads):
        for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
            assert not miss(smooth(edge, s, l)[0], bilinear(slews, loads, tables[name], s, l))[0]


# SHARP KINK
# The delay bends by S ns/pF along the line load = 0.1 x slew, which no grid line follows.
def ridge(rise_kink, fall_kink):
    def model(edge, slew, load):
        kink = rise_kink if edge == "rise" else fall_kink
        delay = 0.02 + 0.1 * slew + load + kink * max(0.0, load - 0.1 * slew)
        return delay, output_slew(slew, load)
    return model


FAILURE = re.compile(r"misses by ([0-9.]+) % \(([0-9.]+) ps\) in (\w+) at slew (\S+) ns, "
                     r"load (\S+) pF with (\d+)x(\d+) points \(cap 20 an axis\)")


def failure_of(run):
    with pytest.raises(ArcFailure) as error:
        run.characterise(AXIS_SLEWS, AXIS_LOADS)
    match = FAILURE.search(str(error.value))
    assert match, str(error.value)
    percent, picoseconds, table = float(match[1]), float(match[2]), match[3]
    slew, load, rows, columns = float(match[4]), float(match[5]), int(match[6]), int(match[7])
    return percent, picoseconds, table, slew, load, rows, columns


def test_sharp_kink_fails_at_cap(tmp_path, header):
    model = ridge(20.0, 20.0)
    percent, picoseconds, table, slew, load, rows, columns = failure_of(arc_run(model, tmp_path, header))

    assert max(rows, columns) == 20
    assert percent > 3 and picoseconds > 1.5

    # The named error is the one at the named point, so error / (error / direct) is the
    # model's delay there.
    direct = model(table.split("_")[1], slew, load)[0]
    assert picoseconds / 1000 / (percent / 100) == pytest.approx(direct, rel=0.01)


# The rise and fall tables bend by unequal amounts, and the failure names the worse one.
@pytest.mark.parametrize("rise_kink, fall_kink, worst", [
    (20.0, 10.0, "cell_rise"),
    (10.0, 20.0, "cell_fall"),
])
def test_worst_miss_named(tmp_path, header, rise_kink, fall_kink, worst):
    model = ridge(rise_kink, fall_kink)
    percent, picoseconds, table, slew, load, _, _ = failure_of(arc_run(model, tmp_path, header))
    assert table == worst
    direct = model(worst.split("_")[1], slew, load)[0]
    assert picoseconds / 1000 / (percent / 100) == pytest.approx(direct, rel=0.01)


# WORST FIRST AT THE CAP
# 17 loads start as 19, so one load can join. Two load intervals each hold a steep step of
# unequal height just above their midpoint. The interval with the larger relative miss gets the
# load, and only that interval's quarter points are checked on the next pass.
CAP_LOADS = [0.001, 0.002] + [round(0.01 * k, 6) for k in range(1, 16)]
STEP_WIDTH = 1e-5


def steps(first_height, second_height, first_midpoint, second_midpoint):
    def rise(load, midpoint):
        return min(max((load - midpoint - STEP_WIDTH) / STEP_WIDTH, 0.0), 1.0)

    def model(edge, slew, load):
        delay = (0.2 + 0.1 * slew + 0.05 * load + first_height * rise(load, first_midpoint)
                 + second_height * rise(load, second_midpoint))
        return delay, output_slew(slew, load)
    return model


@pytest.mark.parametrize("first_height, second_height, split", [
    (0.04, 0.02, "first"),
    (0.02, 0.04, "second"),
])
def test_worst_first_at_cap(tmp_path, header, first_height, second_height, split):
    first = (0.03, 0.04)
    second = (0.1, 0.11)
    model = steps(first_height, second_height, sum(first) / 2, sum(second) / 2)
    run = arc_run(model, tmp_path, header)
    with pytest.raises(ArcFailure, match="with 7x20 points"):
        run.characterise(AXIS_SLEWS, CAP_LOADS)

    checked = {l for _, l in run.points}
    quarters = {name: {round(a + (b - a) / 4, 6), round(a + 3 * (b - a) / 4, 6)}
                for name, (a, b) in (("first", first), ("second", second))}
    other = "second" if split == "first" else "first"
    assert quarters[split] <= checked
    assert not quarters[other] & checked


# A start grid already past the cap gains no point.
def test_start_past_cap(tmp_path, header):
    loads = [0.001, 0.002] + [round(0.01 * k, 6) for k in range(1, 18)]
    model = steps(0.04, 0.02, 0.035, 0.105)
    run = arc_run(model, tmp_path, header)
    with pytest.raises(ArcFailure) as error:
        run.characterise(AXIS_SLEWS, loads)
    assert "with 7x21 points" in str(error.value)


# DELAY THAT FALLS WITH LOAD
def test_delay_falling_with_load(tmp_path, header):
    def model(edge, slew, load):
        return 0.2 + 0.1 * slew - 0.1 * load, output_slew(slew, load)
    with pytest.raises(ArcFailure, match="cell_rise does not rise with load"):
        arc_run(model, tmp_path, header).characterise(AXIS_SLEWS, AXIS_LOADS)


def test_flat_slew_row(tmp_path, header):
    def model(edge, slew, load):
        return 0.02 + 0.1 * slew + load, 0.05 + 0.05 * slew
    with pytest.raises(ArcFailure, match="rise_transition does not rise with load"):
        arc_run(model, tmp_path, header).characterise(AXIS_SLEWS, AXIS_LOADS)


# ONE FALLING STEP
# The fall delay, or the rise slew, falls from 0.05 to 0.1 pF and rises at every other step.
# Its kinks lie on the start grid, so bilinear interpolation meets every check point and only the
# monotonic check can stop the arc. Two steps along, 0.02 to 0.1 and 0.05 to 0.2 pF, it rises.
def dip(load):
    return float(np.interp(load, [0.0, 0.05, 0.1, 0.4], [0.0, 0.05, 0.04, 0.4]))


def falling_delay(edge, slew, load):
    delay = 0.02 + 0.1 * slew + (dip(load) if edge == "fall" else load)
    return delay, output_slew(slew, load)


def falling_slew(edge, slew, load):
    transition = 0.01 + 0.05 * slew + 6 * (dip(load) if edge == "rise" else load)
    return 0.02 + 0.1 * slew + load, transition


@pytest.mark.parametrize("table, model", [
    ("cell_fall", falling_delay),
    ("rise_transition", falling_slew),
])
def test_one_falling_step(tmp_path, header, table, model):
    with pytest.raises(ArcFailure, match=rf"{table} does not rise with load at slew \S+ ns "
                                         rf"\(\S+ ns at 0\.05 pF, \S+ ns at 0\.1 pF\)"):
        arc_run(model, tmp_path, header).characterise(AXIS_SLEWS, AXIS_LOADS)


# POINTS MATCHED TO LOADS
# A deck that prints its points in another order than its loads fails, not mislabels.
class ReversedRunner(FakeRunner):
    def submit(self, name, text):
        result = super().submit(name, text).result()
        lines = result.text.splitlines()[::-1]
        future = Future()
        future.set_result(Result(result.deck, result.log, "\n".join(lines) + "\n"))
        return future


# A slew whose thresholds were crossed out of order fails its point, whichever edge it is.
@pytest.mark.parametrize("key", ["slew1", "slew2"])
def test_slew_not_positive(tmp_path, header, key):
    class GlitchRunner(FakeRunner):
        def submit(self, name, text):
            result = super().submit(name, text).result()
            future = Future()
            future.set_result(Result(result.deck, result.log,
                                     re.sub(rf"{key}=\S+", f"{key}=-1e-12", result.text)))
            return future

    run = arc_run(smooth, tmp_path, header)
    run.setup.runner = GlitchRunner(smooth, tmp_path)
    with pytest.raises(RunError, match=f"{key} is -1e-12 s, not positive"):
        run.characterise(AXIS_SLEWS, AXIS_LOADS)


def test_points_out_of_order(tmp_path, header):
    run = arc_run(smooth, tmp_path, header)
    run.setup.runner = ReversedRunner(smooth, tmp_path)
    with pytest.raises(RunError, match="echoes point"):
        run.characterise(AXIS_SLEWS, AXIS_LOADS)


# UNSETTLED OUTPUT
# The output of every point at the largest load has not settled on the first run; the retry
# with a longer window settles it. A model that never settles fails after the retries.
class UnsettledRunner(FakeRunner):
    def __init__(self, model, folder, tries):
        super().__init__(model, folder)
        self.tries = tries
        self.seen = {}

    def submit(self, name, text):
        result = super().submit(name, text).result()
        lines = []
        slews = re.findall(r"^\* POINT \d+: input slew (\S+) ns$", text, re.M)
        for slew, line in zip(slews, result.text.splitlines()):
            load = float(re.search(r"load=(\S+)", line).group(1)) * 1e12
            key = (slew, load)
            if load == max(AXIS_LOADS) and "pilot" not in name:
                self.seen[key] = self.seen.get(key, 0) + 1
                if self.seen[key] <= self.tries:
                    line = re.sub(r"settle1=\S+", "settle1=0.6", line)
            lines.append(line)
        future = Future()
        future.set_result(Result(result.deck, result.log, "\n".join(lines) + "\n"))
        return future


def test_unsettled_point_runs_again(tmp_path, header):
    run = arc_run(smooth, tmp_path, header)
    run.setup.runner = UnsettledRunner(smooth, tmp_path, tries=1)
    slews, loads, _ = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert max(loads) == max(AXIS_LOADS)


def test_never_settles(tmp_path, header):
    run = arc_run(smooth, tmp_path, header)
    run.setup.runner = UnsettledRunner(smooth, tmp_path, tries=99)
    with pytest.raises(RunError, match="does not settle"):
        run.characterise(AXIS_SLEWS, AXIS_LOADS)


# SLOWEST SIDE STATE
# Each table takes its own largest value, whichever state comes first. Energy is the mean.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_per_table(order):
    first = dict(cell_rise=0.30, rise_transition=0.10, cell_fall=0.20, fall_transition=0.12,
                 rise_power=0.004, fall_power=0.002)
    second = dict(cell_rise=0.25, rise_transition=0.11, cell_fall=0.22, fall_transition=0.12,
                  rise_power=0.006, fall_power=0.001)
    by_state = [(first, second)[k] for k in order]
    values, states = slowest(by_state)
    power = {name: values.pop(name) for name in ("rise_power", "fall_power")}
    assert values == dict(cell_rise=0.30, rise_transition=0.11, cell_fall=0.22, fall_transition=0.12)
    assert power == pytest.approx(dict(rise_power=0.005, fall_power=0.0015), rel=1e-12)
    assert by_state[states["cell_rise"]] is first
    assert by_state[states["rise_transition"]] is second
    assert by_state[states["cell_fall"]] is second


def test_slowest_of_garbled_point():
    with pytest.raises(KeyError):
        slowest([dict(cell_rise=0.3)])


# A fake runner for the mux2 data arcs: the model reads the side inputs that the deck drives.
class SidedRunner(FakeRunner):
    def __init__(self, model, folder):
        super().__init__(None, folder)
        self.sided = model
        self.sides = []

    def submit(self, name, text):
        sides = {pin: float(value) > 0 for pin, value in re.findall(r"^VSIDE_(\w+) \w+ 0 (\S+)$", text, re.M)}
        self.sides.append(sides)
        self.model = lambda edge, slew, load: self.sided(sides, edge, slew, load)
        return super().submit(name, text)


def mux_run(model, tmp_path, header, pin):
    setup = fake_setup("sg13g2_mux2_1", ("X", "A0", "A1", "S", "VDD", "VSS"),
                       SidedRunner(model, tmp_path), header)
    return ArcRun(setup, next(a for a in arcs("sg13g2_mux2_1") if a.pin == pin))


# The free data input slows the rise when high and the fall when low, by 10 %; each table is the
# slower deck's.
@pytest.mark.parametrize("pin, free", [("A0", "A1"), ("A1", "A0")])
def test_free_input_takes_slower_state(tmp_path, header, pin, free):
    def model(sides, edge, slew, load):
        slower = (edge == "rise") == sides[free]
        scale = 1.1 if slower else 1.0
        return scale * (0.02 + 0.1 * slew + load), scale * output_slew(slew, load)

    run = mux_run(model, tmp_path, header, pin)
    assert run.arc.when == ("!S" if pin == "A0" else "S")
    slews, loads, _ = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert {tuple(sorted(s.items())) for s in run.setup.runner.sides} == {
        tuple(sorted({**{"S": pin == "A1"}, free: value}.items())) for value in (False, True)}
    for s in slews:
        for l in loads:
            point = run.points[(s, l)]
            assert point["cell_rise"] == pytest.approx(1.1 * (0.02 + 0.1 * s + l), rel=1e-9)
            assert point["cell_fall"] == pytest.approx(1.1 * (0.02 + 0.1 * s + l), rel=1e-9)
            assert point["rise_transition"] == pytest.approx(1.1 * output_slew(s, l), rel=1e-9)
            assert run.sides[point["slowest_side"]["cell_rise"]][free] == 1
            assert run.sides[point["slowest_side"]["cell_fall"]][free] == 0
            assert point["sides"][1 - point["slowest_side"]["cell_fall"]]["cell_fall"] == \
                pytest.approx(0.02 + 0.1 * s + l, rel=1e-9)
    summary = run.summary(slews, loads, 1)
    assert summary["side_states"] == run.sides
    assert len(summary["side_states"]) == 2


# TIME STEP
# A point runs again with a shorter step when its output slew is under COARSE of the slew that
# set its step.
@pytest.mark.parametrize("share, coarse", [(COARSE * 0.999, True), (COARSE * 1.001, False)])
def test_too_coarse(share, coarse):
    step = 1e-12
    assert too_coarse(share * STEPS_PER_SLEW * step, step) is coarse


class SteppedRunner(FakeRunner):
    def __init__(self, model, folder):
        super().__init__(model, folder)
        self.steps = defaultdict(list)

    def submit(self, name, text):
        found = re.findall(r"^\* POINT \d+: input slew (\S+) ns\nalter cload (\S+)$.*?^tran (\S+) ",
                           text, re.M | re.S)
        for slew, farad, step in found:
            if "pilot" in name:
                continue
            self.steps[(float(slew), round(float(farad) * 1e12, 6))].append(float(step))
        return super().submit(name, text)


def stepped_run(output, tmp_path, header):
    def model(edge, slew, load):
        return 0.02 + 0.1 * slew + load, output(slew, load)
    run = arc_run(model, tmp_path, header)
    run.setup.runner = SteppedRunner(model, tmp_path)
    slews, loads, _ = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    return run, slews, loads


# The output slew bends up with the input slew, so the pilot's corners overestimate it in the
# middle of the axis. Those points run again, and every kept point had a step that resolves it.
def test_coarse_step_runs_again(tmp_path, header):
    def output(slew, load):
        return 0.005 + 0.3 * slew ** 2 + 6 * load
    run, slews, loads = stepped_run(output, tmp_path, header)
    again = [point for point, steps in run.setup.runner.steps.items() if len(steps) > 1]
    assert (1.6, 0.001) in again
    for (slew, load), steps in run.setup.runner.steps.items():
        if (slew, load) in run.points:
            assert not too_coarse(output(slew, load) * 1e-9, steps[-1])


# An output slew that bends down stays above the corners' estimate, and no point runs twice.
def test_fine_step_runs_once(tmp_path, header):
    def output(slew, load):
        return 0.01 + 0.2 * math.sqrt(slew) + 6 * load
    run, _, _ = stepped_run(output, tmp_path, header)
    assert all(len(steps) == 1 for steps in run.setup.runner.steps.values())


# DELAY NOT POSITIVE
# A straight delay whose value at the smallest slew and load lies just under or just over zero.
# Interpolation meets every check, so only the positive rule tells them apart.
@pytest.mark.parametrize("first, fails", [(-1e-6, True), (0.0, True), (1e-6, False)])
def test_delay_not_positive(tmp_path, header, first, fails):
    def model(edge, slew, load):
        delay = first + 0.1 * (slew - AXIS_SLEWS[0]) + (load - AXIS_LOADS[0])
        return delay, output_slew(slew, load)
    run = arc_run(model, tmp_path, header)
    if fails:
        with pytest.raises(ArcFailure, match=r"cell_\w+ is \S+ ns at slew 0\.02 ns, load 0\.001 pF, not positive"):
            run.characterise(AXIS_SLEWS, AXIS_LOADS)
    else:
        run.characterise(AXIS_SLEWS, AXIS_LOADS)


# POINTS A DECK
# 48 points go to one deck and come back whole; a deck that prints one point fewer fails.
class DropLast(FakeRunner):
    def submit(self, name, text):
        result = super().submit(name, text).result()
        future = Future()
        future.set_result(Result(result.deck, result.log, "\n".join(result.text.splitlines()[:-1]) + "\n"))
        return future


def forty_eight():
    assert POINTS_PER_DECK == 48
    return [(slew, load) for slew in (0.02, 0.05, 0.1, 0.2, 0.4, 0.8) for load in
            (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)]


def test_deck_of_48_points(tmp_path, header):
    run = arc_run(smooth, tmp_path, header)
    run.pilot([0.02, 0.8], [0.001, 0.2])
    run.ensure(forty_eight())
    assert len(run.points) == 48
    assert len([name for name in run.setup.runner.names if "pilot" not in name]) == 1


def test_deck_of_48_prints_47(tmp_path, header):
    setup = fake_setup("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), DropLast(smooth, tmp_path), header)
    run = ArcRun(setup, arcs("sg13g2_inv_1")[0])
    with pytest.raises(RunError, match="points printed for"):
        run.pilot([0.02, 0.8], [0.001, 0.2])
    setup.runner = FakeRunner(smooth, tmp_path)
    run.pilot([0.02, 0.8], [0.001, 0.2])
    setup.runner = DropLast(smooth, tmp_path)
    with pytest.raises(RunError, match="47 points printed for 48 in the deck"):
        run.ensure(forty_eight())


# DECIDED CENTRES
# A hand calculation on the cell s in [0, 2], l in [0, 4]. For f = s^2 the corners are 0, 0, 4, 4
# and the bilinear value at the centre is 2, where f is 1, an error of -1. The edge midpoints are
# 1, 1 (s = 1) and 0, 4 (l = 2): half their sum, 3, less half the corners' sum, 4, is -1.
def test_centre_error_by_hand():
    assert centre_error([0, 0, 4, 4], [1, 1, 0, 4]) == pytest.approx(-1.0)


# The serendipity element is exact up to s^2 l and s l^2, so the predicted error is the bilinear
# error itself on such a function, with every corner different.
def test_centre_error_exact_to_third_order():
    def f(s, l):
        return 0.3 + 0.7 * s - 0.2 * l + 0.9 * s * s + 0.05 * l * l + 0.4 * s * l + 0.11 * s * s * l - 0.07 * s * l * l

    s0, s1, l0, l1 = 0.1, 0.5, 0.02, 0.3
    sm, lm = (s0 + s1) / 2, (l0 + l1) / 2
    corners = [f(s0, l0), f(s0, l1), f(s1, l0), f(s1, l1)]
    middles = [f(sm, l0), f(sm, l1), f(s0, lm), f(s1, lm)]
    assert len(set(corners)) == 4
    assert centre_error(corners, middles) == pytest.approx(f(sm, lm) - sum(corners) / 4, rel=1e-9)

    # It misses the fourth-order term, f_ssll hs^2 hl^2 / 64, with f_ssll = 12 for 3 s^2 l^2.
    def g(s, l):
        return f(s, l) + 3.0 * s * s * l * l

    corners = [g(s0, l0), g(s0, l1), g(s1, l0), g(s1, l1)]
    middles = [g(sm, l0), g(sm, l1), g(s0, lm), g(s1, lm)]
    missed = g(sm, lm) - sum(corners) / 4 - centre_error(corners, middles)
    assert missed == pytest.approx(12 * (s1 - s0) ** 2 * (l1 - l0) ** 2 / 64, rel=1e-9)


def cell_points(delay_error, energy_error=0.0):
    """A cell of corners 1, 1.1, 1.2, 1.3 ns (pJ in the energy tables) and edge midpoints that
    put the predicted centre error at delay_error in cell_rise only."""
    slews, loads = [0.1, 0.3], [0.01, 0.03]
    corner = {(0.1, 0.01): 1.0, (0.1, 0.03): 1.1, (0.3, 0.01): 1.2, (0.3, 0.03): 1.3}
    points = {}
    for (s, l), value in corner.items():
        points[(s, l)] = {name: value for name in TABLES + POWER}
    # Linear midpoints predict no error. Raising the four midpoints by x raises the estimate by 2x.
    middles = {(0.2, 0.01): 1.1, (0.2, 0.03): 1.2, (0.1, 0.02): 1.05, (0.3, 0.02): 1.25}
    for point, value in middles.items():
        points[point] = {name: value for name in TABLES + POWER}
        points[point]["cell_rise"] = value + delay_error / 2
        points[point]["rise_power"] = value + energy_error / 2
    return slews, loads, points


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, decided", [(0.99, True), (1.01, False)])
def test_centre_decided_at_its_limit(tmp_path, header, sign, share, decided):
    # The centre estimate is 1.15 ns plus the error, so the bound is 3 % of that.
    limit = CENTRE_SHARE * timing.RELATIVE
    error = sign * share * limit * 1.15 / (1 - sign * share * limit)
    slews, loads, points = cell_points(error)
    run = arc_run(smooth, tmp_path, header)
    run.points = points
    assert run.decided(0.2, 0.02, slews, loads) is decided


@pytest.mark.parametrize("share, decided", [(0.99, True), (1.01, False)])
def test_centre_decided_by_energy_too(tmp_path, header, share, decided):
    # 3 % of 1.15 pJ is far over the absolute floor, so the relative bound sets the limit.
    limit = CENTRE_SHARE * timing.RELATIVE
    error = share * limit * 1.15 / (1 - share * limit)
    slews, loads, points = cell_points(0.0, error)
    run = arc_run(smooth, tmp_path, header)
    run.points = points
    assert run.decided(0.2, 0.02, slews, loads) is decided


def test_centre_with_missing_neighbour_fails(tmp_path, header):
    slews, loads, points = cell_points(0.0)
    del points[(0.3, 0.02)]
    run = arc_run(smooth, tmp_path, header)
    run.points = points
    with pytest.raises(KeyError):
        run.decided(0.2, 0.02, slews, loads)


def test_decided_centres_save_runs_and_hold_the_bound(tmp_path, header, monkeypatch):
    run = arc_run(smooth, tmp_path, header)
    slews, loads, _ = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    summary = run.summary(slews, loads, 0)
    assert run.skipped and summary["decided_centres"] == [list(point) for point in run.skipped]

    # Each decided centre of the final grid meets the bound against the model itself.
    tables = {name: run.table(name, slews, loads) for name in ("cell_rise", "cell_fall")}
    for s, l in run.skipped:
        assert (s, l) not in run.points
        for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
            assert not miss(smooth(edge, s, l)[0], bilinear(slews, loads, tables[name], s, l))[0]

    # The same model with every centre run takes more transients.
    monkeypatch.setattr(timing, "CENTRE_SHARE", 0.0)
    every = arc_run(smooth, tmp_path / "every", header)
    (tmp_path / "every").mkdir()
    every.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert not every.skipped
    assert run.transients < every.transients
