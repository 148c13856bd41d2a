import itertools

import pytest

from egcarry.cells import CELLS, Cell, CellError, arcs, cell, leakage_states, quiet_states, when_of

NEGATIVE, POSITIVE = "negative_unate", "positive_unate"

# EXPECTED ARCS
# (pin, when, timing_sense, sdf_cond), a fixed list read off each cell's function apart from
# egcarry.cells. A pin has no when only where one state fixes every other input.
EXPECTED = {
    "sg13g2_inv_1": [
        ("A", "", NEGATIVE, ""),
    ],
    "sg13g2_nand2_2": [
        ("A", "", NEGATIVE, ""),
        ("B", "", NEGATIVE, ""),
    ],
    "sg13g2_a21oi_1": [
        ("A1", "", NEGATIVE, ""),
        ("A2", "", NEGATIVE, ""),
        ("B1", "!A1&!A2", NEGATIVE, "A1 == 1'b0 && A2 == 1'b0"),
        ("B1", "!A1&A2", NEGATIVE, "A1 == 1'b0 && A2 == 1'b1"),
        ("B1", "A1&!A2", NEGATIVE, "A1 == 1'b1 && A2 == 1'b0"),
    ],
    "sg13g2_o21ai_1": [
        ("A1", "", NEGATIVE, ""),
        ("A2", "", NEGATIVE, ""),
        ("B1", "!A1&A2", NEGATIVE, "A1 == 1'b0 && A2 == 1'b1"),
        ("B1", "A1&!A2", NEGATIVE, "A1 == 1'b1 && A2 == 1'b0"),
        ("B1", "A1&A2", NEGATIVE, "A1 == 1'b1 && A2 == 1'b1"),
    ],
    "sg13g2_xor2_1": [
        ("A", "!B", POSITIVE, "B == 1'b0"),
        ("A", "B", NEGATIVE, "B == 1'b1"),
        ("B", "!A", POSITIVE, "A == 1'b0"),
        ("B", "A", NEGATIVE, "A == 1'b1"),
    ],
    "sg13g2_mux2_1": [
        ("A0", "!S", POSITIVE, "S == 1'b0"),
        ("A1", "S", POSITIVE, "S == 1'b1"),
        ("S", "!A0&A1", POSITIVE, "A0 == 1'b0 && A1 == 1'b1"),
        ("S", "A0&!A1", NEGATIVE, "A0 == 1'b1 && A1 == 1'b0"),
    ],
    "sg13g2_buf_8": [
        ("A", "", POSITIVE, ""),
    ],
}

# Side inputs that the decks of each arc set, a dict per deck, as a fixed list. The mux2 data
# arcs leave the other data input free, so their tables are the slower of two decks.
SIDES = {
    ("sg13g2_inv_1", "A"): [{}],
    ("sg13g2_nand2_2", "A"): [{"B": 1}],
    ("sg13g2_nand2_2", "B"): [{"A": 1}],
    ("sg13g2_a21oi_1", "A1"): [{"A2": 1, "B1": 0}],
    ("sg13g2_a21oi_1", "A2"): [{"A1": 1, "B1": 0}],
    ("sg13g2_o21ai_1", "A1"): [{"A2": 0, "B1": 1}],
    ("sg13g2_o21ai_1", "A2"): [{"A1": 0, "B1": 1}],
    ("sg13g2_mux2_1", "A0"): [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}],
    ("sg13g2_mux2_1", "A1"): [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}],
    ("sg13g2_buf_8", "A"): [{}],
}

# The functions in Python, written out from each cell's truth table.
LOGIC = {
    "sg13g2_inv_1": lambda v: not v["A"],
    "sg13g2_nand2_2": lambda v: not (v["A"] and v["B"]),
    "sg13g2_a21oi_1": lambda v: not ((v["A1"] and v["A2"]) or v["B1"]),
    "sg13g2_o21ai_1": lambda v: not ((v["A1"] or v["A2"]) and v["B1"]),
    "sg13g2_xor2_1": lambda v: v["A"] != v["B"],
    "sg13g2_mux2_1": lambda v: v["A1"] if v["S"] else v["A0"],
    "sg13g2_buf_8": lambda v: bool(v["A"]),
}


def listed(cell_arcs):
    return sorted((a.pin, a.when, a.sense, a.sdf_cond) for a in cell_arcs)


