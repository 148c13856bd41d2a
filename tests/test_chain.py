import importlib.util
import math
import re
from pathlib import Path

import pytest

from egcarry import chain
from egcarry.bisect import BisectError, bisect
from egcarry.cells import cell
from egcarry.char.setup import Setup

from egcarry.corners import corner
from egcarry.kit import KitError
from egcarry.spice.run import Result, RunError, Runner, render
from egcarry.waveform import Shape, read

CASE = Path(__file__).parent / "cases" / "chain"


# A MADE-UP DELAY CURVE
# Delay in ps against load in fF, rising and slightly bent like a gate's.
def delay_curve(load):
    return 20.0 + 3.0 * load + 0.02 * load ** 2


LOW, HIGH, TOLERANCE = 1.0, 30.0, 0.005
# The two ends, then ceil(log2(29 / 0.005)) = 13 halvings.
NEEDED = 15


# BISECTION
def test_bisect_finds_match():
    found = bisect(delay_curve, delay_curve(8.6), LOW, HIGH, NEEDED, TOLERANCE)
    assert found.evaluations == NEEDED
    assert found.low <= found.value <= found.high
    assert found.high - found.low <= TOLERANCE
    assert found.value == pytest.approx(8.6, abs=TOLERANCE / 10)


def test_bisect_one_step_short():
    with pytest.raises(BisectError, match=f"{NEEDED - 1} evaluations leave the bracket"):
        bisect(delay_curve, delay_curve(8.6), LOW, HIGH, NEEDED - 1, TOLERANCE)


def test_bisect_target_at_an_end():
    found = bisect(delay_curve, delay_curve(LOW), LOW, HIGH, NEEDED, TOLERANCE)
    assert found.value == pytest.approx(LOW, abs=TOLERANCE)


@pytest.mark.parametrize("target, says", [
    (delay_curve(LOW) - 0.01, "below"),
    (delay_curve(HIGH) + 0.01, "above"),
])
def test_bisect_not_bracketed(target, says):
    with pytest.raises(BisectError, match=says):
        bisect(delay_curve, target, LOW, HIGH, NEEDED, TOLERANCE)


def test_bisect_falling_function():
    with pytest.raises(BisectError, match="falls"):
        bisect(lambda x: -delay_curve(x), -delay_curve(8.6), LOW, HIGH, NEEDED, TOLERANCE)


@pytest.mark.parametrize("function, target, low, high, steps, tolerance", [
    (lambda x: math.nan, 40.0, LOW, HIGH, NEEDED, TOLERANCE),       # the function fails
    (lambda x: None, 40.0, LOW, HIGH, NEEDED, TOLERANCE),
    (delay_curve, math.nan, LOW, HIGH, NEEDED, TOLERANCE),
    (delay_curve, 40.0, HIGH, LOW, NEEDED, TOLERANCE),              # bracket upside down
    (delay_curve, 40.0, LOW, LOW, NEEDED, TOLERANCE),
    (delay_curve, 40.0, LOW, HIGH, NEEDED, 0.0),
    (delay_curve, 40.0, LOW, HIGH, 1, TOLERANCE),
    (delay_curve, 40.0, LOW, HIGH, 15.0, TOLERANCE),
])
def test_bisect_garbled(function, target, low, high, steps, tolerance):
    with pytest.raises(BisectError):
        bisect(function, target, low, high, steps, tolerance)


# INPUT SOURCE
SHAPE = Shape(points=((0.0, 0.0), (0.5, 0.2), (1.5, 0.8), (3.0, 1.0)), source="test")


