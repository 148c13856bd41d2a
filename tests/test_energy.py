import re
from concurrent.futures import Future

import pytest

from egcarry import char
from egcarry.cells import arcs, when_of
from egcarry.char.pin_energy import TAIL_FLOOR, TAIL_SHARE, PinEnergy, half_energies, settled
from egcarry.char.setup import START
from egcarry.char.timing import (ABSOLUTE, ENERGY_ABSOLUTE, RELATIVE, SETTLE_TRIES, SETTLED, ArcFailure,
                                 ArcRun, check_points, internal_energy, miss)
from egcarry.liberty.interp import bilinear
from egcarry.spice.run import Result, RunError
from test_refinement import (AXIS_LOADS, AXIS_SLEWS, FakeRunner, fake_leakage, fake_setup, output_slew,
                             plain_energy)

INVERTER = ("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"))
BUFFER = ("sg13g2_buf_8", ("X", "A", "VDD", "VSS"))
NAND = ("sg13g2_nand2_2", ("Y", "A", "B", "VDD", "VSS"))
MUX = ("sg13g2_mux2_1", ("X", "A0", "A1", "S", "VDD", "VSS"))


def done(result):
    future = Future()
    future.set_result(result)
    return future


# A runner whose printed text is edited before char reads it.
class Edited:
    def __init__(self, runner, edit):
        self.runner = runner
        self.edit = edit

    def submit(self, name, text):
        result = self.runner.submit(name, text).result()
        return done(Result(result.deck, result.log, self.edit(result.text)))


# INTERNAL ENERGY OF EACH HALF
# 1.2 V, halves of 1 ns and 2 ns, leakage 0.2 uW in the state that the first half ends in and
# 0.05 uW in the second's, a 0.01 pF load. Hand calculation in fJ, supply less leakage less VDD x
# the load's charge on the output's rise.
#   output rises first, 0 to 1.2 to 0 V, supply charges -20 fC and -1 fC, load 12 fC and -12 fC
#     rise  1.2 x 20 - 0.2 x 1 - 1.2 x 12 = 24 - 0.2 - 14.4 = 9.4
#     fall  1.2 x 1 - 0.05 x 2 = 1.1
#   output falls first, 1.2 to 0.03 to 1.17 V, supply -3 fC and -25 fC, load -11.7 fC and 11.4 fC
#     fall  1.2 x 3 - 0.2 x 1 = 3.4
#     rise  1.2 x 25 - 0.05 x 2 - 1.2 x 11.4 = 30 - 0.1 - 13.68 = 16.22
# Twice the load term would give -5.0 and 2.54 fJ on the rising halves, and the load's charge
# taken off a fall would give 15.5 and 17.44 fJ on the falling halves.
VDD = 1.2
WINDOW = (10e-12, 1.01e-9, 3.01e-9)
LEAKAGE = (2e-7, 5e-8)
RISE_FIRST = (("rise", "fall"), dict(charge1=-20e-15, charge2=-1e-15, load1=12e-15, load2=-12e-15))
FALL_FIRST = (("fall", "rise"), dict(charge1=-3e-15, charge2=-25e-15, load1=-11.7e-15, load2=11.4e-15))


@pytest.mark.parametrize("case, expected", [
    (RISE_FIRST, (0.0094, 0.0011)),
    (FALL_FIRST, (0.0034, 0.01622)),
])
def test_internal_energy(case, expected):
    edges, row = case
    assert internal_energy(row, VDD, WINDOW, edges, LEAKAGE) == pytest.approx(expected, rel=1e-9)


# The load's charge times VDD comes off the rising half alone.
@pytest.mark.parametrize("case", [RISE_FIRST, FALL_FIRST])
def test_load_charge_on_rise_only(case):
    edges, row = case
    unloaded = internal_energy({**row, "load1": 0.0, "load2": 0.0}, VDD, WINDOW, edges, LEAKAGE)
    loaded = internal_energy(row, VDD, WINDOW, edges, LEAKAGE)
    rise = edges.index("rise")
    assert unloaded[rise] - loaded[rise] == pytest.approx(VDD * row[f"load{rise + 1}"] * 1e12, rel=1e-9)
    assert unloaded[1 - rise] == loaded[1 - rise]


