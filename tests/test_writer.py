import copy

import pytest
from liberty.parser import parse_liberty

from egcarry.liberty.writer import liberty

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def tables(rows, columns, start):
    return {name: [[round(start + k + 0.1 * i + 0.01 * j, 6) for j in range(columns)]
                   for i in range(rows)]
            for k, name in enumerate(TABLES)}


# A SMALL RESULT
# sg13g2_mux2_1 with two arcs, A0 (one state, no when) and S when !A0&A1. The last slews are
# 1.0 and 0.8 ns and the last loads 0.2 and 0.3 pF, so the least of each comes from a different
# arc, max_transition 0.8 ns from S and max_capacitance 0.2 pF from A0.
A0_ARC = {
    "pin": "A0", "output": "X", "when": "", "sdf_cond": "", "timing_sense": "positive_unate",
    "index_1": [0.02, 0.2, 1.0], "index_2": [0.001, 0.05, 0.2], "tables": tables(3, 3, 0.1),
}
S_ARC = {
    "pin": "S", "output": "X", "when": "!A0&A1", "sdf_cond": "A0 == 1'b0 && A1 == 1'b1",
    "timing_sense": "positive_unate",
    "index_1": [0.02, 0.1, 0.4, 0.8], "index_2": [0.001, 0.02, 0.3], "tables": tables(4, 3, 0.2),
}


def result(arcs, corner="typ_nom_25", vdd=1.2, temp=25, extrapolated=False, status="passed"):
    return {
        "cell": "sg13g2_mux2_1", "corner": corner, "view": "schematic", "family": "core",
        "process": corner.split("_")[0], "vdd": vdd, "temp": temp, "extrapolated": extrapolated,
        "status": status, "failures": [], "arcs": copy.deepcopy(arcs),
        "capacitance": {pin: {"capacitance": 0.002 + k * 0.001, "rise_capacitance": 0.0021 + k * 0.001,
                              "fall_capacitance": 0.0019 + k * 0.001}
                        for k, pin in enumerate(("A0", "A1", "S"))},
        "leakage": {"cell_leakage_power": 150.0,
                    "states": [{"when": "!A0&!A1&!S", "value": 100.0}, {"when": "A0&A1&S", "value": 200.0}]},
    }


def parsed(text):
    library = parse_liberty(text)
    return library, library.get_groups("cell")[0]


def unquoted(value):
    return str(getattr(value, "value", value)).strip('"')


def complex_values(group, name):
    return [[unquoted(v) for v in attribute.value]
            for attribute in group.attributes if attribute.name == name]


# HEADER AND CONDITIONS
@pytest.mark.parametrize("corner, vdd, temp, extrapolated", [
    ("typ_nom_25", 1.2, 25, False),
    ("slow_0.6_-55", 0.648, -55, True),
])
def test_header(header, corner, vdd, temp, extrapolated):
    library, _ = parsed(liberty(result([A0_ARC, S_ARC], corner, vdd, temp, extrapolated), header, 7.2576))

    conditions = library.get_groups("operating_conditions")
    assert [unquoted(g.args[0]) for g in conditions] == [corner]
    assert float(conditions[0]["voltage"]) == vdd
    assert float(conditions[0]["temperature"]) == temp
    assert unquoted(library["default_operating_conditions"]) == corner
    assert float(library["nom_voltage"]) == vdd
    assert float(library["nom_temperature"]) == temp
    assert complex_values(library, "voltage_map") == [["VDD", str(vdd)], ["VSS", "0"]]


def test_extrapolated_comment(header):
    cold, _ = parsed(liberty(result([A0_ARC, S_ARC], "slow_0.6_-55", 0.648, -55, True), header, 7.2576))
    typical, _ = parsed(liberty(result([A0_ARC, S_ARC]), header, 7.2576))
    assert "extrapolation" in unquoted(cold["comment"])
    assert "extrapolation" not in unquoted(typical["comment"])


# CELL AND PINS
def test_cell(header):
    _, cell = parsed(liberty(result([A0_ARC, S_ARC]), header, 7.2576))

    assert float(cell["area"]) == 7.2576
    assert sorted(unquoted(g.args[0]) for g in cell.get_groups("pg_pin")) == ["VDD", "VSS"]
    pins = {unquoted(g.args[0]): g for g in cell.get_groups("pin")}
    assert sorted(pins) == ["A0", "A1", "S", "X"]
    for name, pin in pins.items():
        assert unquoted(pin["related_power_pin"]) == "VDD", name
        assert unquoted(pin["related_ground_pin"]) == "VSS", name
    assert unquoted(pins["X"]["function"]) == "(A0&!S)|(A1&S)"
    assert float(pins["S"]["capacitance"]) == 0.004
    assert float(pins["S"]["rise_capacitance"]) == 0.0041


def test_when_on_multi_state_arcs_only(header):
    _, cell = parsed(liberty(result([A0_ARC, S_ARC]), header, 7.2576))
    output = cell.get_group("pin", "X")
    arcs = {unquoted(g["related_pin"]): g for g in output.get_groups("timing")}
    assert sorted(arcs) == ["A0", "S"]
    assert arcs["A0"]["when"] is None and arcs["A0"]["sdf_cond"] is None
    assert unquoted(arcs["S"]["when"]) == "!A0&A1"
    assert unquoted(arcs["S"]["sdf_cond"]) == "A0 == 1'b0 && A1 == 1'b1"


# LIMITS
# The least last index over the arcs, in both orders.
@pytest.mark.parametrize("order", [[A0_ARC, S_ARC], [S_ARC, A0_ARC]])
def test_limits(header, order):
    _, cell = parsed(liberty(result(order), header, 7.2576))
    for pin in ("A0", "A1", "S"):
        assert float(cell.get_group("pin", pin)["max_transition"]) == 0.8
    assert float(cell.get_group("pin", "X")["max_capacitance"]) == 0.2


# REFUSED
def test_failed_result_refused(header):
    with pytest.raises(ValueError, match="failed"):
        liberty(result([A0_ARC, S_ARC], status="failed"), header, 7.2576)
