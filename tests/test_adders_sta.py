import copy
import csv
import json
import os
from pathlib import Path

import pytest

from egcarry.adders import sta, verilog, wires
from egcarry.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "adders_sta"
ADDERS = ROOT / "tests" / "cases" / "adders"
BUILD = Path(os.environ.get("EGCARRY_BUILD", ROOT / "build"))



# HAND CALCULATION OF A TABLE LOOK-UP
# The made-up library's tables run over slews 0.02 and 0.1 ns and loads 0.001 and 0.02 pF.
def look_up(values, slew, load):
    (low_low, low_high), (high_low, high_high) = values
    across = (load - 0.001) / (0.02 - 0.001)
    down = (slew - 0.02) / (0.1 - 0.02)
    low = low_low + across * (low_high - low_low)
    high = high_low + across * (high_high - high_low)
    return low + down * (high - low)


# The a21oi's B1 tables of tests/cases/adders_sta/adders_sta.lib, rising output.
CELL_RISE = {"!A1&!A2": ((0.040, 0.100), (0.050, 0.120)),
             "!A1&A2": ((0.030, 0.080), (0.045, 0.095)),
             "A1&!A2": ((0.060, 0.140), (0.070, 0.160))}
RISE_TRANSITION = {"!A1&!A2": ((0.050, 0.150), (0.060, 0.170)),
                   "!A1&A2": ((0.030, 0.110), (0.035, 0.125)),
                   "A1&!A2": ((0.080, 0.200), (0.090, 0.230))}
CELL_FALL_REACHABLE = ((0.020, 0.060), (0.028, 0.072))
FALL_TRANSITION_REACHABLE = ((0.020, 0.080), (0.026, 0.092))


def inverter_delay(slew):
    return 0.010 + 0.1 * (slew - 0.02)


# THE WALKER ON A TIED NOR2
# tied_nor2.v: b through an inverter into the a21oi's B1 (A2 tied 1'b1, A1 from a[0]), then an
# inverter to s[0]; a[1] through one inverter to s[1]. With A2 high only !A1&A2 is reachable;
# A1&!A2 is the slowest state and OpenSTA merges its slew into the pin's until the walker disables
# it (design review, findings 14 and 37). These run without the SPEF, so that OpenSTA's figures
# are the tables' at the a21oi's input slew, the inverter's 0.040 ns, and its load, the next
# inverter's 0.002 pF. On a SPEF net OpenSTA's driver model moves a slew off the table by up to 1 %
# (the test after them).
SLEW_IN, LOAD_PINS = 0.040, 0.002
WIRE = 0.0015             # pF, n2 in tied_nor2.spef


def walk_tied(folder, slews, spef=None):
    return sta.walk("tied_nor2", 2, "typ_nom_25", "made_up", [CASES / "adders_sta.lib"],
                    CASES / "tied_nor2.v", spef, slews, 0.004, folder, folder / "tied_nor2.path.json",
                    folder / "tied_nor2.sdf")


def test_walker_takes_the_reachable_state(tmp_path):
    path = walk_tied(tmp_path, {"rise": 0.05, "fall": 0.06})
    assert (path["startpoint"], path["start_edge"], path["endpoint"], path["end_edge"]) == ("b", "rise", "s[0]", "fall")
    assert [s["instance"] for s in path["stages"]] == ["first", "gate", "last"]
    gate = path["stages"][1]
    assert (gate["cell"], gate["input"], gate["output"], gate["input_edge"], gate["edge"]) == \
        ("sg13g2_a21oi_1", "B1", "Y", "fall", "rise")
    assert gate["when"] == ["!A1&A2"]
    assert gate["ties"] == {"A2": 1}
    assert gate["input_slew"] == pytest.approx(SLEW_IN, abs=1e-6)
    assert gate["load"] == pytest.approx(LOAD_PINS, abs=1e-6)

    # Delay of the reachable state, not of the slowest one.
    delays = {when: look_up(table, SLEW_IN, LOAD_PINS) for when, table in CELL_RISE.items()}
    assert gate["delay"] == pytest.approx(delays["!A1&A2"], abs=1e-6)
    assert max(delays, key=delays.get) == "A1&!A2"
    assert delays["A1&!A2"] - gate["delay"] > 0.02

    # The arc's own slew, OpenSTA's merged slew as it was, and the next stage's delay.
    arc_slew = look_up(RISE_TRANSITION["!A1&A2"], SLEW_IN, LOAD_PINS)
    merged = look_up(RISE_TRANSITION["A1&!A2"], SLEW_IN, LOAD_PINS)
    assert gate["arc_slew"] == pytest.approx(arc_slew, abs=1e-6)
    assert gate["slew"] == pytest.approx(arc_slew, abs=1e-6)
    assert gate["as_is_slew"] == pytest.approx(merged, abs=1e-6)
    assert gate["as_is_slew"] > 2 * gate["arc_slew"]
    last = path["stages"][2]
    assert last["input_slew"] == pytest.approx(arc_slew, abs=1e-6)
    assert last["delay"] == pytest.approx(inverter_delay(arc_slew), abs=1e-6)
    assert path["as_is"] - path["arrival"] == pytest.approx(0.1 * (merged - arc_slew), abs=1e-6)
    assert path["stages"][0]["delay"] == pytest.approx(inverter_delay(0.05), abs=1e-6)
    assert path["disabled"] == 3
    assert path["spef"] is None


