import csv
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest
from hand_decks import hand_delays, hand_input

from egcarry import paths
from egcarry.adders import reference as ref
from egcarry.adders.verilog import parse
from egcarry.cells import CELLS
from egcarry.corners import corner
from egcarry.spice.run import Result, Runner, check_result, render

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "adders_deck"
PATH = CASES / "ks8_s2.path.json"
SPEF = CASES / "ks8_s2.spef"
EFFORT = CASES / "effort_typ_nom_25.csv"
VERILOG = ROOT / "tests" / "cases" / "adders" / "kogge_stone_8.v"

# MADE-UP PIN CAPACITANCES
# capacitance in fF; rise_capacitance 1.05 and fall_capacitance 0.95 of it.
CAPACITANCE = {
    ("sg13g2_nand2_2", "A"): 4.2, ("sg13g2_nand2_2", "B"): 4.4,
    ("sg13g2_o21ai_1", "A1"): 2.9, ("sg13g2_o21ai_1", "A2"): 3.0, ("sg13g2_o21ai_1", "B1"): 3.1,
    ("sg13g2_a21oi_1", "A1"): 2.7, ("sg13g2_a21oi_1", "A2"): 2.8, ("sg13g2_a21oi_1", "B1"): 2.6,
    ("sg13g2_xor2_1", "A"): 5.1, ("sg13g2_xor2_1", "B"): 5.3, ("sg13g2_inv_1", "A"): 2.2,
    ("sg13g2_mux2_1", "A0"): 2.5, ("sg13g2_mux2_1", "A1"): 2.5, ("sg13g2_mux2_1", "S"): 4.0,
    ("sg13g2_buf_8", "A"): 3.5,
}


def pins(cell, pin, kind):
    return CAPACITANCE[(cell, pin)] * {None: 1.0, "rise": 1.05, "fall": 0.95}[kind] * 1e-3


def path_data():
    return json.loads(PATH.read_text())


def path_with(change):
    data = path_data()
    change(data)
    return ref.read_path(json.dumps(data), "changed")


@pytest.fixture(scope="module")
def netlist():
    return parse(VERILOG.read_text(), str(VERILOG))


@pytest.fixture(scope="module")
def spef():
    return ref.load_spef(SPEF)


def first_states(path):
    return [ref.states(stage)[0] for stage in path.stages]


# PATH JSON
def test_read_path():
    path = ref.load_path(PATH)
    assert (path.design, path.width, path.startpoint, path.endpoint) == ("kogge_stone", 8, "a[1]", "s[2]")
    assert [s.instance for s in path.stages] == ["gn_1_0", "gm_1_1", "sum_2_4"]
    assert path.stages[1].when == ("!A1&A2",)


@pytest.mark.parametrize("change, says", [
    (lambda d: d["stages"][1].update(input_net="gm_2_1_y"), "enters on gm_2_1_y fall"),
    (lambda d: d["stages"][2].update(edge="fall"), "leaves on s\\[2\\] fall"),
    (lambda d: d.pop("arrival"), "has no arrival"),
    (lambda d: d["stages"][0].update(slew=0.0), "slew 0.0 is not positive"),
    (lambda d: d.update(input_transition={"rise": 0.05}), "input_transition"),
    (lambda d: d["stages"][0].update(when=[]), "when"),
])
def test_read_path_garbled(change, says):
    with pytest.raises(ref.DeckError, match=says):
        path_with(change)


def test_read_path_not_json(tmp_path):
    (tmp_path / "p.json").write_text("{")
    with pytest.raises(ref.DeckError, match="not JSON"):
        ref.load_path(tmp_path / "p.json")
    with pytest.raises(ref.DeckError, match="cannot be read"):
        ref.load_path(tmp_path / "none.json")


# SPEF
def test_read_spef(spef):
    assert spef.design == "kogge_stone" and spef.ports == {"a[1]": "I", "s[2]": "O"}
    assert sorted(spef.nets) == ["a[1]", "gm_1_1_y", "gn_1_0_y", "s[2]"]
    assert spef.wire("gm_1_1_y") == pytest.approx(3.0e-3)
    assert spef.wire("h_1_0_y") == 0.0
    wire = spef.nets["a[1]"]
    assert wire.pins == {"a[1]": "I", "gn_1_0:A": "I", "h_1_0:A": "I", "pn_1_0:A1": "I"}
    assert ("a[1]", "a[1]:1", 40.0) in wire.resistors