# Each half loses the leakage of its own end state over its own length, 1 ns and 2 ns.
@pytest.mark.parametrize("case", [RISE_FIRST, FALL_FIRST])
def test_leakage_of_each_half(case):
    edges, row = case
    none = internal_energy(row, VDD, WINDOW, edges, (0.0, 0.0))
    first = internal_energy(row, VDD, WINDOW, edges, (1e-6, 0.0))
    second = internal_energy(row, VDD, WINDOW, edges, (0.0, 1e-6))
    assert [a - b for a, b in zip(none, first)] == pytest.approx([0.001, 0.0], abs=1e-12)
    assert [a - b for a, b in zip(none, second)] == pytest.approx([0.0, 0.002], abs=1e-12)


# SUPPLY LEAKAGE OF A STATE
def test_supply_leakage(header):
    setup = fake_setup(*NAND, None, header)
    setup.leakage = {"!A&!B": 92.9, "A&B": 216.4}
    assert setup.supply_leakage("A&B") == pytest.approx(216.4e-12, rel=1e-12)
    assert setup.supply_leakage("!A&!B") == pytest.approx(92.9e-12, rel=1e-12)
    with pytest.raises(RunError, match="no leakage of state A&!B"):
        setup.supply_leakage("A&!B")
    setup.leakage = None
    with pytest.raises(RunError, match="no leakage of state A&B"):
        setup.supply_leakage("A&B")


# ENERGY IN THE REFINEMENT
# Delay and slew are linear, so bilinear interpolation meets every timing check and only energy
# can add points.
def straight(edge, slew, load):
    return 0.02 + 0.1 * slew + load, output_slew(slew, load)


def energy_run(energy, tmp_path, header, cell=INVERTER, model=straight):
    name, ports = cell
    setup = fake_setup(name, ports, FakeRunner(model, tmp_path, energy), header)
    return ArcRun(setup, arcs(name)[0])


# Each point keeps each half's energy under its output edge, with the leakage of the state that
# half ends in taken off. The inverter's output falls first, the buffer's rises first.
@pytest.mark.parametrize("cell", [INVERTER, BUFFER])
def test_point_energy_by_output_edge(tmp_path, header, cell):
    run = energy_run(plain_energy, tmp_path, header, cell)
    assert run.edge1 == ("fall" if cell is INVERTER else "rise")
    slews, loads, passes = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert passes == 1 and (len(slews), len(loads)) == (7, 9)
    for (s, l), point in run.points.items():
        assert point["rise_power"] == pytest.approx(plain_energy("rise", s, l), rel=1e-7)
        assert point["fall_power"] == pytest.approx(plain_energy("fall", s, l), rel=1e-7)
    table = run.summary(slews, loads, passes)["tables"]["rise_power"]
    assert table[2][3] == pytest.approx(plain_energy("rise", slews[2], loads[3]), rel=1e-7)


# A leakage record without a state that a half ends in fails the arc.
def test_leakage_state_missing(tmp_path, header):
    run = energy_run(plain_energy, tmp_path, header)
    del run.setup.leakage["A"]
    with pytest.raises(RunError, match="no leakage of state A"):
        run.characterise(AXIS_SLEWS, AXIS_LOADS)


