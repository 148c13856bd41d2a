import json
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from egcarry import cli, effort, paths
from egcarry.cells import arcs, cell
from egcarry.char.setup import Setup
from egcarry.corners import corner
from egcarry.pending import read as read_pending
from egcarry.spice.measure import records
from egcarry.spice.run import Result, RunError, Runner
from egcarry.waveform import read as read_shape

SLEWS = {"rise": 0.057, "fall": 0.050}
INVERTER = arcs("sg13g2_inv_1")[0]
NAND_A, NAND_B = arcs("sg13g2_nand2_2")

# Written capacitances (pF) of the typ_nom_25 char records, extracted view.
CIN = {"sg13g2_inv_1": 0.00228, "sg13g2_nand2_2": 0.00438}


@pytest.fixture(scope="module")
def schematic(kit):
    return paths.setting(kit, corner("typ_nom_25", kit), ["sg13g2_inv_1", "sg13g2_nand2_2"], "schematic")


# LINE FIT
# Points off the line d = 10 h + 20 (ps) by c (1, -1, -1, 1, 0, 0). The pattern sums to zero and
# so does its product with h, so the least-squares line stays d = 10 h + 20 and the residuals are
# the pattern itself. The worst lies at h = 1, |c| / (30 + c).
FANOUTS = (1, 2, 3, 4, 6, 8)
PATTERN = (1, -1, -1, 1, 0, 0)


def bent(c):
    return [(10 * h + 20 + c * k) * 1e-3 for h, k in zip(FANOUTS, PATTERN)]


def test_fit_on_a_line():
    line = effort.fit(FANOUTS, bent(0))
    assert line.a == pytest.approx(0.010, rel=1e-12) and line.b == pytest.approx(0.020, rel=1e-12)
    assert line.residual == pytest.approx(0, abs=1e-12) and line.passed


@pytest.mark.parametrize("c, worst, passed", [
    (1.55, 1.55 / 31.55, True),      # 4.91 %
    (1.60, 1.60 / 31.60, False),     # 5.06 %
    (-1.40, 1.40 / 28.60, True),     # 4.90 %
    (-1.45, 1.45 / 28.55, False),    # 5.08 %
])
def test_fit_residual_limit(c, worst, passed):
    line = effort.fit(FANOUTS, bent(c))
    assert line.a == pytest.approx(0.010, rel=1e-9) and line.b == pytest.approx(0.020, rel=1e-9)
    assert line.residual == pytest.approx(worst, rel=1e-9)
    assert line.passed is passed


def test_fit_worst_in_both_orders():
    # The same point off the line, first at h = 8 and then at h = 1.
    for points in ([0.030, 0.040, 0.050, 0.060, 0.080, 0.110], [0.040, 0.040, 0.050, 0.060, 0.080, 0.100]):
        line = effort.fit(FANOUTS, points)
        expected = max(abs(d - (line.a * h + line.b)) / d for h, d in zip(FANOUTS, points))
        assert line.residual == pytest.approx(expected, rel=1e-12) and line.residual > 0.01


@pytest.mark.parametrize("fanouts, delays", [
    ((1, 2, 3), [0.03, 0.04]),                     # a point missing
    ((1,), [0.03]),                                # one fanout
    ((2, 2), [0.03, 0.04]),                        # one fanout twice
    ((1, 2), [0.03, 0.0]),
    ((1, 2), [0.03, float("nan")]),
    ((1, 2), [0.03, None]),
])
def test_fit_refuses(fanouts, delays):
    with pytest.raises(effort.EffortError):
        effort.fit(fanouts, delays)


# TAU, G AND P
def test_hand_calculation_on_two_points():
    # Inverter 20 ps at h = 1 and 50 ps at h = 4: tau 10 ps, p_inv 1. Gate 45 and 105 ps: a 20 ps,
    # b 25 ps, so g 2, p 2.5, p / p_inv 2.5.
    inverter = effort.fit((1, 4), [0.020, 0.050])
    gate = effort.fit((1, 4), [0.045, 0.105])
    row = effort.convert("sg13g2_nand2_2", "A", "", "fall", gate, inverter)
    assert row.tau == pytest.approx(0.010, rel=1e-9)
    assert row.g == pytest.approx(2.0, rel=1e-9)
    assert row.p == pytest.approx(2.5, rel=1e-9)
    assert row.p_over_p_inv == pytest.approx(2.5, rel=1e-9)