def test_read_spef_units_and_escapes():
    text = SPEF.read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    text = text.replace("*D_NET a[1] 1.2", "*D_NET a\\[1\\] 1.2")
    spef = ref.read_spef(text)
    assert spef.wire("a[1]") == pytest.approx(1.2)
    assert ("a[1]", "a[1]:1", 40e3) in spef.nets["a[1]"].resistors


@pytest.mark.parametrize("old, new, says", [
    ("*SPEF \"IEEE 1481-1998\"", "*SPOF", "first line is not \\*SPEF"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "unit not one of"),
    ("*C_UNIT 1 FF\n", "", "no \\*C_UNIT"),
    ("2 a[1]:1 0.6", "2 a[1]:1 gn_1_0:A 0.6", "coupling capacitor"),
    ("2 a[1]:1 0.6", "2 a[1]:1 0.9", "totals 1.2, its \\*CAP lines 1.5"),
    ("2 a[1]:1 0.6", "2 a[1]:1 -0.6", "not a finite figure"),
    ("1 a[1] a[1]:1 40", "1 a[1] a[1]:1 forty", "'forty' is not a number"),
    ("*I h_1_0:A I", "*I h_1_0:A X", "is not \\*I NAME DIRECTION"),
    ("*I h_1_0:A I", "*P h_1_0:A I", "an \\*I names INSTANCE:PIN"),
    ("*PORTS", "*NAME_MAP\n*1 a\n*PORTS", "name map"),
    ("*D_NET gn_1_0_y 2.0", "*WHAT\n*D_NET gn_1_0_y 2.0", "cannot read '\\*WHAT'"),
    ("1 sum_2_4:X s[2] 50\n*END", "1 sum_2_4:X s[2] 50", "has no \\*END"),
    ("*D_NET s[2] 1.0", "*D_NET gn_1_0_y 1.0", "net gn_1_0_y given twice"),
])
def test_read_spef_garbled(old, new, says):
    text = SPEF.read_text()
    assert old in text
    with pytest.raises(ref.DeckError, match=says):
        ref.read_spef(text.replace(old, new, 1), "garbled")


@pytest.mark.parametrize("old, new, says", [
    ("3 a[1]:1 h_1_0:A 0\n", "", "h_1_0:A not joined to its driver a\\[1\\]"),
    ("*I gm_2_1:A2 I\n", "", "SPEF net gn_1_0_y connects"),
])
def test_spef_against_the_netlist(netlist, old, new, says):
    spef = ref.read_spef(SPEF.read_text().replace(old, new, 1))
    path = ref.load_path(PATH)
    with pytest.raises(ref.DeckError, match=says):
        ref.build_deck(path, netlist, spef, pins, first_states(path), "schematic")


# STATES
def test_states_of_the_when_list():
    path = ref.load_path(PATH)
    stage = replace(path.stages[1], when=("A1&!A2", "!A1&A2", "A1&A2"))
    assert [state.side for state in ref.states(stage)] == [{"A1": 1, "A2": 0}, {"A1": 0, "A2": 1},
                                                          {"A1": 1, "A2": 1}]
    # OpenSTA may write a when with spaces or brackets.
    assert ref.states(replace(stage, when=("(!A1 & A2)",)))[0].side == {"A1": 0, "A2": 1}
    assert ref.states(path.stages[0])[0].side == {"B": 1}


def test_states_free_input_both_values():
    stage = ref.StaStage("mux_1_4", "sg13g2_mux2_1", "A0", "X", "n1", "n2", "rise", "rise", 0, 0.1, 0.1,
                         0.05, 0.05, 0.05, 0.01, ("!S",), {}, 0.05)
    assert [state.side for state in ref.states(stage)] == [{"S": 0, "A1": 0}, {"S": 0, "A1": 1}]
    assert [state.label for state in ref.states(stage)] == ["!S A1=0", "!S A1=1"]
    assert [state.side for state in ref.states(replace(stage, ties={"A1": 1}))] == [{"S": 0, "A1": 1}]