# The mux2 data arc's two free states give 1 and 1.5 times the model. The point keeps the mean
# of each energy table and each state's own value.
def test_energy_mean_over_side_states(tmp_path, header):
    class SidedEnergy(FakeRunner):
        def submit(self, name, text):
            high = re.search(r"^VSIDE_A1 A1 0 (\S+)$", text, re.M).group(1) != "0"
            self.energy = lambda edge, s, l: (1.5 if high else 1.0) * plain_energy(edge, s, l)
            return super().submit(name, text)

    name, ports = MUX
    setup = fake_setup(name, ports, SidedEnergy(straight, tmp_path), header)
    run = ArcRun(setup, next(a for a in arcs(name) if a.pin == "A0"))
    assert [side["A1"] for side in run.sides] == [0, 1]
    run.characterise(AXIS_SLEWS, AXIS_LOADS)
    for (s, l), point in run.points.items():
        for table in ("rise_power", "fall_power"):
            edge = table.split("_")[0]
            assert point[table] == pytest.approx(1.25 * plain_energy(edge, s, l), rel=1e-7)
            assert [side[table] for side in point["sides"]] == pytest.approx(
                [plain_energy(edge, s, l), 1.5 * plain_energy(edge, s, l)], rel=1e-7)


# An energy that bends by K pJ/pF along load = 0.1 x slew, where timing is straight, adds points
# until every check meets the bound. Without the bend the start grid stands.
def kinked(rise_kink, fall_kink):
    def energy(edge, slew, load):
        kink = rise_kink if edge == "rise" else fall_kink
        return plain_energy(edge, slew, load) + kink * max(0.0, load - 0.1 * slew)
    return energy


# The centre at slew 2.8 ns, load 0.275 pF lies on the bend. Its eight neighbours predict -0.375 fJ,
# within half of the 0.75 fJ floor, so char decides it without a run, and its error is -0.875 fJ.
# The rule of decided centres holds for smooth tables only (signoff/pending, doc/char.rst).
@pytest.mark.parametrize("kink, grows", [(0.0, False), pytest.param(0.05, True, marks=pytest.mark.xfail(
    strict=True, reason="listed in signoff/pending as tests:char:kink_on_a_decided_centre"))])
def test_energy_kink_adds_points(tmp_path, header, kink, grows):
    energy = kinked(kink, 0.0)
    run = energy_run(energy, tmp_path, header)
    slews, loads, passes = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert (passes > 1) is grows
    assert (len(slews) * len(loads) > 7 * 9) is grows
    table = run.table("rise_power", slews, loads)
    for s, l, _ in check_points(slews, loads):
        assert not miss(energy("rise", s, l), bilinear(slews, loads, table, s, l), ENERGY_ABSOLUTE)[0]


# THE ENERGY BOUND
# The larger of 3 % of the direct value and 0.75 fJ (0.00075 pJ).
@pytest.mark.parametrize("direct, interpolated, missed", [
    (0.01, 0.01076, True),        # 0.76 fJ on 10 fJ, where 3 % is 0.3 fJ
    (0.01, 0.01074, False),
    (0.01, 0.00924, True),
    (0.01, 0.00926, False),
    (1.0, 1.0301, True),          # 3.01 % of 1 pJ, over 0.75 fJ
    (1.0, 1.0299, False),
    (-1.0, -0.9699, True),        # relative to the size of a negative energy
    (-1.0, -0.9701, False),
])
def test_energy_miss(direct, interpolated, missed):
    assert miss(direct, interpolated, ENERGY_ABSOLUTE)[0] is missed
    assert miss(direct, interpolated, ENERGY_ABSOLUTE)[1] == pytest.approx(abs(interpolated - direct))


# One check point, slew 0.1 ns at the 0.015 pF midpoint, is off the plane by a step just past or
# just inside the bound, which is 0.75 fJ on a 4.4 fJ energy and 3 % of the direct value on a
# 1 pJ energy. Past it the midpoint joins the load axis. Inside it the start grid stands.
CHECK = (0.1, 0.015)


def near(slew, load, point):
    return abs(slew - point[0]) < 1e-9 and abs(load - point[1]) < 1e-9


def at_check(slew, load):
    return near(slew, load, CHECK)


def energy_step(base, table, factor):
    edge = table.split("_")[0]
    direct = base(edge, *CHECK)
    # 3 % of the direct value, which holds the step too.
    relative = RELATIVE * direct / (1 - factor * RELATIVE)
    step = factor * max(relative, ENERGY_ABSOLUTE)

    def energy(e, slew, load):
        return base(e, slew, load) + (step if e == edge and at_check(slew, load) else 0.0)
    return energy