def made_up_lines(gate_rise, gate_fall, inverter_rise=(0.010, 0.015), inverter_fall=(0.020, 0.020)):
    line = lambda ab: effort.Line(ab[0], ab[1], 0.01)
    return {("sg13g2_inv_1", "A", "", "rise"): line(inverter_rise),
            ("sg13g2_inv_1", "A", "", "fall"): line(inverter_fall),
            ("sg13g2_nand2_2", "A", "", "rise"): line(gate_rise),
            ("sg13g2_nand2_2", "A", "", "fall"): line(gate_fall)}


def test_each_edge_takes_its_own_tau():
    # tau 10 ps rise and 20 ps fall, p_inv 1.5 rise and 1.0 fall. One gate line on both edges.
    rows, misses = effort.table(made_up_lines((0.030, 0.045), (0.030, 0.045)))
    assert not misses
    found = {(r.cell, r.edge): r for r in rows}
    rise, fall = found[("sg13g2_nand2_2", "rise")], found[("sg13g2_nand2_2", "fall")]
    assert (rise.tau, rise.g, rise.p, rise.p_over_p_inv) == pytest.approx((0.010, 3.0, 4.5, 3.0))
    assert (fall.tau, fall.g, fall.p, fall.p_over_p_inv) == pytest.approx((0.020, 1.5, 2.25, 2.25))
    assert found[("sg13g2_inv_1", "rise")].g == pytest.approx(1.0)
    assert found[("sg13g2_inv_1", "fall")].p_over_p_inv == pytest.approx(1.0)


def test_made_up_nand_larger_g_on_the_series_edge():
    # Output falling through two nmos in series against rising through one pmos of two.
    rows, _ = effort.table(made_up_lines((0.012, 0.020), (0.044, 0.030)))
    found = {r.edge: r.g for r in rows if r.cell == "sg13g2_nand2_2"}
    assert found["fall"] > found["rise"]