def test_states_refused():
    nor2 = ref.StaStage("pm_2_1", "sg13g2_a21oi_1", "B1", "Y", "n1", "n2", "rise", "fall", 0, 0.1, 0.1,
                        0.05, 0.05, 0.05, 0.01, ("!A1&!A2",), {"A2": 1}, 0.05)
    with pytest.raises(ref.DeckError, match="needs A2 at 0, the netlist ties 1"):
        ref.states(nor2)
    assert [s.side for s in ref.states(replace(nor2, when=("!A1&A2",)))] == [{"A1": 0, "A2": 1}]
    with pytest.raises(ref.DeckError, match="against the arc's negative_unate"):
        ref.states(replace(nor2, when=("!A1&A2",), edge="rise"))
    with pytest.raises(ref.DeckError, match="matches 0 of its arcs"):
        ref.states(replace(nor2, when=("A1&A2",)))


def test_tied_nor2():
    path = ref.load_path(PATH)
    nor2 = replace(path.stages[0], cell="sg13g2_a21oi_1", ties={"A2": 1})
    assert nor2.tied_nor2 and not path.stages[0].tied_nor2


# DECK
def test_off_path_loads(netlist, spef):
    path = ref.load_path(PATH)
    built = ref.build_deck(path, netlist, spef, pins, first_states(path), "schematic")
    # Each copy's output edge and its load, a hand sum of the receivers' pins of that edge
    # (no SPEF wire on these nets).
    loads = {(instance, pin): (edge, load) for _, instance, pin, _, edge, load in built.off_path}
    assert loads == {
        ("h_1_0", "A"): ("rise", pytest.approx(2.2 * 1.05e-3)),
        ("pn_1_0", "A1"): ("fall", pytest.approx((2.9 + 2.6) * 0.95e-3)),
        ("gm_2_1", "A2"): ("rise", pytest.approx((2.6 + 2.8) * 1.05e-3)),
        ("gm_3_2", "A2"): ("fall", pytest.approx((3.0 + 5.3) * 0.95e-3)),
        ("inv_1_3", "A"): ("fall", pytest.approx(3.0 * 0.95e-3)),
    }
    # Side inputs at the state, and a tie kept on an off-path copy.
    cells = {name: (cell, nodes) for name, cell, nodes in built.deck.instances}
    assert cells["gm_1_1"][1]["A1"] == "VSS" and cells["gm_1_1"][1]["A2"] == "VDD"
    assert cells["off_pn_1_0_a1"][1]["A2"] == "VDD" and cells["off_pn_1_0_a1"][1]["B1"] == "VSS"
    assert "COUTPUT s_2__s_2 0 1.12e-14" in built.deck.elements
    assert [p.edge for p in built.deck.probes] == ["rise", "fall", "fall", "rise", "rise", "rise", "rise"]


@pytest.mark.parametrize("change, says", [
    (lambda d: d["stages"][1].update(instance="gm_1_9"), "stage 2 \\(gm_1_9\\) is missing from the netlist"),
    (lambda d: d["stages"][1].update(cell="sg13g2_a21oi_1"), "is a sg13g2_o21ai_1 in the netlist"),
    (lambda d: d["stages"][0].update(ties={"B": 1}), "the netlist ties {}"),
])
def test_stage_missing_from_the_netlist(netlist, spef, change, says):
    path = path_with(change)
    with pytest.raises(ref.DeckError, match=says):
        ref.build_deck(path, netlist, spef, pins, first_states(path), "schematic")


# A RUNNER THAT PRINTS WHAT NGSPICE WOULD
class Printed:
    """Answers each deck with one measurement line: every probe settled at its rail, each stage
    output 10 ps after its input, the end at the delay of the deck's states in delays."""

    def __init__(self, kit, delays, fail=False):
        self.kit, self.delays, self.fail, self.decks = kit, delays, fail, []

    def run(self, name, text):
        self.decks.append(text)
        states = re.search(r"states (.*), corner", text.splitlines()[0]).group(1)
        end = self.delays[states]
        probes = re.findall(r"^\* ([A-Z0-9]+): \S+ (RISE|FALL)S$", text, re.M)
        fields = ["input_slew=5e-11", "temper=25", "vdd=1.2"]
        for index, (probe, edge) in enumerate(probes):
            at = end if probe == "END" else 1e-11 * (index + 1)
            fields += [f"at_{probe.lower()}={at:g}", f"slew_{probe.lower()}=4e-11",
                       f"settle_{probe.lower()}={1.2 if edge == 'RISE' else 0.0}"]
        output = "egc " + " ".join(fields) + "\n"
        if self.fail:
            output = ("Error: measure  at_end  trig(TARG) : out of interval\n"
                      " meas tran at_end trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1 failed!\n") + output
        return check_result(Result(Path(f"{name}.sp"), Path(f"{name}.log"), output), 0)