def test_input_points(header):
    # 20-80 % in 50 ps: one table unit is 50 ps, so the edge lasts 150 ps.
    points = chain.input_points(chain.shaped(SHAPE, header, 1.2), 0.05, 1.2, rise_at=1e-10,
                                fall_at=2.1e-9)
    expected = [(0.0, 0.0), (1e-10, 0.0), (1.25e-10, 0.24), (1.75e-10, 0.96), (2.5e-10, 1.2),
                (2.1e-9, 1.2), (2.125e-9, 0.96), (2.175e-9, 0.24), (2.25e-9, 0.0)]
    assert len(points) == len(expected)
    for (t, v), (te, ve) in zip(points, expected):
        assert t == pytest.approx(te, rel=1e-12) and v == pytest.approx(ve, rel=1e-12)


def edges(rise, fall):
    return lambda slew, edge: rise if edge == "rise" else fall


GOOD_RISE = [(0.0, 0.0), (8e-11, 1.2)]
GOOD_FALL = [(0.0, 1.2), (8e-11, 0.0)]


@pytest.mark.parametrize("waveform", [
    edges([(0.0, 0.0)], GOOD_FALL),                               # one point
    edges([(0.0, 0.0), (0.0, 1.2)], GOOD_FALL),                   # time stands still
    edges([(1e-11, 0.0), (0.0, 1.2)], GOOD_FALL),                 # time runs back
    edges([(-1e-11, 0.0), (8e-11, 1.2)], GOOD_FALL),              # starts before 0
    edges([(0.0, 0.0), (8e-11, 1.1)], GOOD_FALL),                 # ends short of VDD
    edges([(0.0, 0.0), (4e-11, 1.3), (8e-11, 1.2)], GOOD_FALL),   # above VDD
    edges(GOOD_RISE, [(0.0, 1.2), (8e-11, 0.1)]),                 # fall ends above 0
    edges(GOOD_RISE, GOOD_RISE),                                  # fall that rises
    edges([(0.0, 0.0), (math.nan, 1.2)], GOOD_FALL),
    edges([(0.0, 0.0), (3e-9, 1.2)], GOOD_FALL),                  # runs into the falling edge
])
def test_input_points_garbled(waveform):
    with pytest.raises(chain.ChainError):
        chain.input_points(waveform, 0.05, 1.2, rise_at=1e-10, fall_at=2.1e-9)


# DECKS
@pytest.fixture
def schematic(kit):
    return chain.setting(kit, corner("typ_nom_25", kit), "schematic")