def test_missed_line_not_written():
    lines = made_up_lines((0.030, 0.045), (0.030, 0.045))
    lines[("sg13g2_nand2_2", "A", "", "fall")] = effort.Line(0.03, 0.045, 0.0501)
    rows, misses = effort.table(lines)
    assert [(r.cell, r.edge) for r in rows if r.cell == "sg13g2_nand2_2"] == [("sg13g2_nand2_2", "rise")]
    assert [name for name, _ in misses] == ["effort:sg13g2_nand2_2:A_fall"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_line_missing_or_missed(edge):
    lines = made_up_lines((0.030, 0.045), (0.030, 0.045))
    inverter = ("sg13g2_inv_1", "A", "", edge)
    lines[inverter] = effort.Line(0.010, 0.015, 0.0501)
    with pytest.raises(effort.EffortError, match=f"the {edge} line of sg13g2_inv_1 A misses by 5.0 %"):
        effort.table(lines)
    del lines[inverter]
    with pytest.raises(effort.EffortError, match=f"no {edge} line of sg13g2_inv_1 A"):
        effort.table(lines)


# DECK
def source_points(deck):
    match = re.search(r"^VIN in 0 PWL\(([^)]*)\)$", deck, re.M)
    assert match, "no VIN line"
    numbers = [float(x) for x in match.group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("corner_name, configuration", [("typ_nom_25", "signoff/egcarry.toml"),
                                                         ("slow_0.6_-55", "signoff/egcarry_edges.toml")])
def test_input_is_char_pwl(kit, corner_name, configuration):
    at = corner(corner_name, kit)
    s = paths.setting(kit, at, ["sg13g2_inv_1", "sg13g2_nand2_2"], "schematic")
    shape = read_shape(configuration)
    assert s.shape == shape
    slews = {"rise": 0.61, "fall": 0.74}
    setup = Setup(kit=kit, corner=at, view="schematic", cell=cell("sg13g2_nand2_2"), netlist=None,
                  ports=(), header=s.header, runner=None, shape=shape)
    fall_at = paths.RISE_AT + effort.HALF_SLEWS * 0.74e-9
    expected = ([(0.0, 0.0)] + setup.edge(slews["rise"], "rise", paths.RISE_AT)
                + setup.edge(slews["fall"], "fall", fall_at))
    points = source_points(effort.deck(s, NAND_A, CIN["sg13g2_nand2_2"], CIN["sg13g2_inv_1"], slews))
    assert len(points) == len(expected) == 2 * len(shape.points) + 1
    for (t, v), (te, ve) in zip(points, expected):
        assert t == pytest.approx(te, rel=1e-8, abs=1e-18)
        assert v == pytest.approx(ve, rel=1e-8, abs=1e-12)


def test_deck_filled(schematic):
    deck = effort.deck(schematic, NAND_A, 0.00438, 0.00228, SLEWS)
    assert "{{" not in deck
    assert deck.splitlines()[0].startswith("* egcarry effort: sg13g2_nand2_2 A->Y with B = 1, h = 1, 2, 3, 4, 6, 8")
    assert "set num_threads=1" in deck and ".temp 25" in deck and "VVDD VDD 0 1.2" in deck

    # Shaping stage and gate under test, the side input tied high, each with the load stages.
    assert "XSHAPE shaped in VDD VDD VSS sg13g2_nand2_2" in deck
    assert "XGATE out shaped VDD VDD VSS sg13g2_nand2_2" in deck
    assert "XSHAPELOAD shaped VDD VSS effort_load m={n}" in deck
    assert "XLOAD out VDD VSS effort_load m={n}" in deck
    assert deck.count("sg13g2_inv_1 m=1") == 5

    # n = h 4.38 / 2.28 fF at each h, one reset a point.
    assert re.findall(r"^alterparam n = (\S+)$", deck, re.M) == ["1.92105", "3.84211", "5.76316", "7.68421",
                                                                 "11.5263", "15.3684"]
    assert deck.count("\nreset\n") == 6

    # The first half's output rises from the pin's fall, the second's falls from its rise.
    assert "meas tran delay1 trig v(shaped) val=0.6 td=0 fall=1 targ v(out) val=0.6 td=0 rise=1" in deck
    assert "meas tran delay2 trig v(shaped) val=0.6 td=1.24e-09 rise=1 targ v(out) val=0.6 td=1.24e-09 fall=1" in deck
    assert "meas tran settle2 find v(out) at=2.38e-09" in deck


def test_positive_gate_edges(schematic, kit):
    s = paths.setting(kit, corner("typ_nom_25", kit), ["sg13g2_inv_1", "sg13g2_buf_8"], "schematic")
    deck = effort.deck(s, arcs("sg13g2_buf_8")[0], 0.006, 0.00228, SLEWS)
    assert "meas tran delay1 trig v(shaped) val=0.6 td=0 rise=1 targ v(out) val=0.6 td=0 rise=1" in deck


def test_free_input_takes_the_first_side_state(kit):
    arc = [a for a in arcs("sg13g2_mux2_1") if a.pin == "A0"][0]
    assert arc.free == ("A1",)
    s = paths.setting(kit, corner("typ_nom_25", kit), ["sg13g2_inv_1", "sg13g2_mux2_1"], "schematic")
    deck = effort.deck(s, arc, 0.003, 0.00228, SLEWS)
    wired = dict(zip(s.ports["sg13g2_mux2_1"], re.search(r"^XGATE (.*) sg13g2_mux2_1$", deck, re.M).group(1).split()))
    assert wired["A1"] == "VSS" and wired["S"] == "VSS" and wired["A0"] == "shaped"


def test_pending_key_forms():
    assert effort.key("sg13g2_inv_1", "A", "", "rise") == "effort:sg13g2_inv_1:A_rise"
    name = effort.key("sg13g2_a21oi_1", "B1", "!A1&!A2", "fall")
    assert name == "effort:sg13g2_a21oi_1:B1_!A1&!A2_fall"
    assert effort.KEY.fullmatch(name)["when"] == "!A1&!A2"


# NGSPICE OUTPUT
class Printed:
    def __init__(self, folder, text):
        self.folder, self.text = folder, text

    def run(self, name, text):
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", self.text)


def point_line(point, **changes):
    h = FANOUTS[point]
    values = dict(point=point, h=h, multiplier=h, delay1=(20 + 10 * h) * 1e-12, settle1=1.2, shaped1=0.0,
                  delay2=(25 + 12 * h) * 1e-12, settle2=0.0, shaped2=1.2, temper=25, vdd=1.2)
    values.update(changes)
    return "egc " + " ".join(f"{k}={v}" for k, v in values.items() if v is not None) + "\n"


def printed(changes=None, drop=None):
    return "".join(point_line(k, **(changes or {}).get(k, {})) for k in range(6) if k != drop)


def test_run_parses(schematic, tmp_path):
    delays, _ = effort.spice(schematic, INVERTER, 0.00228, 0.00228, SLEWS, Printed(tmp_path, printed()))
    assert delays["rise"] == pytest.approx([0.030, 0.040, 0.050, 0.060, 0.080, 0.100])
    assert delays["fall"] == pytest.approx([0.037, 0.049, 0.061, 0.073, 0.097, 0.121])

    # Just inside the settle limit.
    effort.spice(schematic, INVERTER, 0.00228, 0.00228, SLEWS,
                 Printed(tmp_path, printed({2: {"settle1": 1.1761, "shaped2": 1.1761, "settle2": 0.0239}})))


# SETTLE RETRIES
# A deck whose output has not settled runs again with halves twice as long, up to 80 input slews.
class Settling(Printed):
    def __init__(self, folder, settles_at):
        super().__init__(folder, "")
        self.settles_at, self.names = settles_at, []

    def run(self, name, text):
        self.names.append(name)
        half = int(re.search(r"half(\d+)$", name).group(1))
        self.text = printed() if half >= self.settles_at else printed({4: {"settle1": 1.1}})
        return super().run(name, text)


@pytest.mark.parametrize("settles_at, halves", [(20, [20]), (40, [20, 40]), (80, [20, 40, 80])])
def test_unsettled_runs_again(schematic, tmp_path, settles_at, halves):
    runner = Settling(tmp_path, settles_at)
    delays, _ = effort.settled_spice(schematic, INVERTER, 0.00228, 0.00228, SLEWS, runner)
    assert delays["rise"] == pytest.approx([0.030, 0.040, 0.050, 0.060, 0.080, 0.100])
    assert [int(name.rsplit("half", 1)[1]) for name in runner.names] == halves


def test_never_settles(schematic, tmp_path):
    runner = Settling(tmp_path, 160)
    with pytest.raises(effort.Unsettled, match="not settled with halves of 80 input slews: out at 1.1 V"):
        effort.settled_spice(schematic, INVERTER, 0.00228, 0.00228, SLEWS, runner)
    assert len(runner.names) == 3


# A garbled run fails at once, without a second try.
def test_garbled_not_run_again(schematic, tmp_path):
    runner = Settling(tmp_path, 20)
    runner.run = lambda name, text: (runner.names.append(name), Printed.run(runner, name, text))[1]
    runner.text = printed(drop=3)
    with pytest.raises(RunError):
        effort.settled_spice(schematic, INVERTER, 0.00228, 0.00228, SLEWS, runner)
    assert len(runner.names) == 1


@pytest.mark.parametrize("text", [
    "",
    printed(drop=3),                                              # a point missing
    printed(drop=5),                                              # the last point missing
    point_line(1) + point_line(0) + "".join(point_line(k) for k in range(2, 6)),     # swapped
    printed({2: {"delay2": None}}),                               # a measurement missing
    printed({2: {"delay1": ""}}),                                 # a failed measurement
    printed({2: {"delay1": -1e-12}}),
    printed({4: {"settle1": 1.1759}}),                            # out just past 2 % under its rail
    printed({4: {"shaped1": 0.0241}}),                            # shaped just past 2 % over its rail
    printed({0: {"temper": 27}}),
    printed({0: {"vdd": 1.08}}),
    printed({3: {"h": 5}}),
    printed({3: {"multiplier": 4.0001}}),                         # the reset did not take
    printed({3: {"temper": None}}),
    "egc point=0 garbled\n",
])
def test_run_garbled(schematic, tmp_path, text):
    with pytest.raises(RunError):
        effort.spice(schematic, INVERTER, 0.00228, 0.00228, SLEWS, Printed(tmp_path, text))


# REAL RUNS (schematic view, typ_nom_25)
@pytest.fixture(scope="module")
def measured(kit, schematic, tmp_path_factory):
    runner = Runner(kit, jobs=3, build=tmp_path_factory.mktemp("effort"))
    units = {"inv": INVERTER, "A": NAND_A, "B": NAND_B}
    try:
        with ThreadPoolExecutor(max_workers=len(units)) as pool:
            jobs = {name: pool.submit(effort.spice, schematic, arc, CIN[arc.cell], CIN["sg13g2_inv_1"],
                                      SLEWS, runner) for name, arc in units.items()}
            return {name: job.result()[0] for name, job in jobs.items()}
    finally:
        runner.close()


def real_lines(measured, pin):
    lines = {}
    for edge in effort.EDGES:
        lines[("sg13g2_inv_1", "A", "", edge)] = effort.fit(FANOUTS, measured["inv"][edge])
        lines[("sg13g2_nand2_2", pin, "", edge)] = effort.fit(FANOUTS, measured[pin][edge])
    return lines


# Two nmos in series pull the output down, one pmos of two parallel pulls it up: the count of
# series devices puts the larger g on the falling output. In our runs the two g differ by only 2
# to 8 %, and pin B, at the bottom of the stack, had g 1.298 rise and 1.207 fall in the run of this
# test (schematic view). We have not found why. Pin B stays in as a listed miss (signoff/pending).
@pytest.mark.parametrize("pin", ["A", pytest.param("B", marks=pytest.mark.xfail(
    strict=True, reason="pin B: larger g on the rising output in this setup (1.298 against 1.207)"))])
def test_real_nand_larger_g_on_the_series_edge(measured, pin):
    rows, misses = effort.table(real_lines(measured, pin))
    assert not misses
    found = {r.edge: r.g for r in rows if r.cell == "sg13g2_nand2_2"}
    assert found["fall"] > found["rise"]


def test_real_delays_rise_with_h(measured):
    for name, delays in measured.items():
        for edge in effort.EDGES:
            assert all(b > a for a, b in zip(delays[edge], delays[edge][1:])), (name, edge)
            assert 0.01 < delays[edge][0] < delays[edge][-1] < 0.5


def test_multiplier_against_two_instances(kit, schematic, tmp_path):
    """m = 2 on each load gives the delays of two instances within 0.5 %."""
    deck = effort.deck(schematic, INVERTER, 0.00228, 0.00228, SLEWS, fanouts=(2,))
    assert "alterparam n = 2\n" in deck
    two = deck
    for line in ("XSHAPELOAD shaped VDD VSS effort_load m={n}", "XLOAD out VDD VSS effort_load m={n}"):
        assert two.count(line) == 1
        name, rest = line.split(" ", 1)
        rest = rest.replace(" m={n}", "")
        two = two.replace(line, f"{name}A {rest}\n{name}B {rest}")
    runner = Runner(kit, jobs=2, build=tmp_path)
    try:
        found = []
        for label, text in (("multiplier", deck), ("instances", two)):
            result = runner.run(f"effort_{label}", text)
            found.append(records(result, effort.FIELDS)[0])
    finally:
        runner.close()
    multiplier, instances = found
    for field in ("delay1", "delay2"):
        assert multiplier[field] == pytest.approx(instances[field], rel=0.005)


# CHAR RECORDS
def place_record(build, name, record):
    path = build / "char" / "typ_nom_25" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": name, "corner": "typ_nom_25", **record}))
    return path


def test_capacitance_of_record(tmp_path):
    place_record(tmp_path, "sg13g2_nand2_2", {"status": "passed", "capacitance": {"A": {"capacitance": 0.00438}}})
    assert effort.capacitance(tmp_path, "typ_nom_25", "sg13g2_nand2_2", "A") == 0.00438


@pytest.mark.parametrize("record", [
    None,
    {"status": "failed", "capacitance": {"A": {"capacitance": 0.00438}}},
    {"status": "passed", "capacitance": {"B": {"capacitance": 0.00438}}},
    {"status": "passed", "capacitance": {"A": {"capacitance": 0}}},
    {"status": "passed", "capacitance": {"A": {"capacitance": "0.00438"}}},
    {"status": "passed", "capacitance": []},
])
def test_capacitance_record_missing_or_garbled(tmp_path, record):
    if record is not None:
        place_record(tmp_path, "sg13g2_nand2_2", record)
    with pytest.raises(effort.EffortError, match="run 'egcarry char' for sg13g2_nand2_2 at typ_nom_25"):
        effort.capacitance(tmp_path, "typ_nom_25", "sg13g2_nand2_2", "A")


def test_command_without_char_records(kit, tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "effort", "--corners", "typ_nom_25", "--view", "schematic",
                     "-j", "1"]) == 1
    assert "sg13g2_inv_1.json missing: run 'egcarry char'" in capsys.readouterr().err

    # FO4 slews present, a cell's record missing.
    place_record(tmp_path, "sg13g2_inv_1", {"status": "passed", "capacitance": {
        "A": {"capacitance": 0.00228, "fo4_slew": SLEWS}}})
    with pytest.raises(effort.EffortError, match="sg13g2_nand2_2.json missing: run 'egcarry char'"):
        effort.check(kit, [corner("typ_nom_25", kit)], None, [], "schematic", tmp_path)


# PENDING ROWS
ITEMS = [("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall", "typ_nom_25", 0.0501),
         ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall", "slow_0.6_-55", 0.0499),
         ("effort:sg13g2_inv_1:A_rise", "typ_nom_25", 0.02)]


def pending_rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path)


