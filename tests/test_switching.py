import importlib.util
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from egcarry import cli, switching, waveform
from egcarry.cells import arcs, cell, quiet_states, when_of
from egcarry.char.timing import check_points
from egcarry.liberty.interp import TableError, linear
from egcarry.liberty.writer import path_of
from egcarry.spice.run import Stopped
from egcarry.switching import (ABSOLUTE, RELATIVE, GateError, bound, check, expected, judge,
                               judge_cell, read, report, table_energy, unseen, worst)

ROOT = Path(__file__).resolve().parent.parent

# THE BOUND
# 5 % of the direct run or 1 fJ, whichever is larger. 100 fJ sits on the relative side, 4 fJ on
# the absolute side.
@pytest.mark.parametrize("direct, table, passed", [
    (0.100, 0.100 * (1 + RELATIVE * 1.001), False),
    (0.100, 0.100 * (1 - RELATIVE * 1.001), False),
    (0.100, 0.100 * (1 + RELATIVE * 0.999), True),
    (0.100, 0.100 * (1 - RELATIVE * 0.999), True),
    (0.004, 0.004 + ABSOLUTE * 1.001, False),
    (0.004, 0.004 - ABSOLUTE * 1.001, False),
    (0.004, 0.004 + ABSOLUTE * 0.999, True),
    (0.004, 0.004 - ABSOLUTE * 0.999, True),
    # a negative energy takes its bound from its size
    (-0.100, -0.100 * (1 + RELATIVE * 1.001), False),
    (-0.100, -0.100 * (1 + RELATIVE * 0.999), True),
])
def test_judge(direct, table, passed):
    assert judge(direct, table)[0] is passed
    assert judge(direct, table)[1] == pytest.approx(table - direct)


def test_bound_takes_larger():
    assert bound(0.1) == pytest.approx(0.005)
    assert bound(0.01) == pytest.approx(0.001)


# THE WORST ITEM
# The worst is the largest share of its bound, not the largest error: 2 fJ on 100 fJ (0.4 of a
# 5 fJ bound) loses to 0.8 fJ on 4 fJ (0.8 of a 1 fJ bound).
def item(name, direct, error):
    return {"name": name, "direct": direct, "error": error}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_orders(order):
    items = [item("large", 0.100, 0.002), item("small", 0.004, -0.0008)][::order]
    assert worst(items)["name"] == "small"


def test_worst_of_nothing():
    with pytest.raises(GateError):
        worst([])


# UNSEEN POINTS
# A third into the first and middle intervals and the centre of the last, on both axes; no grid
# point, and only the last centre among char's refinement checks.
SLEWS = [0.02, 0.1, 0.4, 1.6, 3.2]
LOADS = [0.001, 0.01, 0.05, 0.2, 0.4]


def test_unseen_points():
    points = unseen(SLEWS, LOADS)
    assert points == [(round(0.02 + 0.08 / 3, 6), round(0.001 + 0.009 / 3, 6)),
                      (0.8, round(0.05 + 0.15 / 3, 6)),
                      (2.4, 0.3)]
    checks = {(s, l) for s, l, _ in check_points(SLEWS, LOADS)}
    assert [point in checks for point in points] == [False, False, True]
    for slew, load in points:
        assert slew not in SLEWS and load not in LOADS
    assert unseen(SLEWS) == [p[0] for p in points]


def test_unseen_of_one_point_axis():
    with pytest.raises(GateError):
        unseen([0.1], LOADS)


# ONE-AXIS LOOKUP
# Every value differs; off the grid in the first and last interval, and beyond each end.
AXIS = [0.1, 0.3, 0.7, 1.5]
VALUES = [2.0, 3.0, 7.0, 4.0]


@pytest.mark.parametrize("x, value", [
    (0.2, 2.5),
    (0.6, 6.0),
    (1.3, 7.0 - 3.0 * 0.6 / 0.8),
    (2.3, 4.0 - 3.0 * 0.8 / 0.8),
    (0.0, 1.5),
    (0.3, 3.0),
])
def test_linear(x, value):
    assert linear(AXIS, VALUES, x) == pytest.approx(value)


@pytest.mark.parametrize("axis, values", [([0.1], [1.0]), ([0.1, 0.1, 0.2], [1, 2, 3]),
                                          ([0.1, 0.2, 0.3], [1, 2])])
