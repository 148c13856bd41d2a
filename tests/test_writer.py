import copy
import json
import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from egcarry import cli
from egcarry.liberty.writer import LibertyError, check, liberty, provenance

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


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

# Toggles that hold the output, on the slews of their pin's arc. A0 toggles while S selects A1,
# and S while both data inputs agree.
A0_QUIET = {
    "pin": "A0", "when": "!A1&S", "state": {"A1": 0, "S": 1}, "load": 0.001, "level": 0.0,
    "index_1": [0.02, 0.2, 1.0], "rise_power": [0.0011, 0.0012, 0.0013],
    "fall_power": [0.0021, 0.0022, 0.0023], "excursion": [0.01, 0.01, 0.02],
}
S_QUIET = {
    "pin": "S", "when": "A0&A1", "state": {"A0": 1, "A1": 1}, "load": 0.001, "level": 1.2,
    "index_1": [0.02, 0.1, 0.4, 0.8], "rise_power": [0.0031, 0.0032, 0.0033, 0.0034],
    "fall_power": [0.0041, 0.0042, 0.0043, 0.0044], "excursion": [0.02, 0.02, 0.03, 0.03],
}


SHAPE = "signoff/waveform_typ_nom_25.toml"


def result(arcs, corner="typ_nom_25", vdd=1.2, temp=25, extrapolated=False, status="passed",
           pin_energy=(A0_QUIET, S_QUIET)):
    return {
        "cell": "sg13g2_mux2_1", "corner": corner, "view": "schematic", "family": "core",
        "process": corner.split("_")[0], "vdd": vdd, "temp": temp, "extrapolated": extrapolated,
        "waveform": {"configuration": "signoff/egcarry.toml", "source": SHAPE,
                     "points": [[0.0, 0.0], [1.0, 1.0]]},
        "status": status, "failures": [], "arcs": copy.deepcopy(arcs),
        "pin_energy": copy.deepcopy(list(pin_energy)),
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


# ENERGY TEMPLATES
# A 2-D template on each arc's index, then a 1-D one on each pin energy's slews.
def test_power_templates(header):
    library, _ = parsed(liberty(result([A0_ARC, S_ARC]), header, 7.2576))
    templates = library.get_groups("power_lut_template")
    assert len(templates) == 4
    for template, arc in zip(templates[:2], (A0_ARC, S_ARC)):
        assert template["variable_1"] == "input_transition_time"
        assert template["variable_2"] == "total_output_net_capacitance"
        assert template.get_array("index_1")[0].tolist() == arc["index_1"]
        assert template.get_array("index_2")[0].tolist() == arc["index_2"]
    for template, energy in zip(templates[2:], (A0_QUIET, S_QUIET)):
        assert template["variable_1"] == "input_transition_time"
        assert template["variable_2"] is None and template["index_2"] is None
        assert template.get_array("index_1")[0].tolist() == energy["index_1"]


def template_index(library, table):
    """The indices of the power template that a table names."""
    template = library.get_group("power_lut_template", unquoted(table.args[0]))
    keys = [key for key in ("index_1", "index_2") if template[key] is not None]
    return [template.get_array(key)[0].tolist() for key in keys]


# OUTPUT PIN ENERGY
# One internal_power group an arc, in both orders, with the arc's related_pin and its when where
# it has one, and the arc's tables on the arc's index.
@pytest.mark.parametrize("order", [[A0_ARC, S_ARC], [S_ARC, A0_ARC]])
def test_internal_power_per_arc(header, order):
    library, cell = parsed(liberty(result(order), header, 7.2576))
    groups = cell.get_group("pin", "X").get_groups("internal_power")
    assert [(unquoted(g["related_pin"]), g["when"] and unquoted(g["when"])) for g in groups] == [
        (arc["pin"], arc["when"] or None) for arc in order]
    for group, arc in zip(groups, order):
        for name in ("rise_power", "fall_power"):
            table = group.get_group(name)
            assert template_index(library, table) == [arc["index_1"], arc["index_2"]]
            assert table.get_array("index_1")[0].tolist() == arc["index_1"]
            assert table.get_array("index_2")[0].tolist() == arc["index_2"]
            assert np.array_equal(table.get_array("values"), np.array(arc["tables"][name]))


# INPUT PIN ENERGY
# One internal_power group on the input pin for each state that holds the output, with its when
# and 1-D tables. A1 has none in this record.
def test_internal_power_on_input_pins(header):
    library, cell = parsed(liberty(result([A0_ARC, S_ARC]), header, 7.2576))
    assert cell.get_group("pin", "A1").get_groups("internal_power") == []
    for energy in (A0_QUIET, S_QUIET):
        groups = cell.get_group("pin", energy["pin"]).get_groups("internal_power")
        assert [unquoted(g["when"]) for g in groups] == [energy["when"]]
        assert groups[0]["related_pin"] is None
        for name in ("rise_power", "fall_power"):
            table = groups[0].get_group(name)
            assert template_index(library, table) == [energy["index_1"]]
            assert table["index_2"] is None
            assert table.get_array("index_1")[0].tolist() == energy["index_1"]
            assert table.get_array("values")[0].tolist() == energy[name]


# BROKEN ENERGY
# check() refuses each and names the table.
def drop_power_row(record):
    record["arcs"][1]["tables"]["rise_power"].pop(2)


def power_not_finite(record):
    record["arcs"][0]["tables"]["fall_power"][1][2] = math.inf


def pin_energy_short(record):
    record["pin_energy"][0]["fall_power"].pop()


def pin_energy_long(record):
    record["pin_energy"][1]["rise_power"].append(0.0035)


def pin_energy_not_finite(record):
    record["pin_energy"][1]["fall_power"][3] = math.nan


def pin_energy_text(record):
    record["pin_energy"][0]["rise_power"] = "0.0011, 0.0012, 0.0013"


def pin_energy_flat_index(record):
    record["pin_energy"][0]["index_1"][1] = 0.02


def pin_energy_missing(record):
    del record["pin_energy"][1]["rise_power"]


def no_pin_energy(record):
    del record["pin_energy"]


@pytest.mark.parametrize("damage, says", [
    (drop_power_row, "arc S->X when !A0&A1: rise_power has 3 rows of 3 values for a 4x3 index"),
    (power_not_finite, "arc A0->X: fall_power holds a value that is not a finite number"),
    (pin_energy_short, "pin A0 when !A1&S: fall_power does not match its index of 3"),
    (pin_energy_long, "pin S when A0&A1: rise_power does not match its index of 4"),
    (pin_energy_not_finite, "pin S when A0&A1: fall_power holds a value that is not a finite number"),
    (pin_energy_text, "pin A0 when !A1&S: rise_power does not match its index of 3"),
    (pin_energy_flat_index, "pin A0 when !A1&S: the index does not rise strictly"),
    (pin_energy_missing, "field 'rise_power' missing"),
    (no_pin_energy, "field 'pin_energy' missing"),
])
def test_broken_energy_refused(damage, says):
    record = result([A0_ARC, S_ARC])
    check(record)
    damage(record)
    with pytest.raises(LibertyError) as error:
        check(record)
    assert says in str(error.value)


# PROVENANCE
# The comment names the view and the driver shape, and provenance() reads them back, with the
# extrapolation clause at the end or not.
@pytest.mark.parametrize("view, corner, vdd, temp, extrapolated", [
    ("schematic", "typ_nom_25", 1.2, 25, False),
    ("extracted", "slow_0.6_-55", 0.648, -55, True),
])
def test_provenance(header, tmp_path, view, corner, vdd, temp, extrapolated):
    record = dict(result([A0_ARC, S_ARC], corner, vdd, temp, extrapolated), view=view)
    text = liberty(record, header, 7.2576)
    library, _ = parsed(text)
    assert unquoted(library["comment"]) == (
        f"egcarry: sg13g2_mux2_1 at corner {corner} ({vdd:g} V, {temp} C), ngspice runs of the {view} view, "
        f"driver shape {SHAPE}"
        + ("; the temperature lies outside the kit's shipped corners, an extrapolation of the models"
           if extrapolated else ""))
    path = tmp_path / "x.lib"
    path.write_text(text)
    assert provenance(path) == (view, SHAPE)


def comment_of(tmp_path, header, old, new):
    path = tmp_path / "x.lib"
    text = liberty(result([A0_ARC, S_ARC]), header, 7.2576)
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    (f", driver shape {SHAPE}", "", "does not give the view and driver shape"),
    ("the schematic view", "the layout view", "does not give the view and driver shape"),
    ("egcarry: ", "", "does not give the view and driver shape"),
    ("  comment :", "  comments :", "no comment at the head"),
    ('library ("egcarry_sg13g2_mux2_1_typ_nom_25") {', 'library ("egcarry_sg13g2_mux2_1_typ_nom_25") {\n  delay_model : table_lookup;',
     "no comment at the head"),
])
def test_provenance_garbled(tmp_path, header, old, new, says):
    path = comment_of(tmp_path, header, old, new)
    with pytest.raises(LibertyError, match=says) as error:
        provenance(path)
    assert str(path) in str(error.value)