def test_walker_takes_the_other_edge_when_slower(tmp_path):
    # A slow falling input makes b falling to s[0] rising the slowest path.
    path = walk_tied(tmp_path, {"rise": 0.05, "fall": 0.3})
    assert (path["start_edge"], path["endpoint"], path["end_edge"]) == ("fall", "s[0]", "rise")
    gate = path["stages"][1]
    assert (gate["input_edge"], gate["edge"], gate["when"]) == ("rise", "fall", ["!A1&A2"])
    assert gate["delay"] == pytest.approx(look_up(CELL_FALL_REACHABLE, SLEW_IN, LOAD_PINS), abs=1e-6)
    assert gate["arc_slew"] == pytest.approx(look_up(FALL_TRANSITION_REACHABLE, SLEW_IN, LOAD_PINS), abs=1e-6)
    assert path["stages"][0]["delay"] == pytest.approx(inverter_delay(0.3), abs=1e-6)


def test_walker_reads_the_spef(tmp_path):
    path = walk_tied(tmp_path, {"rise": 0.05, "fall": 0.06}, CASES / "tied_nor2.spef")
    assert path["spef"] == str(CASES / "tied_nor2.spef")
    gate = path["stages"][1]
    assert gate["load"] == pytest.approx(LOAD_PINS + WIRE, abs=1e-6)
    assert gate["when"] == ["!A1&A2"]
    assert gate["delay"] == pytest.approx(look_up(CELL_RISE["!A1&A2"], SLEW_IN, LOAD_PINS + WIRE), rel=0.01)
    assert gate["arc_slew"] == pytest.approx(look_up(RISE_TRANSITION["!A1&A2"], SLEW_IN, LOAD_PINS + WIRE), rel=0.01)
    assert gate["slew"] == pytest.approx(gate["arc_slew"], abs=1e-6)
    assert gate["as_is_slew"] > 2 * gate["arc_slew"]


def test_walker_writes_and_reads_sdf(tmp_path):
    path = walk_tied(tmp_path, {"rise": 0.05, "fall": 0.06})
    assert Path(path["sdf"]).read_text().count("IOPATH B1 Y") == 3
    assert f"adders_sta read back {path['sdf']}" in (tmp_path / "sta.log").read_text()


def test_black_box_warning_fails(tmp_path):
    with pytest.raises(sta.StaError, match="sta said 'Warning"):
        sta.walk("black_box", 2, "typ_nom_25", "made_up", [CASES / "adders_sta.lib"], CASES / "black_box.v",
                 None, {"rise": 0.05, "fall": 0.06}, 0.004, tmp_path, tmp_path / "b.json", tmp_path / "b.sdf")


@pytest.mark.parametrize("line", ["Warning: black_box.v line 7, module sg13g2_nor3_1 not found.",
                                  "Warning 1234: anything", "Error: no such file"])
def test_warning_line_fails(line):
    with pytest.raises(sta.StaError, match="sta said"):
        sta.check_log(f"adders_sta wrote x.json\n{line}\n", "here")
    sta.check_log("adders_sta wrote x.json\n  a Warning in the middle of a line\n", "here")


def test_sta_missing(tmp_path):
    with pytest.raises(sta.StaError, match="not found"):
        sta.walk("tied_nor2", 2, "typ_nom_25", "made_up", [], CASES / "tied_nor2.v", None,
            {"rise": 0.05, "fall": 0.06}, 0.004, tmp_path, tmp_path / "x.json", tmp_path / "x.sdf",
            sta="egcarry-no-such-sta")