def test_linear_refuses(axis, values):
    with pytest.raises(TableError):
        linear(axis, values, 0.15)


# READING A WRITTEN LIBRARY
def library(values_fall="0.5, 0.6, 0.7; 0.8, 0.9, 1.1", when_pin='"!B"', pin_values='"0.01, 0.02"'):
    rows = ", \\\n".join(f'"{row.strip()}"' for row in values_fall.split(";"))
    return f"""library (test) {{
  power_lut_template (energy_0_2x3) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }}
  power_lut_template (pin_energy_0_2) {{
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.5");
  }}
  cell (sg13g2_nand2_2) {{
    pin (A) {{
      direction : input;
      internal_power () {{
        when : {when_pin};
        rise_power (pin_energy_0_2) {{
          index_1 ("0.1, 0.5");
          values ({pin_values});
        }}
        fall_power (pin_energy_0_2) {{
          index_1 ("0.1, 0.5");
          values ("0.03, 0.05");
        }}
      }}
    }}
    pin (Y) {{
      direction : output;
      internal_power () {{
        related_pin : "A";
        rise_power (energy_0_2x3) {{
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("1.0, 1.2, 1.4", "1.6, 2.0, 2.6");
        }}
        fall_power (energy_0_2x3) {{
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ({rows});
        }}
      }}
    }}
  }}
}}
"""


def test_read_and_lookup(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library())
    found = read(path, "sg13g2_nand2_2")
    arc = found["arcs"][("A", "")]
    assert arc["index_1"] == [0.1, 0.5] and arc["index_2"] == [0.001, 0.01, 0.1]
    assert arc["fall_power"] == [[0.5, 0.6, 0.7], [0.8, 0.9, 1.1]]
    # Off the grid on both axes in the last interval: u 0.5, v 0.5.
    rise = 0.25 * (1.2 + 1.4 + 2.0 + 2.6)
    fall = 0.25 * (0.6 + 0.7 + 0.9 + 1.1)
    assert table_energy(arc, 0.3, 0.055) == pytest.approx(rise + fall)
    pin = found["pins"][("A", "!B")]
    assert pin["index_2"] is None
    assert table_energy(pin, 0.2) == pytest.approx(0.0125 + 0.035)


def test_missing_row_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library(values_fall="0.5, 0.6, 0.7"))
    with pytest.raises(GateError, match="fall_power has 1 rows of 3 values for a 2x3 index"):
        read(path, "sg13g2_nand2_2")


def test_short_pin_table_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library(pin_values='"0.01"'))
    with pytest.raises(GateError, match="rise_power holds 1 values for an index of 2"):
        read(path, "sg13g2_nand2_2")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library(values_fall="0.5, 0.6, x; 0.8, 0.9, 1.1"))
    with pytest.raises(GateError, match="not a list of numbers"):
        read(path, "sg13g2_nand2_2")


def test_missing_library_fails(tmp_path):
    with pytest.raises(GateError, match="missing"):
        read(tmp_path / "none.lib", "sg13g2_nand2_2")


def test_unparsable_library_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library()[:-40])
    with pytest.raises(GateError, match="parses"):
        read(path, "sg13g2_nand2_2")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library())
    with pytest.raises(GateError, match="no cell sg13g2_inv_1"):
        read(path, "sg13g2_inv_1")


# GROUPS THE CELL NEEDS
# The test library lacks the B arc and B's quiet toggle; one of them named is enough to fail.
def test_missing_group_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library())
    with pytest.raises(GateError, match="no internal_power for the arc B"):
        expected("sg13g2_nand2_2", read(path, "sg13g2_nand2_2"), path)