@pytest.fixture
def schematic(kit):
    return paths.setting(kit, corner("typ_nom_25", kit), list(CELLS), "schematic")


TWO = "gn_1_0 always, gm_1_1 {}, sum_2_4 !A"


@pytest.mark.parametrize("first, second", [(0.30e-9, 0.34e-9), (0.34e-9, 0.30e-9)])
def test_slowest_state_kept(kit, schematic, netlist, spef, first, second):
    path = path_with(lambda d: d["stages"][1].update(when=["A1&!A2", "!A1&A2"]))
    runner = Printed(kit, {TWO.format("A1&!A2"): first, TWO.format("!A1&A2"): second})
    result = ref.time_path(path, netlist, spef, pins, schematic, runner)
    slower = "A1&!A2" if first > second else "!A1&A2"
    assert len(runner.decks) == 2 and result.whole.states == 2
    assert result.whole.deck_delay == pytest.approx(max(first, second) * 1e9)
    assert result.chosen[1].arc.when == slower
    assert [delay for _, delay, _ in result.decks] == pytest.approx([first * 1e9, second * 1e9])


def test_measurement_failed_fails_the_gate(kit, schematic, netlist, spef):
    path = ref.load_path(PATH)
    runner = Printed(kit, {TWO.format("!A1&A2"): 0.3e-9}, fail=True)
    with pytest.raises(ref.DeckError, match="at_end  trig\\(TARG\\) : out of interval"):
        ref.time_path(path, netlist, spef, pins, schematic, runner)


def test_reference_on_files(kit, tmp_path):
    files = {"path": PATH, "verilog": VERILOG, "spef": SPEF}
    runner = Printed(kit, {TWO.format("!A1&A2"): 0.16e-9 / 1.05})
    result = ref.reference(tmp_path, 8, "kogge_stone", "typ_nom_25", runner, view="schematic", pins=pins,
                           files=files)
    assert result.whole.delay_error == pytest.approx(0.05, abs=1e-5)
    assert [row.stage for row in result.rows] == [0, 1, 2, 3]
    assert result.rows[2].deck_delay == pytest.approx(0.01)

    # STA 16 % slow: the gate raises and keeps the rows for the CSV.
    runner = Printed(kit, {TWO.format("!A1&A2"): 0.16e-9 / 1.16})
    with pytest.raises(ref.GateMiss, match="\\+16.0 %, past 10 %") as caught:
        ref.reference(tmp_path, 8, "kogge_stone", "typ_nom_25", runner, view="schematic", pins=pins, files=files)
    written = ref.write_reference(tmp_path, 8, [result, caught.value.result])
    rows = list(csv.DictReader(line for line in written.read_text().splitlines() if not line.startswith("#")))
    assert [r["gate"] for r in rows if r["stage"] == "0"] == ["pass", "miss"]
    assert written == tmp_path / "adders" / "8" / "reference.csv"

    with pytest.raises(ref.DeckError, match="view 'schematic', 'extracted' asked"):
        ref.reference(tmp_path, 8, "kogge_stone", "typ_nom_25", runner, pins=pins, files=files)


# THE 10 % GATE
def whole(sta, deck=0.2):
    row = ref.Row("kogge_stone", 8, "typ_nom_25", "extracted", 0, "a[1] to s[2]", "path", "a[1]", "rise", "rise",
                  "", sta, deck, sta, deck, 0.05, 0.05, 0.05, False, 1, "deck.sp")
    return ref.Reference(None, [row], [], (), None)