def test_pending_right(tmp_path):
    rows = pending_rows(tmp_path, "effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.0 % at typ_nom_25\n"
                                  "chain:stage:2_fall  STA -12.6 % at typ_nom_25\n")
    assert effort.check_pending(ITEMS, rows) == []


@pytest.mark.parametrize("text, says", [
    ("", "misses by 5.0 % and has no pending row"),
    ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.3 % at typ_nom_25\n", "does not give the 5.0 %"),
    ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.0 % at typ_nom_25 and 5.0 % at slow_0.6_-55\n",
     "names slow_0.6_-55, where it is within 5 %"),
    ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.0 % at typ_nom_25\n"
     "effort:sg13g2_inv_1:A_rise  2.0 % at typ_nom_25\n", "names typ_nom_25, where it is within 5 %"),
    ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.0 % at typ_nom_25\n"
     "effort:sg13g2_inv_1:A_up  at typ_nom_25\n", "is not effort:CELL:PIN_WHEN_EDGE"),
    ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.0 %\n", "names no corner"),
    ("effort:sg13g2_a21oi_1:B1_!A1&!A2_fall  worst residual 5.0 % at typ_nom_25\n"
     "effort:sg13g2_nand2_2:C_rise  6.0 % at typ_nom_25\n", "names nothing that was run"),
])
def test_pending_wrong(tmp_path, text, says):
    problems = effort.check_pending(ITEMS, pending_rows(tmp_path, text))
    assert any(says in problem for problem in problems), problems