def large(edge, slew, load):
    return 1.0 + plain_energy(edge, slew, load)


@pytest.mark.parametrize("base, table, factor, missed", [
    (plain_energy, "rise_power", 1.002, True),
    (plain_energy, "rise_power", 0.998, False),
    (plain_energy, "fall_power", 1.002, True),
    (plain_energy, "fall_power", 0.998, False),
    (large, "rise_power", 1.002, True),
    (large, "rise_power", 0.998, False),
    (large, "fall_power", 1.002, True),
    (large, "fall_power", 0.998, False),
])
def test_energy_bound(tmp_path, header, base, table, factor, missed):
    run = energy_run(energy_step(base, table, factor), tmp_path, header)
    slews, loads, passes = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert (CHECK[1] in loads) is missed
    assert passes == (2 if missed else 1)


# A 1.2 ps step on a 26 ps delay, at slew 0.02 ns and the 0.0025 pF midpoint, passes 3 % and
# 0.75 ps but not 1.5 ps. Delay keeps its own bound, and the start grid stands. ENERGY_ABSOLUTE in
# pJ is the same figure as 0.75 ps in ns.
def test_timing_keeps_its_bound(tmp_path, header):
    point = (0.02, 0.0025)

    def model(edge, slew, load):
        delay, transition = straight(edge, slew, load)
        return delay + (0.0012 if edge == "rise" and near(slew, load, point) else 0.0), transition

    run = energy_run(plain_energy, tmp_path, header, model=model)
    assert max(RELATIVE * model("rise", *point)[0], ENERGY_ABSOLUTE) < 0.0012 < ABSOLUTE
    slews, loads, passes = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    assert passes == 1 and point[1] not in loads


# AT THE CAP
# An energy miss at the cap fails the arc and names the table, the point, the relative error and
# the error in fJ. Rise and fall bend by unequal amounts, and the worse is named.
ENERGY_FAILURE = re.compile(r"misses by ([0-9.]+) % \(([0-9.]+) fJ\) in (\w+) at slew (\S+) ns, "
                            r"load (\S+) pF with (\d+)x(\d+) points \(cap 20 an axis\)")


@pytest.mark.parametrize("rise_kink, fall_kink, worst", [
    (2.0, 1.0, "rise_power"),
    (1.0, 2.0, "fall_power"),
])
def test_energy_miss_at_cap(tmp_path, header, rise_kink, fall_kink, worst):
    energy = kinked(rise_kink, fall_kink)
    run = energy_run(energy, tmp_path, header)
    with pytest.raises(ArcFailure) as error:
        run.characterise(AXIS_SLEWS, AXIS_LOADS)
    match = ENERGY_FAILURE.search(str(error.value))
    assert match, str(error.value)
    percent, femtojoules, table = float(match[1]), float(match[2]), match[3]
    slew, load, rows, columns = float(match[4]), float(match[5]), int(match[6]), int(match[7])
    assert table == worst
    assert max(rows, columns) == 20
    assert femtojoules > 1000 * ENERGY_ABSOLUTE
    # error / (error / direct) is the model's energy at the named point.
    direct = energy(worst.split("_")[0], slew, load)
    assert femtojoules / 1000 / (percent / 100) == pytest.approx(direct, rel=0.01)


# An energy miss and a timing miss on a grid already past the cap. The one further past its own
# bound is named. 2 fJ is 2.7 bounds and 27 % of its energy, and 4.5 ps is 3 bounds and 11 % of
# its delay, so ranking by relative error would name the energy in both cases.
PAST_CAP_LOADS = [0.001, 0.002] + [round(0.01 * k, 6) for k in range(1, 18)]
ENERGY_POINT = (0.4, 0.055)
DELAY_POINT = (0.02, 0.015)