def test_provenance_missing_or_not_text(tmp_path):
    with pytest.raises(LibertyError, match="none.lib: cannot be read"):
        provenance(tmp_path / "none.lib")
    with pytest.raises(LibertyError, match="cannot be read"):
        provenance(tmp_path)
    path = tmp_path / "x.lib"
    path.write_bytes(b'library (x) {\n  comment : "\xff";\n}\n')
    with pytest.raises(LibertyError, match="x.lib: not UTF-8"):
        provenance(path)


# The kit's shipped library has a comment of its own that names no view.
def test_provenance_of_shipped_library(kit):
    with pytest.raises(LibertyError):
        provenance(kit.core_liberty("typ"))


@pytest.mark.parametrize("change, says", [
    ({"view": "layout"}, "view 'layout' is not one of extracted, schematic"),
    ({"waveform": {"source": "signoff/wave form.toml"}}, "waveform source 'signoff/wave form.toml'"),
    ({"waveform": {"source": 'a"b.toml'}}, "waveform source"),
    ({"waveform": {"source": None}}, "waveform source None"),
    ({"waveform": {}}, "field 'source' missing"),
])
def test_provenance_fields_refused(change, says):
    with pytest.raises(LibertyError, match=says):
        check(dict(result([A0_ARC, S_ARC]), **change))