def test_script_refuses_a_space():
    with pytest.raises(sta.StaError, match="space"):
        sta.script("tied_nor2", 2, "typ_nom_25", "made_up", ["a b/x.lib"], "n.v", None,
                   {"rise": 0.05, "fall": 0.06}, 0.004, "p.json", "p.sdf")


def test_time_needs_a_spef(tmp_path):
    netlist = tmp_path / "adders" / "8" / "sparse_tree.v"
    netlist.parent.mkdir(parents=True)
    netlist.write_text((ADDERS / "sparse_tree_8.v").read_text())
    with pytest.raises(sta.StaError, match="sparse_tree at typ_nom_25: no SPEF given"):
        sta.time("sparse_tree", 8, "typ_nom_25", tmp_path, None)


# THE READER
def record():
    """A two-stage path as the walker writes it."""
    stage = {"instance": "gn_3_0", "cell": "sg13g2_nand2_2", "input": "A", "output": "Y",
             "input_net": "a[3]", "output_net": "gn_3_0_y", "input_edge": "rise", "edge": "fall",
             "input_arrival": 0.0, "arrival": 0.03, "delay": 0.03, "input_slew": 0.05, "slew": 0.04,
             "arc_slew": 0.04, "as_is_slew": 0.04, "load": 0.004, "when": [""], "ties": {}}
    second = dict(stage, instance="inv_3_1", cell="sg13g2_inv_1", input_net="gn_3_0_y", output_net="s[3]",
                  input_edge="fall", edge="rise", input_arrival=0.031, arrival=0.05, delay=0.019)
    return {"design": "sparse_tree", "width": 8, "corner": "typ_nom_25", "view": "extracted",
            "extrapolation": False, "input_transition": {"rise": 0.05, "fall": 0.05}, "output_load": 0.008,
            "startpoint": "a[3]", "start_edge": "rise", "endpoint": "s[3]", "end_edge": "rise",
            "arrival": 0.0505, "as_is": 0.0505, "stages": [stage, second], "sdf": "x.sdf"}


def test_reader_takes_a_whole_path():
    assert sta.read_path(json.dumps(record()))["endpoint"] == "s[3]"


def _without(key):
    def change(data):
        del data["stages"][1][key]
    return change


def _set(key, value, stage=1):
    def change(data):
        data["stages"][stage][key] = value
    return change


@pytest.mark.parametrize("change, says", [
    (_without("edge"), "stage 2 has no edge"),
    (_without("input_edge"), "stage 2 has no input_edge"),
    (_without("when"), "stage 2 has no when"),
    (_without("arrival"), "stage 2 has no arrival"),
    (_without("arc_slew"), "stage 2 has no arc_slew"),
    (_without("slew"), "stage 2 has no slew"),
    (_set("edge", "rize"), "stage 2: edge is 'rize', not rise or fall"),
    (_set("edge", "fall"), "the last stage leaves on s\\[3\\] fall"),
    (_set("input_edge", "rise"), "stage 2: enters on gn_3_0_y rise"),
    (_set("when", []), "stage 2: when \\[\\] is not a list"),
    (_set("when", [None]), "stage 2: when \\[None\\] is not a list"),
    (_set("arrival", "0.05"), "stage 2: arrival is '0.05', not a float"),
    (_set("arrival", float("nan")), "stage 2: arrival is nan"),
    (_set("arrival", 0.07), "stage 2: delay 0.019 ns is not arrival 0.07 ns"),
    (_set("slew", 0.0), "stage 2: slew 0.0 is not positive"),
    (_set("arc_slew", -0.04), "stage 2: arc_slew -0.04 is not positive"),
    (_set("input_arrival", 0.01), "stage 2: input arrival 0.01 ns before the last stage.s 0.03 ns"),
    (_set("ties", {"A2": 2}), "stage 2: ties"),
    (_set("instance", ""), "stage 2: instance is '', not a non-empty str"),
])
def test_reader_refuses_a_garbled_stage(change, says):
    data = copy.deepcopy(record())
    change(data)
    with pytest.raises(sta.StaError, match=says):
        sta.read_path(json.dumps(data))


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps(dict(record(), stages=[])),
                                  json.dumps(dict(record(), end_edge="up")),
                                  json.dumps({k: v for k, v in record().items() if k != "as_is"})])