@pytest.mark.parametrize("energy_error, named, says", [
    (0.003, "rise_power", "(3.0 fJ) in rise_power at slew 0.4 ns, load 0.055 pF with 7x21 points"),
    (0.002, "cell_fall", "(4.5 ps) in cell_fall at slew 0.02 ns, load 0.015 pF with 7x21 points"),
])
def test_worst_of_energy_and_timing(tmp_path, header, energy_error, named, says):
    def model(edge, slew, load):
        delay, transition = straight(edge, slew, load)
        return delay + (0.0045 if edge == "fall" and near(slew, load, DELAY_POINT) else 0.0), transition

    def energy(edge, slew, load):
        step = energy_error if edge == "rise" and near(slew, load, ENERGY_POINT) else 0.0
        return plain_energy(edge, slew, load) + step

    delay = model("fall", *DELAY_POINT)[0]
    assert RELATIVE * delay < ABSOLUTE and RELATIVE * energy("rise", *ENERGY_POINT) < ENERGY_ABSOLUTE
    assert energy_error / energy("rise", *ENERGY_POINT) > 0.0045 / delay
    run = energy_run(energy, tmp_path, header, model=model)
    with pytest.raises(ArcFailure) as error:
        run.characterise(AXIS_SLEWS, PAST_CAP_LOADS)
    assert says in str(error.value)
    direct = delay if named == "cell_fall" else energy("rise", *ENERGY_POINT)
    error_size = 0.0045 if named == "cell_fall" else energy_error
    assert f"misses by {100 * error_size / direct:.1f} % (" in str(error.value)


# GARBLED TIMING DECK
# The deck's charge1, charge2, load1 and load2 must each be printed as a number.
@pytest.mark.parametrize("field", ["charge1", "charge2", "load1", "load2"])
@pytest.mark.parametrize("edit, says", [
    (lambda field: (rf" {field}=\S+", ""), "measurement {field} missing"),
    (lambda field: (rf"{field}=\S+", f"{field}="), "measurement {field} has no value"),
    (lambda field: (rf"{field}=\S+", f"{field}=nan"), "measurement {field} is nan"),
])
def test_energy_fields_garbled(tmp_path, header, field, edit, says):
    pattern, replacement = edit(field)
    run = energy_run(plain_energy, tmp_path, header)
    run.setup.runner = Edited(run.setup.runner, lambda text: re.sub(pattern, replacement, text))
    with pytest.raises(RunError, match=says.format(field=field)):
        run.characterise(AXIS_SLEWS, AXIS_LOADS)


# PIN ENERGY OF EACH HALF AND ITS TAIL
# 1.2 V, halves from 10 ps to 1.01 ns to 3.01 ns, tails from 0.81 ns and 2.61 ns, leakage 0.2 uW
# after the input's rise and 0.05 uW after its fall. Hand calculation in fJ.
#   rise  1.2 x 5 - 0.2 x 1 = 5.8          tail  1.2 x 0.05 - 0.2 x 0.2 = 0.02
#   fall  1.2 x 2 - 0.05 x 2 = 2.3         tail  1.2 x 0.03 - 0.05 x 0.4 = 0.016
def test_half_energies():
    row = dict(charge1=-5e-15, charge2=-2e-15, tail1=-5e-17, tail2=-3e-17)
    window = (10e-12, 1.01e-9, 3.01e-9, 0.81e-9, 2.61e-9)
    assert half_energies(row, VDD, window, (2e-7, 5e-8)) == pytest.approx(
        [0.0058, 0.0023, 0.00002, 0.000016], rel=1e-9)


# A tail of either sign may take 0.5 % of its half's energy, and at least 0.1 fJ, a tenth of the
# specification's 5 % or 1 fJ.
@pytest.mark.parametrize("energy, tail, expected", [
    (1.0, 0.005005, False),
    (1.0, 0.004995, True),
    (1.0, -0.005005, False),
    (-1.0, 0.004995, True),
    (-1.0, 0.005005, False),
    (0.001, 0.0001001, False),
    (0.001, 0.0000999, True),
    (0.001, -0.0001001, False),
    (0.001, -0.0000999, True),
])
def test_settled(energy, tail, expected):
    assert settled(energy, tail) is expected