def test_no_waveform_refused():
    record = result([A0_ARC, S_ARC])
    del record["waveform"]
    with pytest.raises(LibertyError, match="field 'waveform' missing"):
        check(record)


# DELAY AND SLEW AS CHAR TAKES THEM
# A delay or slew must be positive and rise strictly with load along each slew row, as in
# egcarry.char.timing; the energy tables are not held to it. The fixture's rows rise by 0.01 ns a
# load step, row 1 of the S arc's cell_fall from 2.3 ns.
def set_value(record, arc, table, row, column, value):
    record["arcs"][arc]["tables"][table][row][column] = value


@pytest.mark.parametrize("arc, table, row, column, value, says", [
    (0, "cell_rise", 1, 0, -0.01, "arc A0->X: cell_rise is -0.01 ns at slew 0.2 ns, load 0.001 pF, not positive"),
    (0, "cell_fall", 0, 0, 0.0, "arc A0->X: cell_fall is 0 ns at slew 0.02 ns, load 0.001 pF, not positive"),
    (1, "rise_transition", 3, 2, -1e-9, "arc S->X when !A0&A1: rise_transition is -1e-09 ns at slew 0.8 ns"),
    (1, "fall_transition", 0, 1, 0.0, "fall_transition is 0 ns at slew 0.02 ns, load 0.02 pF, not positive"),
    # The second load's value equal to the first, then just under it.
    (0, "cell_rise", 2, 1, 0.3, "arc A0->X: cell_rise does not rise with load at slew 1 ns "
                                "(0.3 ns at 0.001 pF, 0.3 ns at 0.05 pF)"),
    (1, "cell_fall", 1, 1, 2.3 - 1e-6, "arc S->X when !A0&A1: cell_fall does not rise with load at slew 0.1 ns"),
    # The last load falls back.
    (0, "fall_transition", 0, 2, 3.105, "fall_transition does not rise with load at slew 0.02 ns "
                                        "(3.11 ns at 0.05 pF, 3.105 ns at 0.2 pF)"),
])
def test_timing_tables_refused(arc, table, row, column, value, says):
    record = result([A0_ARC, S_ARC])
    check(record)
    set_value(record, arc, table, row, column, value)
    with pytest.raises(LibertyError) as error:
        check(record)
    assert says in str(error.value)


@pytest.mark.parametrize("arc, table, row, column, value", [
    (0, "cell_rise", 0, 0, 1e-9),              # just above zero
    (1, "cell_fall", 1, 1, 2.3 + 1e-6),        # just above the first load's 2.3
    (0, "rise_power", 1, 2, -0.5),             # energy may be negative
    (1, "fall_power", 2, 1, 6.0),              # and need not rise with load
])
def test_timing_tables_taken(header, arc, table, row, column, value):
    record = result([A0_ARC, S_ARC])
    set_value(record, arc, table, row, column, value)
    check(record)
    liberty(record, header, 7.2576)


# THE COMMAND
# egcarry liberty reads the record, refuses it naming the record and the table, and writes nothing.
def test_command_refuses_falling_delay(kit, tmp_path, capsys):
    record = result([A0_ARC, S_ARC])
    set_value(record, 1, "cell_rise", 2, 2, 0.2)
    path = tmp_path / "char" / "typ_nom_25" / "sg13g2_mux2_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    code = cli.main(["--build", str(tmp_path), "liberty", "--cells", "sg13g2_mux2_1", "--corners", "typ_nom_25"])
    assert code == 1
    error = capsys.readouterr().err
    assert f"{path}: arc S->X when !A0&A1: cell_rise does not rise with load at slew 0.4 ns" in error
    assert not (tmp_path / "lib").exists()