def source_points(deck):
    match = re.search(r"^VIN in 0 PWL\(([^)]*)\)$", deck, re.M)
    assert match, "no VIN line"
    numbers = [float(x) for x in match.group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_chain_deck_source_is_char_pwl(kit, schematic):
    # char's Setup builds each input edge of the same slew with the configuration's shape.
    shape = read(chain.CONFIGURATION)
    setup = Setup(kit=kit, corner=schematic.corner, view="schematic", cell=cell("sg13g2_inv_1"), netlist=None,
                  ports=(), header=schematic.header, runner=None, shape=shape)
    second = chain.RISE_AT + chain.HALF
    expected = ([(0.0, 0.0)] + setup.edge(0.05, "rise", chain.RISE_AT)
                + setup.edge(0.05, "fall", second))
    points = source_points(chain.chain_deck(schematic))
    assert len(points) == len(expected) == 2 * len(shape.points) + 1
    for (t, v), (te, ve) in zip(points, expected):
        assert t == pytest.approx(te, rel=1e-8, abs=1e-18)
        assert v == pytest.approx(ve, rel=1e-8, abs=1e-12)


def test_stage1_deck_source_is_chain_source(schematic):
    assert source_points(chain.stage1_deck(schematic, 0.0086)) == source_points(chain.chain_deck(schematic))


def test_chain_deck_filled(schematic):
    deck = chain.chain_deck(schematic)
    assert "{{" not in deck
    assert deck.splitlines()[0].startswith("* egcarry chain: six stages")
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert ".temp 25" in deck
    assert f".include {schematic.netlists['sg13g2_inv_1']}" in deck
    assert "COUT out 0 1e-14" in deck

    # Thresholds of the shipped header at 1.2 V: 50 % delay, 20-80 % slew.
    assert "trig v(in) val=0.6 td=0 rise=1 targ v(n1) val=0.6 td=0 fall=1" in deck
    assert "trig v(n2) val=0.24 td=0 rise=1 targ v(n2) val=0.96 td=0 rise=1" in deck


def test_template_fields_checked(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* {{a}} {{b}}\n")
    assert render(template, a=1, b=2) == "* 1 2\n"
    with pytest.raises(RunError, match="missing"):
        render(template, a=1)
    with pytest.raises(RunError, match="unused"):
        render(template, a=1, b=2, c=3)


def verilog_instances():
    text = (CASE / "chain.v").read_text()
    found = {}
    for cell, name, pins in re.findall(r"^\s*(sg13g2_\w+) (\w+) \((.*)\);$", text, re.M):
        found[name] = (cell, {pin: net for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", pins)})
    return found


def deck_instances(deck):
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            cell = words[-1]
            found[words[0][1:].lower()] = (cell, dict(zip(chain.PORTS[cell], words[1:-1])))
    return found


def test_deck_wires_the_verilog(schematic):
    deck = chain.chain_deck(schematic)
    verilog = verilog_instances()
    spice = deck_instances(deck)
    assert set(verilog) == set(spice)
    assert len(verilog) == 18
    used = [net for _, pins in spice.values() for net in pins.values()]
    for name, (cell, pins) in verilog.items():
        assert spice[name][0] == cell, name
        nodes = spice[name][1]
        assert nodes["VDD"] == "VDD" and nodes["VSS"] == "VSS", name
        for pin, net in pins.items():
            if net == "1'b1":
                assert nodes[pin] == "VDD", (name, pin)
            elif net == "":
                # An unloaded output: a node on this instance alone.
                assert used.count(nodes[pin]) == 1, (name, pin)
            else:
                assert nodes[pin] == net, (name, pin)

    # The stage table names the same wiring.
    for stage in chain.STAGES:
        cell, pins = verilog[stage.instance]
        assert cell == stage.cell
        assert pins[stage.pin] == stage.input_net
        assert pins["Y"] == stage.output_net


def made_up_netlists(folder, ports):
    (folder / "extracted").mkdir()
    for name in chain.CELLS:
        (folder / "extracted" / f"{name}.spice").write_text(
            f".subckt {name} {' '.join(ports[name])}\n.ends {name}\n")


def test_setting_ports_differ(kit, tmp_path):
    made_up_netlists(tmp_path, dict(chain.PORTS, sg13g2_inv_1=("A", "Y", "VDD", "VSS")))
    with pytest.raises(chain.ChainError, match="ports A Y VDD VSS"):
        chain.setting(kit, corner("typ_nom_25", kit), "extracted", tmp_path)


def test_setting_netlist_missing(kit, tmp_path):
    with pytest.raises(KitError, match="signoff extract signoff/egcarry.toml"):
        chain.setting(kit, corner("typ_nom_25", kit), "extracted", tmp_path)


def test_libraries_missing(tmp_path):
    folder = tmp_path / "lib" / "typ_nom_25"
    folder.mkdir(parents=True)
    (folder / "sg13g2_inv_1.lib").write_text("library (x) {}\n")
    with pytest.raises(chain.ChainError, match="sg13g2_nand2_2.lib missing: run 'make char'"):
        chain.libraries(tmp_path, "typ_nom_25")


# NGSPICE
def test_chain_runs(kit, schematic, tmp_path):
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        measured, result = chain.chain_spice(schematic, runner)
    finally:
        runner.close()
    for input_edge in chain.EDGES:
        spice = measured[input_edge]
        assert spice["input_slew"] == pytest.approx(0.05, rel=0.01)
        delays = [spice["stages"][s.number][0] for s in chain.STAGES]
        slews = [spice["stages"][s.number][1] for s in chain.STAGES]
        assert all(0.01 < d < 0.2 for d in delays), delays
        assert all(0.01 < s < 0.2 for s in slews), slews

        # 50 % to 50 % stage by stage adds up to the whole path.
        assert sum(delays) == pytest.approx(spice["path"], rel=1e-4)


def test_stage1_deck_runs(kit, schematic, tmp_path):
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        small = chain.stage1_spice(schematic, runner, 0.005, "small")
        large = chain.stage1_spice(schematic, runner, 0.010, "large")
    finally:
        runner.close()
    for edge in chain.EDGES:
        assert 0 < small[edge][0] < large[edge][0]
        assert 0 < small[edge][1] < large[edge][1]


class Printed:
    """A runner whose every run prints the given text."""

    def __init__(self, folder, text):
        self.folder, self.text = folder, text

    def run(self, name, text):
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", self.text)


def chain_line(half, **changes):
    rising = half == 1
    values = dict(half=half, input_slew=5e-11, path=3e-10, temper=25, vdd=1.2)
    for stage in chain.STAGES:
        high = (stage.number % 2 == 0) == rising
        values.update({f"delay{stage.number}": 5e-11, f"slew{stage.number}": 4e-11,
                       f"settle{stage.number}": 1.2 if high else 0.0})
    values.update(changes)
    return "egc " + " ".join(f"{k}={v}" for k, v in values.items()) + "\n"


def test_chain_lines_parse(schematic, tmp_path):
    measured, _ = chain.chain_spice(schematic, Printed(tmp_path, chain_line(1) + chain_line(2)))
    assert measured["rise"]["stages"][1] == (pytest.approx(0.05), pytest.approx(0.04))
    assert measured["fall"]["path"] == pytest.approx(0.3)

    # Just inside the limits of settling and input slew.
    text = chain_line(1, settle6=1.1761, input_slew=5.049e-11) + chain_line(2, settle1=1.1761,
                                                                            input_slew=4.951e-11)
    chain.chain_spice(schematic, Printed(tmp_path, text))


@pytest.mark.parametrize("text", [
    "",
    chain_line(1),                                              # second half missing
    chain_line(2) + chain_line(1),                              # halves swapped
    chain_line(1) + chain_line(2, delay3=""),                   # failed measurement
    chain_line(1) + chain_line(2, settle1=0.6),                 # n1 not settled
    chain_line(1, settle6=1.1759) + chain_line(2),              # out just past 2 % under its rail
    chain_line(1) + chain_line(2, temper=27),
    chain_line(1) + chain_line(2, vdd=1.08),
    chain_line(1, input_slew=5.051e-11) + chain_line(2),        # input just past 1 % slow
    chain_line(1) + chain_line(2, input_slew=4.949e-11),        # input just past 1 % fast
])
def test_chain_lines_garbled(schematic, tmp_path, text):
    with pytest.raises(RunError):
        chain.chain_spice(schematic, Printed(tmp_path, text))


# STA OUTPUT
def sta_text(drop=None, change=None):
    lines = ["chain units ns"]
    for input_edge in chain.EDGES:
        lines.append(f"chain path {input_edge}")
        arrival = 0.0
        for index, (pin, edge) in enumerate(zip(chain.expected_pins(),
                                                chain.expected_edges(input_edge))):
            if index and index % 2 == 0:
                arrival += 0.05
            lines.append(f"chain point {input_edge} {pin} {edge} {arrival:.6f} 0.040000")
        lines.append(f"chain end {input_edge}")
    if change:
        assert change[0] in lines, change[0]
        lines = [change[1] if line == change[0] else line for line in lines]
    if drop:
        lines.remove(drop)
    return "\n".join(lines) + "\n"


def test_sta_parse():
    paths = chain.parse_sta(sta_text())
    assert [p.pin for p in paths["fall"]][:3] == ["in", "stage1/A", "stage1/Y"]
    assert [p.edge for p in paths["fall"]][:3] == ["fall", "fall", "rise"]
    assert paths["rise"][-1].arrival == pytest.approx(0.30)


@pytest.mark.parametrize("text", [
    "",
    sta_text(drop="chain units ns"),
    sta_text(drop="chain end fall"),
    sta_text(drop="chain point rise stage3/Y fall 0.150000 0.040000"),
    sta_text(change=("chain point rise stage3/Y fall 0.150000 0.040000",
                     "chain point rise stage3/Y rise 0.150000 0.040000")),
    sta_text(change=("chain point fall stage4/B rise 0.150000 0.040000",
                     "chain point fall stage4/A rise 0.150000 0.040000")),
    sta_text(change=("chain point rise out rise 0.300000 0.040000",
                     "chain point rise out rise 0.3x 0.040000")),
    sta_text(change=("chain point fall stage1/Y rise 0.050000 0.040000",
                     "chain point rise stage1/Y rise 0.050000 0.040000")),
    sta_text() + "Warning 1140: chain.v line 9, module sg13g2_inv_1 not found.\n",
    "Warning 1140: something\n" + sta_text(),
    sta_text() + "chain path rise\nchain end rise\n",
    "\n".join(sta_text().splitlines()[:17]) + "\n",               # the fall section missing
])
def test_sta_parse_garbled(text):
    with pytest.raises(chain.StaError):
        chain.parse_sta(text)


def test_sta_script_paths():
    # Relative paths are made whole: sta runs in its own folder.
    script = chain.sta_script(["a/x.lib", "a/y.lib"], "a/chain.v", 0.05, 0.01, case=CASE)
    here = Path.cwd()
    assert f"set libraries [list {{{here}/a/x.lib}} {{{here}/a/y.lib}}]" in script
    assert f"set netlist {{{here}/a/chain.v}}" in script
    assert "set slew 0.05" in script and "set load 0.01" in script
    with pytest.raises(chain.StaError, match="space"):
        chain.sta_script(["a b/x.lib"], "a/chain.v", 0.05, 0.01, case=CASE)


def test_sta_missing(tmp_path):
    with pytest.raises(chain.StaError, match="not found"):
        chain.run_sta(["x.lib"], tmp_path, sta="egcarry-no-such-sta")


# STAGE TABLE
def measured_of(delay, slew, path):
    return {e: dict(stages={s.number: (delay, slew) for s in chain.STAGES}, path=path,
                    input_slew=0.05) for e in chain.EDGES}


def test_stage_table_errors():
    paths = chain.parse_sta(sta_text())
    rows = chain.stage_table(paths, measured_of(0.04, 0.05, 0.25))
    stage = rows[0]
    assert (stage.input_edge, stage.stage, stage.cell, stage.pin, stage.output_edge) == (
        "rise", 1, "sg13g2_inv_1", "A", "fall")

    # STA 50 ps against ngspice 40 ps is slow, STA slew 40 ps against 50 ps is low.
    assert stage.sta_delay == pytest.approx(0.05)
    assert stage.delay_error == pytest.approx(0.25)
    assert stage.slew_error == pytest.approx(-0.2)
    path = [r for r in rows if r.stage == 0 and r.input_edge == "fall"][0]
    assert path.sta_delay == pytest.approx(0.30)
    assert path.delay_error == pytest.approx(0.2)
    assert len(rows) == 14


def test_stage_table_rejects_zero():
    with pytest.raises(chain.ChainError):
        chain.stage_table(chain.parse_sta(sta_text()), measured_of(0.0, 0.05, 0.25))


# PENDING ROWS
def rows_with(errors):
    """Stage rows of both input edges, every delay error 0 unless given as {(stage, edge): error}."""
    rows = []
    for input_edge in chain.EDGES:
        for stage in chain.STAGES:
            error = errors.get((stage.number, input_edge), 0.0)
            rows.append(chain.Row(input_edge, stage.number, stage.cell, stage.pin, "rise",
                                  0.05 * (1 + error), 0.05, 0.04, 0.04))
    return rows


def test_pending_all_within():
    assert chain.check_pending(rows_with({}), [("plan:effort", "not built yet")]) == []


@pytest.mark.parametrize("error, figure", [(0.101, "+10.1 %"), (-0.101, "-10.1 %")])
def test_pending_stage_past_bound(error, figure):
    rows = rows_with({(1, "rise"): error})
    problems = chain.check_pending(rows, [])
    assert len(problems) == 1 and "chain:stage:1_rise" in problems[0]
    assert chain.check_pending(rows, [("chain:stage:1_rise", f"STA {figure} against ngspice")]) == []


@pytest.mark.parametrize("error", [0.099, -0.099])
def test_pending_row_for_stage_within(error):
    rows = rows_with({(6, "fall"): error})
    assert chain.check_pending(rows, []) == []
    problems = chain.check_pending(rows, [("chain:stage:6_fall", "STA 9.9 % against ngspice")])
    assert len(problems) == 1 and "within 10 %" in problems[0]


def test_pending_row_without_figure():
    rows = rows_with({(1, "fall"): 0.196})
    problems = chain.check_pending(rows, [("chain:stage:1_fall", "STA 17.1 % against ngspice")])
    assert len(problems) == 1 and "+19.6 %" in problems[0]


@pytest.mark.parametrize("key", [
    "chain:stage:7_rise", "chain:stage:0_rise", "chain:stage:1_up", "chain:stage:1", "chain:stages:1_rise",
])
def test_pending_row_garbled(key):
    problems = chain.check_pending(rows_with({}), [(key, "STA 12.0 % against ngspice")])
    assert len(problems) == 1 and key in problems[0]


def test_pending_row_twice():
    rows = rows_with({(1, "rise"): 0.171})
    pending = [("chain:stage:1_rise", "17.1 %"), ("chain:stage:1_rise", "17.1 %")]
    assert any("twice" in p for p in chain.check_pending(rows, pending))


# STAGE-1 CHECK
@pytest.mark.parametrize("ratio, passed", [
    (1.0501, False), (1.0499, True),      # written above matched
    (0.9499, False), (0.9501, True),      # written below matched
])
def test_stage1_bound(ratio, passed):
    comparison = chain.compare("rise", 0.0086 * ratio, 0.0086)
    assert comparison.error == pytest.approx(ratio - 1)
    assert comparison.passed is passed


@pytest.mark.parametrize("written, matched", [
    (0.0, 0.0086), (-0.0124, 0.0086), (math.nan, 0.0086), (None, 0.0086), (0.0124, 0.0), (0.0124, math.inf),
])
def test_stage1_garbled(written, matched):
    with pytest.raises(chain.ChainError):
        chain.compare("rise", written, matched)


LIBRARY = """library (made_up) {{
  cell ({cell}) {{
    pin (A) {{
      direction : input;
      {attributes}
    }}
  }}
}}
"""


def made_up_library(folder, cell, attributes):
    path = folder / "lib" / "typ_nom_25" / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIBRARY.format(cell=cell, attributes=attributes))
    return path


def test_written_fanout_edges_not_swapped(tmp_path):
    # Made-up pins whose two edges differ: the rise sum takes rise_capacitance only.
    made_up_library(tmp_path, "sg13g2_inv_1", "rise_capacitance : 0.0031; fall_capacitance : 0.0027;")
    made_up_library(tmp_path, "sg13g2_nand2_2", "rise_capacitance : 0.0065; fall_capacitance : 0.0058;")
    assert chain.written_fanout(tmp_path, "typ_nom_25", "rise") == pytest.approx(0.0065 + 2 * 0.0031)
    assert chain.written_fanout(tmp_path, "typ_nom_25", "fall") == pytest.approx(0.0058 + 2 * 0.0027)


@pytest.mark.parametrize("attributes, says", [
    ("fall_capacitance : 0.0027;", "no rise_capacitance"),
    ("rise_capacitance : -0.0031;", "rise_capacitance is"),
    ("rise_capacitance : abc;", "rise_capacitance is abc"),
    ("rise_capacitance : ;", "rise_capacitance is"),
    ("rise_capacitance 0.0031;", "does not parse"),
])
def test_written_fanout_garbled(tmp_path, attributes, says):
    made_up_library(tmp_path, "sg13g2_inv_1", attributes)
    made_up_library(tmp_path, "sg13g2_nand2_2", "rise_capacitance : 0.0065;")
    with pytest.raises(chain.ChainError, match=says):
        chain.written_fanout(tmp_path, "typ_nom_25", "rise")


def test_written_fanout_missing(tmp_path):
    made_up_library(tmp_path, "sg13g2_inv_1", "rise_capacitance : 0.0031;")
    with pytest.raises(chain.ChainError, match="sg13g2_nand2_2.lib missing: run 'make char'"):
        chain.written_fanout(tmp_path, "typ_nom_25", "rise")


class CurveRunner:
    """A runner that answers each stage-1 deck from made-up delay curves of its capacitor."""

    def __init__(self, folder):
        self.folder = folder
        self.decks = 0

    def run(self, name, text):
        self.decks += 1
        load = float(re.search(r"^CLOAD n1 0 (\S+)$", text, re.M).group(1))
        fall, rise = delay_curve(load * 1e15) * 1e-12, (delay_curve(load * 1e15) + 5.0) * 1e-12
        line = (f"egc load={load} delay_fall={fall} slew_fall=4e-11 settle_fall=0 delay_rise={rise} "
                f"slew_rise=5e-11 settle_rise=1.2 temper=25 vdd=1.2\n")
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", line)


def test_stage1_match(schematic, tmp_path):
    runner = CurveRunner(tmp_path)
    targets = {"fall": delay_curve(8.6) * 1e-3, "rise": (delay_curve(12.4) + 5.0) * 1e-3}
    matches = chain.match_stage1(schematic, runner, targets)
    assert matches["fall"].bisection.value == pytest.approx(0.0086, abs=chain.CAPACITOR_TOLERANCE)
    assert matches["rise"].bisection.value == pytest.approx(0.0124, abs=chain.CAPACITOR_TOLERANCE)
    assert matches["rise"].delay == pytest.approx(targets["rise"], rel=1e-4)
    evaluations = sum(m.bisection.evaluations for m in matches.values())
    assert evaluations <= 2 * chain.CAPACITOR_STEPS
    assert runner.decks == evaluations + 2


def test_stage1_match_not_bracketed(schematic, tmp_path):
    targets = {"fall": delay_curve(40.0) * 1e-3, "rise": delay_curve(8.6) * 1e-3}
    with pytest.raises(chain.ChainError, match="stage 1, output fall: target"):
        chain.match_stage1(schematic, CurveRunner(tmp_path), targets)


# THE REPORT'S OWN TABLES
def report_module():
    spec = importlib.util.spec_from_file_location(
        "chain_stages", Path(__file__).parent.parent / "reports" / "chain_stages.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_report_columns_by_label(tmp_path):
    report = report_module()
    errors = {("rise", "1", "sg13g2_inv_1 A"): {"delay, before": "+17.1 %", "slew, before": "+0.9 %"}}
    stage1 = {("rise",): {"written, before": "12.362", "matched, before": "8.574",
                          "error, before": "+44.2 %"}}
    path = tmp_path / "chain_stages.md"
    path.write_text("\n".join(report.front(["before"], errors, stage1)
                              + ["", "## Run: before", "", "text"]) + "\n")
    labels, old_errors, old_stage1, sections = report.read_report(path)
    assert labels == ["before"] and sections["before"] == "## Run: before\n\ntext"
    assert old_errors == errors and old_stage1 == stage1

    # A new label adds its columns, a standing one replaces its own.
    new = {("rise", "1", "sg13g2_inv_1 A"): {"delay, after": "+2.0 %", "slew, after": "-1.0 %"}}
    merged = report.merge(old_errors, new, "after")
    assert merged[("rise", "1", "sg13g2_inv_1 A")] == {**errors[("rise", "1", "sg13g2_inv_1 A")],
                                                      **new[("rise", "1", "sg13g2_inv_1 A")]}
    again = {("rise", "1", "sg13g2_inv_1 A"): {"delay, before": "+16.0 %", "slew, before": "+1.0 %"}}
    assert report.merge(old_errors, again, "before") == again
    with pytest.raises(report.ReportError):
        report.merge(old_errors, {("fall", "1", "sg13g2_inv_1 A"): {}}, "after")


@pytest.mark.parametrize("old, new", [
    ("| input edge | stage | cell and pin | delay, before | slew, before |",
     "| input edge | stage | cell and pin | delay, before |"),
    ("## Stage-1 capacitance by run", "## Stage one"),
    ("## Run: before", "## Run: after"),
    ("| rise | 1 | sg13g2_inv_1 A | +17.1 % | +0.9 % |", "| rise | 1 | sg13g2_inv_1 A | +17.1 % |"),
])
def test_report_garbled(tmp_path, old, new):
    report = report_module()
    errors = {("rise", "1", "sg13g2_inv_1 A"): {"delay, before": "+17.1 %", "slew, before": "+0.9 %"}}
    stage1 = {("rise",): {"written, before": "12.362", "matched, before": "8.574",
                          "error, before": "+44.2 %"}}
    text = "\n".join(report.front(["before"], errors, stage1) + ["", "## Run: before", "", "text"]) + "\n"
    assert old in text
    path = tmp_path / "chain_stages.md"
    path.write_text(text.replace(old, new))
    with pytest.raises(report.ReportError):
        report.read_report(path)


@pytest.mark.parametrize("echoed, good", [(8.5739e-15, True), (8.5745e-15, False)])
def test_stage1_capacitor_echo(schematic, tmp_path, echoed, good):
    line = (f"egc load={echoed} delay_fall=4.9e-11 slew_fall=3.2e-11 settle_fall=0 delay_rise=5.4e-11 "
            "slew_rise=4.3e-11 settle_rise=1.2 temper=25 vdd=1.2\n")
    if good:
        assert chain.stage1_spice(schematic, Printed(tmp_path, line), 0.0085738957, "one")["rise"][0] == \
            pytest.approx(0.054)
    else:
        with pytest.raises(RunError, match="capacitor echoed"):
            chain.stage1_spice(schematic, Printed(tmp_path, line), 0.0085738957, "one")


def stage1_line(**changes):
    values = dict(load=8.6e-15, delay_fall=4.9e-11, slew_fall=3.2e-11, settle_fall=0.0,
                  delay_rise=5.4e-11, slew_rise=4.3e-11, settle_rise=1.2, temper=25, vdd=1.2)
    values.update(changes)
    return "egc " + " ".join(f"{k}={v}" for k, v in values.items()) + "\n"


@pytest.mark.parametrize("text", [
    "",
    stage1_line(delay_rise=""),
    stage1_line() + stage1_line(),
    stage1_line(settle_fall=0.0241),         # just past 2 % of the supply above its rail
    stage1_line(settle_rise=1.1759),
    stage1_line(temper=-40),
])
def test_stage1_lines_garbled(schematic, tmp_path, text):
    with pytest.raises(RunError):
        chain.stage1_spice(schematic, Printed(tmp_path, text), 0.0086, "one")


def test_stage1_lines_just_settled(schematic, tmp_path):
    text = stage1_line(settle_fall=0.0239, settle_rise=1.1761)
    assert chain.stage1_spice(schematic, Printed(tmp_path, text), 0.0086, "one")["fall"][0] == \
        pytest.approx(0.049)
