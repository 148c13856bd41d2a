import pytest

from egcarry.char.timing import check_points
from egcarry.liberty.interp import TableError, linear
from egcarry.switching import (ABSOLUTE, RELATIVE, GateError, bound, expected, judge, read,
                               report, table_energy, unseen, worst)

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


# THE REPORT
def test_report_verdicts():
    good = [{"kind": "arc", "pin": "A", "when": "", "point": [0.2, 0.05], "table": 0.0102,
             "direct": 0.0100, "error": 0.0002, "passed": True}]
    bad = [dict(good[0], table=0.0115, error=0.0015, passed=False)]
    lines, passed = report([("sg13g2_inv_1", "typ_nom_25", good, None)])
    assert passed and lines[1].endswith("pass")
    lines, passed = report([("sg13g2_inv_1", "typ_nom_25", good, None),
                            ("sg13g2_inv_1", "fast_nom_-40", bad, None)])
    assert not passed and lines[2].endswith("MISS (1 of 1)")
    lines, passed = report([("sg13g2_inv_1", "typ_nom_25", [], "no cell")])
    assert not passed and "cannot judge: no cell" in lines[1]