@pytest.mark.parametrize("ratio, passes", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_gate_bound(ratio, passes):
    result = whole(0.2 * ratio)
    if passes:
        assert ref.gate(result).passed
    else:
        with pytest.raises(ref.GateMiss, match="past 10 %"):
            ref.gate(result)


def test_tied_nor2_slew_bias():
    row = replace(whole(0.2).whole, sta_slew=0.0835, arc_slew=0.0756, deck_slew=0.076, tied_nor2=True)
    assert row.slew_bias == pytest.approx(0.0835 / 0.0756 - 1)
    assert row.arc_slew_error == pytest.approx(0.0756 / 0.076 - 1)
    assert row.as_is_slew_bias is None
    assert replace(row, sta_as_is_slew=0.0989).as_is_slew_bias == pytest.approx(0.0989 / 0.0756 - 1)
    path = path_with(lambda d: d["stages"][1].update(as_is_slew=0.1))
    assert path.stages[1].as_is_slew == 0.1 and path.stages[0].as_is_slew == 0.04
    with pytest.raises(ref.DeckError, match="as_is_slew 0 is not positive"):
        path_with(lambda d: d["stages"][1].update(as_is_slew=0))
    with pytest.raises(ref.DeckError, match="stage 2 has no as_is_slew"):
        path_with(lambda d: d["stages"][1].pop("as_is_slew"))


# LOGICAL-EFFORT ESTIMATE
TAU = {"rise": 11.58e-3, "fall": 12.82e-3}


def hand_d(wire):
    """D of the path by a hand calculation, ns. Stage 1 nand2_2 A falls (tau_fall), loaded by
    gm_1_1 B1 (3.1 fF) and gm_2_1 A2 (3.0 fF); stage 2 o21ai B1 rises, loaded by sum_2_4 B (5.3 fF),
    gm_3_2 A2 (2.8 fF) and inv_1_3 A (2.2 fF); stage 3 xor2 B rises into the 11.2 fF output load.
    Wires 2.0, 3.0 and 1.0 fF."""
    w = (2.0, 3.0, 1.0) if wire else (0.0, 0.0, 0.0)
    h1 = (3.1 + 3.0 + w[0]) / 4.2
    h2 = (5.3 + 2.8 + 2.2 + w[1]) / 3.1
    h3 = (11.2 + 0.0 + w[2]) / 5.3
    return [12.82e-3 * (1.312 * h1 + 1.981), 11.58e-3 * (1.5 * h2 + 2.5), 11.58e-3 * (2.0 * h3 + 4.0)]


@pytest.mark.parametrize("wire", [True, False])
def test_le_sum_against_a_hand_calculation(netlist, spef, wire):
    path = ref.load_path(PATH)
    rows, taus = ref.read_effort(EFFORT.read_text())
    assert taus == pytest.approx(TAU)
    used = spef if wire else ref.Spef("kogge_stone", {}, {})
    found = ref.terms(path, netlist, used, pins, first_states(path), rows, taus)
    hand = hand_d(wire)
    assert [t.delay for t in found] == pytest.approx(hand, rel=1e-9)
    assert ref.total(found) == pytest.approx(sum(hand), rel=1e-9)
    assert found[1].branching == pytest.approx((5.3 + 2.8 + 2.2 + (3.0 if wire else 0.0)) / 5.3)

    # One tau for both edges misses the hand sum.
    for tau in TAU.values():
        one = ref.total([replace(t, tau=tau) for t in found])
        assert abs(one / sum(hand) - 1) > 0.005


def test_le_wire_moves_h_by_its_share():
    bare, wired = hand_d(False), hand_d(True)
    assert wired[0] - bare[0] == pytest.approx(12.82e-3 * 1.312 * 2.0 / 4.2)


def test_le_missing_row_is_reported(netlist, spef):
    path = ref.load_path(PATH)
    rows, taus = ref.read_effort(EFFORT.read_text())
    rows = {key: value for key, value in rows.items() if key[0] != "sg13g2_xor2_1"}
    found = ref.terms(path, netlist, spef, pins, first_states(path), rows, taus)
    assert [t.missing for t in found] == [False, False, True]
    assert ref.total(found) is None
    assert "effort row sg13g2_xor2_1 B !A rise" in found[2].lacks

    # The inverter's fall row missing leaves the falling stage without its tau.
    del taus["fall"]
    found = ref.terms(path, netlist, spef, pins, first_states(path), rows, taus)
    assert found[0].missing and "tau_fall" in found[0].lacks


def test_estimate_csv(kit, tmp_path):
    files = {"path": PATH, "verilog": VERILOG, "spef": SPEF}
    runner = Printed(kit, {TWO.format("!A1&A2"): 0.3e-9})
    result = ref.reference(tmp_path, 8, "kogge_stone", "typ_nom_25", runner, view="schematic", pins=pins,
                           files=files, check=False)
    rows, taus = ref.read_effort(EFFORT.read_text())
    complete = ref.estimate(tmp_path, result, (rows, taus))
    assert complete.error == pytest.approx(sum(hand_d(True)) / 0.3 - 1)
    cut = ref.estimate(tmp_path, result, ({k: v for k, v in rows.items() if k[0] != "sg13g2_nand2_2"}, taus))
    written = ref.write_estimate(tmp_path, 8, [complete, cut])
    found = list(csv.DictReader(line for line in written.read_text().splitlines() if not line.startswith("#")))
    paths_rows = [r for r in found if r["stage"] == "0"]
    assert paths_rows[0]["status"] == "complete"
    assert float(paths_rows[0]["le_delay_ps"]) == pytest.approx(1e3 * sum(hand_d(True)), abs=0.01)
    assert paths_rows[1]["status"].startswith("no estimate: 1 stage") and paths_rows[1]["le_delay_ps"] == ""
    assert [r["status"] for r in found if r["stage"] == "1"][1].startswith("missing: effort row sg13g2_nand2_2")
    with pytest.raises(ref.DeckError, match="run 'egcarry effort' at typ_nom_25"):
        ref.estimate(tmp_path, result)


@pytest.mark.parametrize("old, new, says", [
    ("cell,input,when", "cell,pin,when", "heading"),
    ("1.5000,2.5000", "1.5000,-2.5000", "must be positive"),
    ("1.5000,2.5000", "x,2.5000", "not a number"),
    (",no\nsg13g2_xor2_1", ",no\nsg13g2_o21ai_1,B1,!A1&A2,rise,1,1,1,11.58,1,no\nsg13g2_xor2_1", "given twice"),
])
def test_read_effort_garbled(old, new, says):
    text = EFFORT.read_text()
    assert old in text
    with pytest.raises(ref.DeckError, match=says):
        ref.read_effort(text.replace(old, new, 1))


# ONE PATH AGAINST A SECOND DECK
# tests/cases/adders_deck/ks8_s2_check.sp holds the same three stages of the 8-bit Kogge-Stone, its
# wires and off-path loads, written apart from the builder, at typ_nom_25 on the schematic view with
# the input stretched here apart from egcarry.waveform. It times a rise and a fall of a[1].
PATH_CHECK = 0.005


@pytest.fixture(scope="module")
def second_deck(kit, tmp_path_factory):
    """The second deck's rise and fall delays (ns), and those without the gm_3_2 receiver."""
    text = render(CASES / "ks8_s2_check.sp", netlist=kit.netlist("schematic", "sg13g2_inv_1"),
                  input=hand_input(0.05, 0.05))
    receiver = "XGM32 ygm32 VDD k2 VSS VDD VSS sg13g2_a21oi_1\n"
    assert text.count(receiver) == 1
    runner = Runner(kit, jobs=2, build=tmp_path_factory.mktemp("second_deck"))
    try:
        return (hand_delays(runner, "ks8_s2_check", text, 0.05),
                hand_delays(runner, "ks8_s2_check_short", text.replace(receiver, ""), 0.05))
    finally:
        runner.close()


def test_path_against_second_deck(kit, schematic, netlist, spef, second_deck, tmp_path):
    second, short = second_deck
    runner = Runner(kit, jobs=2, build=tmp_path)
    try:
        result = ref.time_path(ref.load_path(PATH), netlist, spef, pins, schematic, runner)
    finally:
        runner.close()
    assert result.whole.deck_delay == pytest.approx(second["rise"], rel=PATH_CHECK)
    assert abs(short["rise"] / second["rise"] - 1) > PATH_CHECK
    assert abs(second["fall"] / second["rise"] - 1) > PATH_CHECK


# THE ONE-EDGE DECK OF EGCARRY.PATHS
def test_edge_deck_refuses(schematic, netlist, spef):
    path = ref.load_path(PATH)
    deck = ref.build_deck(path, netlist, spef, pins, first_states(path), "schematic").deck
    text = paths.edge_deck(schematic, deck)
    assert text.splitlines()[0].startswith("* egcarry critical path of kogge_stone 8 bits: 3 stages")
    assert "{{" not in text and text.count(".include") == 1
    with pytest.raises(paths.PathError, match="each must be"):
        paths.edge_deck(schematic, replace(deck, probes=deck.probes + (deck.probes[0],)))
    name, cell, nodes = deck.instances[0]
    short = {pin: node for pin, node in nodes.items() if pin != "B"}
    with pytest.raises(paths.PathError, match="instance gn_1_0 \\(sg13g2_nand2_2\\) wires"):
        paths.edge_deck(schematic, replace(deck, instances=((name, cell, short),) + deck.instances[1:]))
    with pytest.raises(paths.PathError, match="arrival 0 ns is not a positive number"):
        paths.edge_window(0.05, 0, [0.04])


def test_unsettled_node_fails(kit, schematic, netlist, spef):
    class Unsettled(Printed):
        def run(self, name, text):
            result = super().run(name, text)
            return replace(result, text=result.text.replace("settle_end=1.2", "settle_end=0.9"))

    path = ref.load_path(PATH)
    with pytest.raises(ref.DeckError, match="not settled rise"):
        ref.time_path(path, netlist, spef, pins, schematic, Unsettled(kit, {TWO.format("!A1&A2"): 0.3e-9}))


# OUR LIBRARIES
# Reads what 'make char' wrote; EGCARRY_BUILD names another build folder.
@pytest.mark.built
def test_library_pins():
    build = Path(os.environ.get("EGCARRY_BUILD", ROOT / "build"))
    folder = build / "lib" / "typ_nom_25"
    if not (folder / "sg13g2_inv_1.lib").is_file():
        pytest.fail(f"{folder / 'sg13g2_inv_1.lib'} missing: run 'make char'")
    found = ref.library_pins(folder, "extracted", "signoff/waveform_typ_nom_25.toml")
    values = {kind: found("sg13g2_inv_1", "A", kind) for kind in ("rise", "fall", None)}
    assert all(0.0005 < value < 0.01 for value in values.values())
    assert values["rise"] != values["fall"]
    with pytest.raises(ref.DeckError, match="schematic view"):
        ref.library_pins(folder, "schematic", "signoff/waveform_typ_nom_25.toml")("sg13g2_inv_1", "A", None)
    with pytest.raises(ref.DeckError, match="Y has no rise_capacitance"):
        found("sg13g2_inv_1", "Y", "rise")


# PLANTED FAULT
# tests/faults/deck_drops_off_path_cells.patch on a copy of the package: its deck of the same path
# must miss the second deck by more than the check.
FAULT = ROOT / "tests" / "faults" / "deck_drops_off_path_cells.patch"
FAULTED_RUN = """
import sys
sys.path[:0] = [{copy!r}, {tests!r}]
import egcarry
assert egcarry.__file__.startswith({copy!r}), egcarry.__file__
from egcarry import paths
from egcarry.adders import reference as ref
from egcarry.adders.verilog import parse
from egcarry.cells import CELLS
from egcarry.corners import corner
from egcarry.kit import Kit
from egcarry.spice.run import Runner
import test_adders_reference as case
kit = Kit()
s = paths.setting(kit, corner("typ_nom_25", kit), list(CELLS), "schematic")
runner = Runner(kit, jobs=1, build={build!r})
try:
    result = ref.time_path(ref.load_path(case.PATH), parse(case.VERILOG.read_text()),
                           ref.load_spef(case.SPEF), case.pins, s, runner)
finally:
    runner.close()
print("deck", result.whole.deck_delay, len(result.rows))
"""


def test_fault_deck_drops_off_path_cells(second_deck, tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("egcarry", "signoff", "tcl"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "--quiet", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True)
    run = subprocess.run([sys.executable, "-c", FAULTED_RUN.format(copy=str(copy), tests=str(ROOT / "tests"),
                                                                   build=str(tmp_path / "build"))],
                         capture_output=True, text=True, cwd=copy)
    assert run.returncode == 0, run.stderr
    faulted = float(re.search(r"^deck (\S+) ", run.stdout, re.M).group(1))

    second, _ = second_deck
    assert abs(faulted / second["rise"] - 1) > PATH_CHECK