def test_group_of_no_state_fails(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(library(when_pin='"B"'))
    found = read(path, "sg13g2_nand2_2")
    found["arcs"][("B", "")] = found["arcs"][("A", "")]
    with pytest.raises(GateError, match="no internal_power for the input toggle A when !B"):
        expected("sg13g2_nand2_2", found, path)
    found["pins"][("A", "!B")] = found["pins"].pop(("A", "B"))
    found["pins"][("B", "!A")] = found["pins"][("A", "!B")]
    found["pins"][("A", "B")] = found["pins"][("A", "!B")]
    with pytest.raises(GateError, match="internal_power for no input toggle of the cell: A when B"):
        expected("sg13g2_nand2_2", found, path)



# GARBLED GROUPS
# Each fails the cell's read with the place named, never with a Python error that stops the gate.
ARC_RISE = ('rise_power (energy_0_2x3) {\n          index_1 ("0.1, 0.5");\n'
            '          index_2 ("0.001, 0.01, 0.1");')


@pytest.mark.parametrize("old, new, says", [
    (ARC_RISE, "rise_power () {", "internal_power of A->Y: rise_power has no index"),
    (ARC_RISE, "rise_power (no_template) {", "internal_power of A->Y: rise_power has no index"),
    (ARC_RISE, ARC_RISE.replace('index_1 ("0.1, 0.5")', "index_1 ()"),
     "A->Y rise_power: index_1 is not one quoted list"),
    (ARC_RISE, ARC_RISE.replace('index_1 ("0.1, 0.5")', 'index_1 : "0.1, 0.5"'),
     "A->Y rise_power: index_1 is not one quoted list"),
    ('values ("1.0, 1.2, 1.4", "1.6, 2.0, 2.6");', 'values : "1.0";', "rise_power values are not a list"),
    ('values ("1.0, 1.2, 1.4", "1.6, 2.0, 2.6");', "", "rise_power has no values"),
    ("pin (A)", "pin ()", "a pin group with 0 names"),
    ("power_lut_template (energy_0_2x3)", "power_lut_template ()", "a power_lut_template group with 0 names"),
    ('    index_2 ("0.001, 0.01, 0.1");\n  }', "    index_2 ();\n  }",
     "energy_0_2x3: index_2 is not one quoted list"),
    ("  cell (sg13g2_nand2_2) {", "  cell (sg13g2_nand2_2) {}\n  cell (sg13g2_nand2_2) {",
     "2 cells sg13g2_nand2_2"),
])
def test_garbled_group_fails(tmp_path, old, new, says):
    text = library()
    assert text.count(old) == 1
    path = tmp_path / "nand2.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(GateError, match=re.escape(says)):
        read(path, "sg13g2_nand2_2")


# A WHOLE LIBRARY
# Every arc and every quiet toggle of a cell, each table one value throughout, and the comment
# that names the view and the driver shape the library was made with.
SHAPE = "signoff/waveform_typ_nom_25.toml"
EDGES = "signoff/waveform_slow_0.6_-55.toml"
ARC_RISE_PJ, ARC_FALL_PJ = 0.0015, 0.0025
PIN_RISE_PJ, PIN_FALL_PJ = 0.001, 0.002


def comment(cell_name, view="extracted", shape=SHAPE):
    return (f"egcarry: {cell_name} at corner typ_nom_25 (1.2 V, 25 C), ngspice runs of the {view} "
            f"view, driver shape {shape}")


def whole(cell_name, note=None, arc_rise=ARC_RISE_PJ):
    note = comment(cell_name) if note is None else note
    output = cell(cell_name).output

    # Two points an axis: the gate then judges two points a table.
    def pair(rise, fall, two_axes):
        index = 'index_1 ("0.1, 0.5");' + (' index_2 ("0.001, 0.1");' if two_axes else "")
        rows = lambda value: ", ".join([f'"{value}, {value}"'] * (2 if two_axes else 1))
        return (f"rise_power (t) {{ {index} values ({rows(rise)}); }}\n"
                f"fall_power (t) {{ {index} values ({rows(fall)}); }}")

    groups = []
    for pin in cell(cell_name).inputs:
        toggles = "".join(f'internal_power () {{ when : "{when_of(state)}"; '
                          f"{pair(PIN_RISE_PJ, PIN_FALL_PJ, False)} }}\n"
                          for name, state in quiet_states(cell_name) if name == pin)
        groups.append(f"pin ({pin}) {{ direction : input; {toggles} }}")
    timing = "".join(f'internal_power () {{ related_pin : "{arc.pin}"; '
                     + (f'when : "{arc.when}"; ' if arc.when else "")
                     + f"{pair(arc_rise, ARC_FALL_PJ, True)} }}\n" for arc in arcs(cell_name))
    groups.append(f"pin ({output}) {{ direction : output; {timing} }}")
    return (f'library (test) {{\n  comment : "{note}";\n  cell ({cell_name}) {{\n'
            + "\n".join(groups) + "\n  }\n}\n")


def test_whole_library_reads(tmp_path):
    path = tmp_path / "nand2.lib"
    path.write_text(whole("sg13g2_nand2_2"))
    found = read(path, "sg13g2_nand2_2")
    expected("sg13g2_nand2_2", found, path)
    assert sorted(found["pins"]) == [("A", "!B"), ("B", "!A")]


# STAND-IN PARTS
# judge_cell with its ngspice runs replaced: every arc's direct run gives rise 1.5 fJ and fall
# 2.5 fJ, every input toggle's rise 1 fJ and fall 2 fJ.
class Arc:
    def __init__(self, setup, arc):
        self.decks = {f"arc {arc.key}": ""}

    def pilot(self, slews, loads):
        pass

    def ensure(self, points):
        self.points = {point: {"rise_power": ARC_RISE_PJ, "fall_power": ARC_FALL_PJ} for point in points}


class Toggle:
    def __init__(self, setup, pin, state, run):
        self.decks = {f"toggle {pin} when {when_of(state)}": ""}

    def measure(self, slews):
        return {slew: {"rise_power": PIN_RISE_PJ, "fall_power": PIN_FALL_PJ} for slew in slews}


def collect_leakage(setup, job):
    return {"states": [{"when": "!A&!B", "supply": 1.0}]}, {}


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(switching, "ArcRun", Arc)
    monkeypatch.setattr(switching, "PinEnergy", Toggle)
    monkeypatch.setattr(switching, "leakage",
                        SimpleNamespace(submit=lambda setup: None, collect=collect_leakage))


def shape(source=SHAPE, corners=("typ_nom_25", "slow_nom_125")):
    return waveform.Shape(points=((0.0, 0.0), (1.0, 1.0)), source=source,
                          configuration="signoff/egcarry.toml", corners=corners)


def corner(name):
    return SimpleNamespace(name=name, process=name.split("_")[0], extrapolated=False)


def setup(cell_name="sg13g2_nand2_2", view="extracted", corner_name="typ_nom_25"):
    kit = SimpleNamespace(template=lambda process, name: ([0.1, 0.5], [0.001, 0.1]))
    return SimpleNamespace(cell=cell(cell_name), view=view, shape=shape(), kit=kit,
                           corner=corner(corner_name), leakage=None, stretch=None)


# A pin item's direct figure is rise plus fall: 1 + 2 = 3 fJ; an arc's 1.5 + 2.5 = 4 fJ.
def test_judge_cell_direct_figures(tmp_path, stand_in):
    path = tmp_path / "nand2.lib"
    path.write_text(whole("sg13g2_nand2_2"))
    items = judge_cell(setup(), path)
    pins = [item for item in items if item["kind"] == "pin"]
    arc_items = [item for item in items if item["kind"] == "arc"]
    assert sorted({(i["pin"], i["when"]) for i in pins}) == [("A", "!B"), ("B", "!A")]
    assert sorted({i["pin"] for i in arc_items}) == ["A", "B"]
    assert len(pins) == 4 and len(arc_items) == 4
    for item in pins:
        assert item["direct"] == pytest.approx(0.003) and item["table"] == pytest.approx(0.003)
        assert item["passed"] and len(item["point"]) == 1
    for item in arc_items:
        assert item["direct"] == pytest.approx(0.004) and item["table"] == pytest.approx(0.004)
        assert item["passed"] and len(item["point"]) == 2


# Tables 1.05 fJ above the direct runs stand just past the 1 fJ bound.
def test_judge_cell_misses(tmp_path, stand_in):
    path = tmp_path / "nand2.lib"
    path.write_text(whole("sg13g2_nand2_2", arc_rise=ARC_RISE_PJ + 1.05 * ABSOLUTE))
    items = judge_cell(setup(), path)
    assert [i["passed"] for i in items if i["kind"] == "arc"] == [False] * 4
    assert all(i["passed"] for i in items if i["kind"] == "pin")


# THE LIBRARY'S VIEW AND DRIVER SHAPE
# A library made from another view or shape is refused before any run; so is one whose comment
# names neither.
@pytest.mark.parametrize("note, says", [
    (comment("sg13g2_nand2_2", view="schematic"), "runs of the schematic view, not of the extracted view"),
    (comment("sg13g2_nand2_2", shape=EDGES), f"made with driver shape {EDGES}, not with {SHAPE}"),
    ("egcarry: sg13g2_nand2_2 at corner typ_nom_25 (1.2 V, 25 C), ngspice runs of the extracted view",
     "cannot be read"),
    ("", "cannot be read"),
])
def test_library_of_another_making_refused(tmp_path, stand_in, monkeypatch, note, says):
    monkeypatch.setattr(switching.leakage, "submit", lambda setup: pytest.fail("a run was started"))
    path = tmp_path / "nand2.lib"
    path.write_text(whole("sg13g2_nand2_2", note=note))
    with pytest.raises(GateError, match=re.escape(says)):
        judge_cell(setup(), path)


def test_library_of_schematic_view_judged_so(tmp_path, stand_in):
    path = tmp_path / "nand2.lib"
    path.write_text(whole("sg13g2_nand2_2", note=comment("sg13g2_nand2_2", view="schematic")))
    assert len(judge_cell(setup(view="schematic"), path)) == 8


def test_shape_spelt_otherwise_is_the_same(tmp_path, stand_in, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "nand2.lib"
    path.write_text(whole("sg13g2_nand2_2", note=comment("sg13g2_nand2_2", shape="./" + SHAPE)))
    assert len(judge_cell(setup(), path)) == 8


# THE GATE OVER CELLS AND CORNERS
class Runner:
    """Starts no run; the gate must not ask it for one."""
    def __init__(self):
        self.writing = threading.Lock()
        self.stopped = False

    def check(self):
        if self.stopped:
            raise Stopped("stopped")

    def stop(self):
        self.stopped = True

    def submit(self, name, text):
        raise AssertionError(f"a run was started: {name}")


@pytest.fixture
def gate(tmp_path, stand_in, monkeypatch):
    """check() on sg13g2_nand2_2 at typ_nom_25 and slow_nom_125, with the library text of each."""
    monkeypatch.setattr(switching.char, "setup_for",
                        lambda kit, k, view, c, runner, shape, build: setup(c.name, view, k.name))

    def run(texts, view="extracted", given=None):
        for name, text in texts.items():
            path = path_of(tmp_path, name, "sg13g2_nand2_2")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        shapes = given if given is not None else {name: shape() for name in texts}
        return check(None, view, [cell("sg13g2_nand2_2")], [corner(name) for name in texts], Runner(),
                     shapes, tmp_path)
    return run


GOOD = whole("sg13g2_nand2_2")
MISSING_INDEX = GOOD.replace('rise_power (t) { index_1 ("0.1, 0.5"); index_2 ("0.001, 0.1");',
                             "rise_power (t) {", 1)
MISSED = whole("sg13g2_nand2_2", arc_rise=ARC_RISE_PJ + 1.05 * ABSOLUTE)


# A table with no index fails its cell's row, and the gate goes on to the next; in both orders.
@pytest.mark.parametrize("order", [1, -1])
def test_missing_index_cannot_judge(gate, order):
    texts = dict([("typ_nom_25", MISSING_INDEX), ("slow_nom_125", GOOD)][::order])
    lines, missed, unjudged = gate(texts)
    assert unjudged and not missed
    rows = {line.split()[1]: line for line in lines[1:]}
    assert "cannot judge:" in rows["typ_nom_25"] and "rise_power has no index" in rows["typ_nom_25"]
    assert rows["slow_nom_125"].endswith("pass")


@pytest.mark.parametrize("texts, missed, unjudged", [
    ({"typ_nom_25": GOOD, "slow_nom_125": GOOD}, False, False),
    ({"typ_nom_25": MISSED, "slow_nom_125": GOOD}, True, False),
    ({"typ_nom_25": MISSED, "slow_nom_125": MISSING_INDEX}, True, True),
    ({"typ_nom_25": "library (", "slow_nom_125": GOOD}, False, True),
    ({"typ_nom_25": whole("sg13g2_nand2_2", note=comment("sg13g2_nand2_2", view="schematic"))}, False, True),
])
def test_verdict_split(gate, texts, missed, unjudged):
    lines, found_missed, found_unjudged = gate(texts)
    assert (found_missed, found_unjudged) == (missed, unjudged)


# A stop that lands while a cell is judged leaves its record unwritten.
def test_no_record_after_stop(gate, tmp_path):
    library = path_of(tmp_path, "typ_nom_25", "sg13g2_nand2_2")
    library.parent.mkdir(parents=True)
    library.write_text(GOOD)
    runner = Runner()
    runner.stop()
    with pytest.raises(Stopped):
        check(None, "extracted", [cell("sg13g2_nand2_2")], [corner("typ_nom_25")], runner,
              {"typ_nom_25": shape()}, tmp_path)
    assert not (tmp_path / "switching").exists()


def test_missing_library_cannot_judge(gate, tmp_path):
    lines, missed, unjudged = check(None, "extracted", [cell("sg13g2_nand2_2")], [corner("typ_nom_25")],
                                    Runner(), {"typ_nom_25": shape()}, tmp_path)
    assert unjudged and not missed and "missing" in lines[1]


# Each corner must be one the configuration judges, before any library is read or run started.
@pytest.mark.parametrize("names, refused", [
    (["typ_nom_25", "slow_0.6_-55"], "slow_0.6_-55"),
    (["fast_nom_-40"], "fast_nom_-40"),
])
def test_corner_not_judged_refused(gate, names, refused):
    with pytest.raises(GateError, match=f"no driver shape given for corner {refused}$"):
        gate({name: "not read" for name in names}, given={"typ_nom_25": shape()} if refused != "typ_nom_25" else {})


def test_edge_configuration_refuses_typical(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(switching.char, "setup_for", lambda *args: pytest.fail("a netlist was read"))
    code = cli.main(["--build", str(tmp_path / "build"), "switching", "--cells", "sg13g2_inv_1",
                     "--corners", "typ_nom_25", "--waveform", "signoff/egcarry_edges.toml"])
    assert code == 1
    assert ("no configuration judges corner typ_nom_25 (of signoff/egcarry_edges.toml)"
            in capsys.readouterr().err)
    assert not (tmp_path / "build").exists()


# THE REPORT
def point(kind, pin, when, direct, table):
    error = table - direct
    return {"kind": kind, "pin": pin, "when": when, "point": [0.2] if kind == "pin" else [0.2, 0.05],
            "table": table, "direct": direct, "error": error, "bound": bound(direct),
            "passed": judge(direct, table)[0]}


def test_report_verdicts():
    good = [point("arc", "A", "", 0.0100, 0.0102)]
    bad = [point("arc", "A", "", 0.0100, 0.0115)]
    lines, missed, unjudged = report([("sg13g2_inv_1", "typ_nom_25", good, None)])
    assert not missed and not unjudged and lines[1].endswith("pass")
    lines, missed, unjudged = report([("sg13g2_inv_1", "typ_nom_25", good, None),
                                      ("sg13g2_inv_1", "fast_nom_-40", bad, None)])
    assert missed and not unjudged and lines[2].endswith("MISS (1 of 1)")
    lines, missed, unjudged = report([("sg13g2_inv_1", "typ_nom_25", [], "no cell")])
    assert unjudged and not missed and "cannot judge: no cell" in lines[1]
    lines, missed, unjudged = report([("sg13g2_inv_1", "typ_nom_25", [], None)])
    assert unjudged and not missed and "cannot judge: no point judged" in lines[1]


# "(pin)" marks the rows whose worst item is an input toggle, and no other. The figures are fJ:
# a direct 4 fJ reads 4.000, and a table 4.2 fJ reads 4.200.
NUMBERS = re.compile(r"\s(-?\d+\.\d{3})\s+(-?\d+\.\d{3})\s+([+-]\d+\.\d{2})%")


def test_report_marks_pins_and_shows_fj():
    toggle_worst = [point("pin", "A", "!B", 0.004, 0.0042), point("arc", "A", "", 0.1, 0.1001)]
    arc_worst = [point("pin", "A", "!B", 0.004, 0.004), point("arc", "B", "", 0.004, 0.0042)]
    lines, _, _ = report([("sg13g2_nand2_2", "typ_nom_25", toggle_worst, None),
                          ("sg13g2_nand2_2", "slow_nom_125", arc_worst, None)])
    assert "A when !B at 0.2 (pin)" in lines[1]
    assert "B at 0.2/0.05" in lines[2] and "(pin)" not in lines[2]
    for line in lines[1:]:
        assert NUMBERS.search(line).groups() == ("4.200", "4.000", "+5.00")


# THE REPORT SCRIPT
def report_script():
    spec = importlib.util.spec_from_file_location("switching_report", ROOT / "reports" / "switching.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_report_script_row():
    script = report_script()
    toggle = script.row("sg13g2_nand2_2", "typ_nom_25",
                        [point("pin", "A", "!B", 0.004, 0.0042), point("arc", "A", "", 0.1, 0.1001)])
    arc = script.row("sg13g2_nand2_2", "typ_nom_25",
                     [point("pin", "A", "!B", 0.004, 0.004), point("arc", "B", "", 0.004, 0.0042)])
    assert toggle[3] == "input toggle A when !B at 0.2"
    assert arc[3] == "arc B at 0.2, 0.05"
    for row in (toggle, arc):
        assert row[4:10] == ["4.200", "4.000", "+0.200", "+5.00 %", "0.20", "pass"]


@pytest.mark.parametrize("views, says", [
    (["extracted", "schematic"], "records of the extracted and schematic views"),
    ([None], "names no view"),
])
def test_report_script_refuses_views(views, says):
    with pytest.raises(SystemExit, match=says):
        report_script().view_of([{"view": view, "cell": "sg13g2_inv_1", "corner": "typ_nom_25"}
                                 for view in views])


# STOPPING
# A stand-in ngspice records its own process number and a child's, then never returns. Ctrl-C
# or SIGTERM must end switching at once, and no run may outlive it or a record be written. The
# command reads the kit's schematic netlist of sg13g2_inv_1, so the test takes the kit.
HUNG = """#!/bin/sh
sleep 1000 &
echo $! >> "$EGCARRY_TEST_PIDS"
echo $$ >> "$EGCARRY_TEST_PIDS"
wait
"""


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # A zombie still answers; it has ended but not been reaped.
    status = Path(f"/proc/{pid}/stat")
    return status.exists() and status.read_text().split(") ")[1][0] != "Z"


def recorded(pids):
    return [int(line) for line in pids.read_text().split()] if pids.exists() else []


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_stop_ends_every_run(kit, tmp_path, number):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(HUNG)
    (folder / "ngspice").chmod(0o755)
    pids = tmp_path / "pids"
    build = tmp_path / "build"
    library = path_of(build, "typ_nom_25", "sg13g2_inv_1")
    library.parent.mkdir(parents=True)
    library.write_text(whole("sg13g2_inv_1", note=comment("sg13g2_inv_1", view="schematic")))
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", EGCARRY_TEST_PIDS=str(pids))
    command = [sys.executable, "-m", "egcarry", "--build", str(build), "switching", "--cells",
               "sg13g2_inv_1", "--corners", "typ_nom_25", "--view", "schematic", "-j", "2"]
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    try:
        stop_and_check(process, pids, number)
    finally:
        # A failed check must leave no process of its own behind.
        for pid in recorded(pids):
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
        if process.poll() is None:
            process.kill()
            process.wait()
    assert not (build / "switching").exists()


def stop_and_check(process, pids, number):
    # The leakage deck is the first run; it holds the gate.
    for _ in range(600):
        if len(recorded(pids)) >= 2 or process.poll() is not None:
            break
        time.sleep(0.1)
    assert len(recorded(pids)) == 2, process.communicate(timeout=60)[1]
    process.send_signal(number)
    out, err = process.communicate(timeout=60)
    assert process.returncode == 130, err
    assert "stopped; no run was started and no file written after the stop" in err

    # The stop waits on each run's shell but not on the shell's child, which ends a moment after,
    # so the check polls for it by count.
    for _ in range(100):
        if not any(alive(pid) for pid in recorded(pids)):
            break
        time.sleep(0.1)
    assert not any(alive(pid) for pid in recorded(pids))
    assert len(recorded(pids)) == 2