def test_reader_refuses_a_garbled_path(text):
    with pytest.raises(sta.StaError):
        sta.read_path(text)


# SLOWEST PATH
def path_at(arrival, endpoint="s[7]", corner="typ_nom_25"):
    return {"arrival": arrival, "endpoint": endpoint, "corner": corner}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_slowest_path_in_any_order(order):
    found = [path_at(0.61, "s[7]"), path_at(0.63, "co"), path_at(0.62, "s[6]")]
    assert sta.slowest([found[i] for i in order])["endpoint"] == "co"


def test_slowest_path_keeps_the_first_of_equal_ones():
    assert sta.slowest([path_at(0.6, "s[7]"), path_at(0.6, "co")])["endpoint"] == "s[7]"


@pytest.mark.parametrize("found", [[], [path_at(0.6), path_at(None)], [path_at(0.6), path_at(float("nan"))],
                                   [path_at("0.7")]])
def test_slowest_path_refuses(found):
    with pytest.raises(sta.StaError):
        sta.slowest(found)


# WORST CORNER
CORNERS = ["typ_nom_25", "slow_nom_125", "fast_nom_-40"]


def libraries(build, corner, leave_out=()):
    folder = build / "lib" / corner
    folder.mkdir(parents=True)
    for name in CELLS:
        if name not in leave_out:
            (folder / f"{name}.lib").write_text("library (x) { }\n")


@pytest.mark.parametrize("declared", [CORNERS, CORNERS[::-1]])
def test_worst_corner_in_either_order(tmp_path, declared):
    for corner in CORNERS:
        libraries(tmp_path, corner)
    results = {"typ_nom_25": path_at(0.9, corner="typ_nom_25"), "slow_nom_125": path_at(1.4, corner="slow_nom_125"),
               "fast_nom_-40": path_at(0.7, corner="fast_nom_-40")}
    assert sta.worst_corner(results, declared, tmp_path) == "slow_nom_125"
    results["fast_nom_-40"] = path_at(1.5, corner="fast_nom_-40")
    assert sta.worst_corner(results, declared, tmp_path) == "fast_nom_-40"


def test_worst_corner_missing_fails_by_name(tmp_path):
    for corner in CORNERS:
        libraries(tmp_path, corner)
    results = {"typ_nom_25": path_at(0.9), "fast_nom_-40": path_at(0.7, corner="fast_nom_-40")}
    with pytest.raises(sta.StaError, match="corner slow_nom_125 declared but not timed"):
        sta.worst_corner(results, CORNERS, tmp_path)


@pytest.mark.parametrize("lacking", CORNERS)
def test_worst_corner_with_a_left_out_cell(tmp_path, lacking):
    for corner in CORNERS:
        libraries(tmp_path, corner, ("sg13g2_mux2_1",) if corner == lacking else ())
    results = {corner: path_at(1.0, corner=corner) for corner in CORNERS}
    with pytest.raises(sta.StaError, match=f"corner {lacking} has no written library of sg13g2_mux2_1"):
        sta.worst_corner(results, CORNERS, tmp_path)


def test_worst_corner_refuses_an_undeclared_or_mislabelled_result(tmp_path):
    libraries(tmp_path, "typ_nom_25")
    with pytest.raises(sta.StaError, match="corner slow_nom_125 timed but not declared"):
        sta.worst_corner({"typ_nom_25": path_at(0.9), "slow_nom_125": path_at(1.4, corner="slow_nom_125")},
                         ["typ_nom_25"], tmp_path)
    with pytest.raises(sta.StaError, match="the result is of corner 'slow_nom_125'"):
        sta.worst_corner({"typ_nom_25": path_at(0.9, corner="slow_nom_125")}, ["typ_nom_25"], tmp_path)


# INPUT TRANSITION AND OUTPUT LOAD
def test_input_transition(tmp_path):
    record_path = tmp_path / "char" / "typ_nom_25" / "sg13g2_inv_1.json"
    record_path.parent.mkdir(parents=True)
    record_path.write_text(json.dumps({"cell": "sg13g2_inv_1", "corner": "typ_nom_25",
                                       "capacitance": {"A": {"fo4_slew": {"rise": 0.057, "fall": 0.050}}}}))
    assert sta.input_transition(tmp_path, "typ_nom_25") == {"rise": 0.057, "fall": 0.050}
    with pytest.raises(sta.StaError, match="slow_nom_125"):
        sta.input_transition(tmp_path, "slow_nom_125")