def test_table_holds_seven_cells():
    assert sorted(CELLS) == sorted(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_arcs(name):
    assert listed(arcs(name)) == sorted(EXPECTED[name])


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_arcs_any_input_order(name):
    c = CELLS[name]
    for order in itertools.permutations(c.inputs):
        permuted = Cell(c.name, order, c.output, c.function, c.family)
        assert listed(arcs(permuted)) == sorted(EXPECTED[name]), order


# SIDE STATES
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_side_states_sensitise(name):
    c = CELLS[name]
    logic = LOGIC[name]
    for arc in arcs(name):
        sides = arc.side_states()
        for side in sides:
            assert sorted(side) == sorted(p for p in c.inputs if p != arc.pin)
            low, high = logic({**side, arc.pin: 0}), logic({**side, arc.pin: 1})
            assert low != high, arc.key
            assert arc.sense == (POSITIVE if high else NEGATIVE), arc.key
            for pin, value in arc.state:
                assert side[pin] == value, arc.key
        if (name, arc.pin) in SIDES:
            assert sides == SIDES[(name, arc.pin)], arc.key
        else:
            assert sides == [dict(arc.state)], arc.key


# Every state in which the output follows the input is one arc's side state, once.
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_side_states_cover_every_sensitising_state(name):
    c = CELLS[name]
    logic = LOGIC[name]
    for pin in c.inputs:
        others = [p for p in c.inputs if p != pin]
        wanted = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            if logic({**side, pin: 0}) != logic({**side, pin: 1}):
                wanted.append(side)
        held = [side for arc in arcs(name) if arc.pin == pin for side in arc.side_states()]
        assert sorted(map(sorted, map(dict.items, held))) == sorted(map(sorted, map(dict.items, wanted)))


# BAD CELLS
@pytest.mark.parametrize("function", [
    "!(A&",             # unclosed
    "!(A&B))",          # one bracket too many
    "A&|B",             # operator after operator
    "A&B#",             # unknown symbol
    "!",                # operator alone
    "",
    "!(A&C)",           # C is not an input
    "!A",               # B does not act
])
def test_garbled_function(function):
    with pytest.raises(CellError):
        arcs(Cell("sg13g2_nand2_2", ("A", "B"), "Y", function))


def test_unknown_cell():
    with pytest.raises(CellError, match="nocell"):
        cell("nocell")
    with pytest.raises(CellError, match="nocell"):
        arcs("nocell")


# Liberty binds ^ tighter than &, as OpenSTA's expression grammar ranks '^' above '&'. So A^B&C
# is (A^B)&C, and C gates both A and B.
def test_xor_binds_tighter_than_and():
    plain = Cell("mixed", ("A", "B", "C"), "X", "A^B&C")
    bracketed = Cell("mixed", ("A", "B", "C"), "X", "(A^B)&C")
    assert listed(arcs(plain)) == listed(arcs(bracketed))


# LEAKAGE STATES
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_leakage_states(name):
    c = CELLS[name]
    states = leakage_states(name)
    assert len(states) == 2 ** len(c.inputs)
    assert len({tuple(sorted(s)) for s in states}) == len(states)
    for state in states:
        assert sorted(pin for pin, _ in state) == sorted(c.inputs)


# QUIET STATES
# (pin, when of the other inputs) where a toggle of the pin leaves the output still, a fixed list
# read off each cell's function apart from egcarry.cells.
QUIET = {
    "sg13g2_inv_1": [],
    "sg13g2_nand2_2": [("A", "!B"), ("B", "!A")],
    "sg13g2_a21oi_1": [
        ("A1", "!A2&!B1"), ("A1", "!A2&B1"), ("A1", "A2&B1"),
        ("A2", "!A1&!B1"), ("A2", "!A1&B1"), ("A2", "A1&B1"),
        ("B1", "A1&A2"),
    ],
    "sg13g2_o21ai_1": [
        ("A1", "!A2&!B1"), ("A1", "A2&!B1"), ("A1", "A2&B1"),
        ("A2", "!A1&!B1"), ("A2", "A1&!B1"), ("A2", "A1&B1"),
        ("B1", "!A1&!A2"),
    ],
    "sg13g2_xor2_1": [],
    "sg13g2_mux2_1": [
        ("A0", "!A1&S"), ("A0", "A1&S"),
        ("A1", "!A0&!S"), ("A1", "A0&!S"),
        ("S", "!A0&!A1"), ("S", "A0&A1"),
    ],
    "sg13g2_buf_8": [],
}


def test_quiet_states_every_cell():
    assert sorted(QUIET) == sorted(CELLS)


@pytest.mark.parametrize("name", sorted(QUIET))
def test_quiet_states(name):
    found = quiet_states(name)
    assert sorted((pin, when_of(state)) for pin, state in found) == sorted(QUIET[name])
    for pin, state in found:
        assert sorted(p for p, _ in state) == sorted(p for p in CELLS[name].inputs if p != pin)
        side = dict(state)
        assert LOGIC[name]({**side, pin: 0}) == LOGIC[name]({**side, pin: 1}), (pin, state)