# A FAKE RUNNER FOR PIN ENERGY DECKS
# Each half's supply charge gives quiet_energy (pJ, by input edge) once the leakage of the state
# that the half ends in is added, and each tail gives tail(edge, slew, run) pJ beyond leakage,
# where run counts the decks of that slew so far. The output ends each half at level plus ends (V)
# and swings down by dips[0] and up by dips[1].
def quiet_energy(edge, slew):
    return (0.002 if edge == "rise" else 0.0015) + 0.001 * slew


def no_tail(edge, slew, run):
    return 0.0


CHARGES = re.compile(r"^meas tran (charge1|tail1|charge2|tail2) integ i\(VVDD\) from=(\S+) to=(\S+)$",
                     re.M)


class PinRunner:
    def __init__(self, folder, level, energy=quiet_energy, tail=no_tail, ends=(0.0, 0.0), dips=(0.0, 0.0)):
        self.folder = folder
        self.level = level
        self.energy = energy
        self.tail = tail
        self.ends = ends
        self.dips = dips
        self.windows = {}
        self.names = []

    def submit(self, name, text):
        temper = float(re.search(r"^\.temp (\S+)$", text, re.M).group(1))
        vdd = float(re.search(r"^VVDD VDD 0 (\S+)$", text, re.M).group(1))
        cell = re.search(r"^XDUT .* (\S+)$", text, re.M).group(1)
        pin = re.search(r"^VIN (\w+) 0 PWL", text, re.M).group(1)
        sides = {p: int(float(v) > 0) for p, v in re.findall(r"^VSIDE_(\w+) \w+ 0 (\S+)$", text, re.M)}
        leakage = fake_leakage(cell)
        ends = [leakage[when_of(sorted({**sides, pin: value}.items()))] * 1e-12 for value in (1, 0)]
        slews = [float(s) for s in re.findall(r"^\* POINT \d+: input slew (\S+) ns$", text, re.M)]
        spans = CHARGES.findall(text)
        assert len(spans) == 4 * len(slews), name
        lines = []
        for point, slew in enumerate(slews):
            span = {key: (float(since), float(to)) for key, since, to in spans[4 * point:4 * point + 4]}
            self.windows.setdefault(slew, []).append(span)
            run = len(self.windows[slew])
            charges = {}
            for key, edge, power in (("1", "rise", ends[0]), ("2", "fall", ends[1])):
                since, to = span[f"charge{key}"]
                charges[f"charge{key}"] = -(self.energy(edge, slew) * 1e-12 + power * (to - since)) / vdd
                since, to = span[f"tail{key}"]
                charges[f"tail{key}"] = -(self.tail(edge, slew, run) * 1e-12 + power * (to - since)) / vdd
            lines.append(
                f"egc point={point} " + " ".join(f"{key}={value:.12e}" for key, value in charges.items())
                + f" end1={self.level + self.ends[0]} end2={self.level + self.ends[1]}"
                f" low={self.level - self.dips[0]} high={self.level + self.dips[1]}"
                f" temper={temper} vdd={vdd}")
        self.names.append(name)
        return done(Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", "\n".join(lines) + "\n"))


# A pilot's corners, fixed. Slews 0.02 and 3.2 ns, loads 0.001 and 0.4 pF, spans and fastest
# output slews in s.
ESTIMATE = ([0.02, 3.2], [0.001, 0.4], [[5e-11, 2e-9], [1e-9, 3e-9]], [[1e-11, 1e-9], [5e-10, 1.5e-9]])
SLEWS = [0.02, 0.1, 0.4, 1.6]


def pin_energy(runner, header, cell=NAND, pin="A", state=(("B", 0),)):
    name, ports = cell
    setup = fake_setup(name, ports, runner, header)
    run = ArcRun(setup, next(a for a in arcs(name) if a.pin == pin))
    run.estimate = ESTIMATE
    return PinEnergy(setup, pin, state, run)


# nand2 A when !B holds its output high, mux2 S when !A0&!A1 holds it low. Each toggle's energy
# comes back with the leakage of the state that each half ends in taken off.
@pytest.mark.parametrize("cell, pin, state, level", [
    (NAND, "A", (("B", 0),), 1.2),
    (MUX, "S", (("A0", 0), ("A1", 0)), 0.0),
])
def test_pin_energy_summary(tmp_path, header, cell, pin, state, level):
    runner = PinRunner(tmp_path, level)
    energy = pin_energy(runner, header, cell, pin, state)
    summary = energy.summary(SLEWS)
    assert (summary["pin"], summary["when"], summary["state"]) == (pin, when_of(state), dict(state))
    assert (summary["load"], summary["level"], summary["index_1"]) == (0.001, level, SLEWS)
    assert summary["rise_power"] == pytest.approx([quiet_energy("rise", s) for s in SLEWS], rel=1e-7)
    assert summary["fall_power"] == pytest.approx([quiet_energy("fall", s) for s in SLEWS], rel=1e-7)
    assert summary["excursion"] == [0.0] * len(SLEWS)
    assert all(len(windows) == 1 for windows in runner.windows.values())
    assert summary["transients"] == len(SLEWS) and summary["runs"] == 1
    assert re.search(r"^CLOAD \w+ 0 1e-15$", next(iter(energy.decks.values())), re.M)


# The excursion is the larger swing off the held level, whichever way it goes.
@pytest.mark.parametrize("dips, excursion", [((0.05, 0.02), 0.05), ((0.01, 0.04), 0.04)])
def test_pin_energy_excursion(tmp_path, header, dips, excursion):
    summary = pin_energy(PinRunner(tmp_path, 1.2, dips=dips), header).summary(SLEWS)
    assert summary["excursion"] == pytest.approx([excursion] * len(SLEWS), abs=1e-12)


# A tail past its bound on the first deck of slew 0.4 ns, on either half, runs that slew again
# with its hold time doubled. One just inside runs once. The floor rules at these energies, the
# share at 1 pJ.
def first_tail(edge_past, size):
    def tail(edge, slew, run):
        return size(slew) if edge == edge_past and slew == 0.4 and run == 1 else 0.0
    return tail


def large_quiet(edge, slew):
    return 1.0 + quiet_energy(edge, slew)


@pytest.mark.parametrize("energy, edge, factor, again", [
    (quiet_energy, "rise", 1.01, True),
    (quiet_energy, "rise", 0.99, False),
    (quiet_energy, "fall", 1.01, True),
    (quiet_energy, "fall", 0.99, False),
    (large_quiet, "fall", 1.01, True),
    (large_quiet, "fall", 0.99, False),
])
def test_unsettled_tail_runs_again(tmp_path, header, energy, edge, factor, again):
    def size(slew):
        return factor * max(TAIL_SHARE * energy(edge, slew), TAIL_FLOOR)

    runner = PinRunner(tmp_path, 1.2, energy=energy, tail=first_tail(edge, size))
    quiet = pin_energy(runner, header)
    summary = quiet.summary(SLEWS)
    assert summary["rise_power"] == pytest.approx([energy("rise", s) for s in SLEWS], rel=1e-7)
    assert [len(runner.windows[s]) for s in SLEWS] == [1, 1, 2 if again else 1, 1]
    if again:
        high = quiet.arc_run._window(0.4, quiet.load)[0]
        for run, span in enumerate(runner.windows[0.4]):
            _, middle = span["charge1"]
            assert middle == pytest.approx(quiet.setup.pulse(0.4, START, high * 2 ** run)[1], rel=1e-5)


def test_tail_never_settles(tmp_path, header):
    runner = PinRunner(tmp_path, 1.2, tail=lambda edge, slew, run: 2 * TAIL_FLOOR if slew == 0.1 else 0.0)
    with pytest.raises(RunError, match="A when !B: the supply current has not settled at slew 0.1$"):
        pin_energy(runner, header).summary(SLEWS)
    assert len(runner.windows[0.1]) == SETTLE_TRIES


# The output must end each half within SETTLED of the supply of its held level.
@pytest.mark.parametrize("ends, holds", [
    ((-(SETTLED + 0.001) * VDD, 0.0), False),
    ((-(SETTLED - 0.001) * VDD, 0.0), True),
    ((0.0, -(SETTLED + 0.001) * VDD), False),
    ((0.0, -(SETTLED - 0.001) * VDD), True),
])
def test_output_holds(tmp_path, header, ends, holds):
    quiet = pin_energy(PinRunner(tmp_path, 1.2, ends=ends), header)
    if holds:
        quiet.summary(SLEWS)
        return
    with pytest.raises(RunError, match=r"A when !B: the output does not hold at 1.2 V"):
        quiet.summary(SLEWS)


def drop_last_line(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


def swap_points(text):
    return text.replace("egc point=0 ", "egc point=X ").replace("egc point=1 ", "egc point=0 ") \
        .replace("egc point=X ", "egc point=1 ")


@pytest.mark.parametrize("edit, says", [
    (lambda text: re.sub(r" tail2=\S+", "", text), "measurement tail2 missing"),
    (lambda text: re.sub(r" end1=\S+", "", text), "measurement end1 missing"),
    (lambda text: re.sub(r"charge1=\S+", "charge1=", text), "measurement charge1 has no value"),
    (lambda text: re.sub(r"high=\S+", "high=inf", text), "measurement high is inf"),
    (drop_last_line, "3 points printed for 4 in the deck"),
    (swap_points, "point 0 echoes point 1"),
])
def test_pin_energy_garbled(tmp_path, header, edit, says):
    runner = Edited(PinRunner(tmp_path, 1.2), edit)
    with pytest.raises(RunError, match=says):
        pin_energy(runner, header).summary(SLEWS)


# AN ARC WITH QUIET STATES
# The pin's first arc measures its quiet states after its own grid, on its final slews at the
# pilot's smallest load, and says so on its progress line. The arc's energy bends, so its slew
# axis grows past the kit's.
class BothRunner:
    def __init__(self, folder):
        self.timing = FakeRunner(straight, folder, kinked(0.05, 0.0))
        self.quiet = PinRunner(folder, 1.2)

    def submit(self, name, text):
        runner = self.quiet if text.startswith("* egcarry pin energy points") else self.timing
        return runner.submit(name, text)


def test_arc_with_quiet_state(tmp_path, header, capsys):
    name, ports = NAND
    setup = fake_setup(name, ports, BothRunner(tmp_path), header)
    arc = next(a for a in arcs(name) if a.pin == "A")
    summary, failure, run, energies, pin_summaries = char._arc(setup, arc, AXIS_SLEWS, AXIS_LOADS,
                                                               [(("B", 0),)])
    assert failure is None and len(summary["index_1"]) > len(AXIS_SLEWS)
    assert [(p["pin"], p["when"], p["load"]) for p in pin_summaries] == [("A", "!B", AXIS_LOADS[0])]
    assert pin_summaries[0]["index_1"] == summary["index_1"]
    expected = [quiet_energy("rise", s) for s in summary["index_1"]]
    assert pin_summaries[0]["rise_power"] == pytest.approx(expected, rel=1e-7)
    assert set(energies[0].decks) == set(setup.runner.quiet.names)
    assert not set(energies[0].decks) & set(run.decks)
    line = capsys.readouterr().err.splitlines()[-1]
    assert line.endswith(f"{summary['transients']} transients, 1 states holding the output")


# ENERGY ROWS MAY FALL (design review, finding 12)
# An energy that falls with load, as the kit's own rows do at large loads, is written as it is;
# only delay and slew rows must rise along the load axis.
def falling(edge, slew, load):
    return 0.02 - 0.01 * load + 0.001 * slew


def test_falling_energy_row_kept(tmp_path, header):
    run = energy_run(falling, tmp_path, header)
    slews, loads, _ = run.characterise(AXIS_SLEWS, AXIS_LOADS)
    for name in ("rise_power", "fall_power"):
        for row in run.table(name, slews, loads):
            assert all(b < a for a, b in zip(row, row[1:]))