def inverter_library(build, capacitances):
    folder = build / "lib" / "typ_nom_25"
    folder.mkdir(parents=True, exist_ok=True)
    lines = "\n".join(f"      {name} : {value};" for name, value in capacitances.items())
    (folder / "sg13g2_inv_1.lib").write_text(
        "library (x) {\n  cell (sg13g2_inv_1) {\n    pin (A) {\n      direction : input;\n"
        f"{lines}\n    }}\n  }}\n}}\n")


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0019), (0.0019, 0.0021)])
def test_output_load_takes_the_larger_edge(tmp_path, rise, fall):
    inverter_library(tmp_path, {"capacitance": 0.0020, "rise_capacitance": rise, "fall_capacitance": fall})
    assert sta.output_load(tmp_path, "typ_nom_25") == pytest.approx(4 * 0.0021, rel=1e-12)


@pytest.mark.parametrize("capacitances, says", [
    ({}, "has no rise_capacitance"), ({"rise_capacitance": 0.002}, "has no fall_capacitance"),
    ({"capacitance": 0.002}, "has no rise_capacitance"),
    ({"rise_capacitance": "x", "fall_capacitance": 0.002}, "not a number"),
    ({"rise_capacitance": 0.002, "fall_capacitance": 0}, "fall_capacitance is 0"),
])
def test_output_load_garbled(tmp_path, capacitances, says):
    inverter_library(tmp_path, capacitances)
    with pytest.raises(sta.StaError, match=says):
        sta.output_load(tmp_path, "typ_nom_25")


def test_output_load_missing(tmp_path):
    with pytest.raises(sta.StaError, match="sg13g2_inv_1.lib missing"):
        sta.output_load(tmp_path, "typ_nom_25")


# TIMING TABLE
def test_timing_csv_marks_extrapolation(tmp_path):
    rows = [dict(record(), corner="slow_0.6_-55", extrapolation=True), record()]
    sta.write_timing_csv(tmp_path, rows)
    with open(tmp_path / "timing.csv") as stream:
        found = list(csv.DictReader(stream))
    assert list(found[0]) == list(sta.TIMING_COLUMNS)
    assert [(r["corner"], r["extrapolation"]) for r in found] == [("slow_0.6_-55", "extrapolated"),
                                                                  ("typ_nom_25", "")]
    assert found[1] == {"design": "sparse_tree", "corner": "typ_nom_25", "arrival": "0.050500",
                        "endpoint": "s[3]", "edge": "rise", "stages": "2", "extrapolation": ""}


def test_timing_csv_refuses_a_wrong_mark(tmp_path):
    with pytest.raises(sta.StaError, match="slow_0.6_-55: extrapolation False"):
        sta.write_timing_csv(tmp_path, [dict(record(), corner="slow_0.6_-55")])


# THE 8-BIT ADDERS ON THE BUILT LIBRARIES
# With the wire model's SPEF. Every a21oi with A2 tied and entered on B1 must take the reachable
# state.
@pytest.mark.built
@pytest.mark.parametrize("design", ["sparse_tree", "kogge_stone"])
def test_adder_8_on_built_libraries(kit, tmp_path, design):
    corner = "typ_nom_25"
    netlist = ADDERS / f"{design}_8.v"
    parsed = verilog.parse(netlist.read_text(), str(netlist))
    spef = wires.write_spef(parsed, wires.model(parsed, wires.technology(kit), 8), tmp_path / f"{design}.spef",
                            design)
    libraries = [BUILD / "lib" / corner / f"{name}.lib" for name in sorted({i.cell for i in parsed.instances})]
    for library in libraries:
        if not library.is_file():
            pytest.fail(f"{library} missing: run 'make char'")
    path = sta.walk(design, 8, corner, "extracted", libraries, netlist, spef,
                    sta.input_transition(BUILD, corner), sta.output_load(BUILD, corner), tmp_path,
                    tmp_path / "path.json", tmp_path / "path.sdf")
    assert path["endpoint"] in [f"s[{bit}]" for bit in range(8)] + ["co"]
    assert len(path["stages"]) >= 3
    assert path["arrival"] <= path["as_is"] + 1e-6
    for stage in path["stages"]:
        if stage["cell"] == "sg13g2_a21oi_1" and stage["input"] == "B1" and stage["ties"] == {"A2": 1}:
            assert stage["when"] == ["!A1&A2"]