# BESIDE THE TUTORIAL
# Each cell's range over its written lines, the least and greatest in either order, beside the
# slide's figures; a cell with no line written says so.
def made_up_row(cell_name, g, p_over_p_inv, pin="A", edge="rise"):
    return effort.Row(cell_name, pin, "", edge, g, 2 * p_over_p_inv, p_over_p_inv, 0.012, 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_markdown_ranges(kit, order):
    rows = [made_up_row("sg13g2_xor2_1", 1.9, 4.1, "A"), made_up_row("sg13g2_xor2_1", 2.4, 3.2, "B"),
            made_up_row("sg13g2_inv_1", 1.0, 1.0)][::order]
    text = effort.markdown_text(rows, corner("slow_0.6_-55", kit), "extracted", "shape.toml")
    assert "| XOR | 1.69 | 2.97 | sg13g2_xor2_1 | 1.90 to 2.40 | 3.20 to 4.10 | 2 |" in text
    assert "| Inverter | 1.00 | 1.00 | sg13g2_inv_1 | 1.00 | 1.00 | 1 |" in text
    assert "| Mux | 1.68 | 2.93 | sg13g2_mux2_1 | no line written | no line written | 0 |" in text
    assert "slow_0.6_-55, models extrapolated, extracted view" in text


def test_markdown_not_extrapolated(kit):
    text = effort.markdown_text([], corner("typ_nom_25", kit), "extracted", "shape.toml")
    assert "extrapolated" not in text and text.count("no line written | no line written | 0 |") == 3
