import json
import math
import re
import threading
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
from hand_decks import hand_delays, hand_input

from egcarry import cli, paths
from egcarry.cells import cell
from egcarry.char.setup import Setup
from egcarry.corners import corner
from egcarry.kit import KitError
from egcarry.spice.run import Result, RunError, Runner, render
from egcarry.waveform import read as read_shape

ROOT = Path(__file__).resolve().parent.parent
CHAIN = paths.CASES / "chain.toml"
SLEWS = {"rise": 0.05, "fall": 0.07}


# A MADE-UP DELAY CURVE
# Delay in ps against load in fF, rising and slightly bent like a gate's.
def delay_curve(load):
    return 20.0 + 3.0 * load + 0.02 * load ** 2


# PATH DESCRIPTIONS
GOOD = """use = "choose"
load = 0.010

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [{cell = "sg13g2_inv_1", pin = "A"}]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 0, A2 = 1}
fanout = [{cell = "sg13g2_nand2_2", pin = "B", ties = {A = 1}}, {cell = "sg13g2_mux2_1", pin = "S", ties = {A0 = 0, A1 = 0}}]

[[stage]]
cell = "sg13g2_mux2_1"
pin = "A0"
ties = {S = 0, A1 = 1}
"""


def written(tmp_path, text, name="made_up"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def test_read(tmp_path):
    case = paths.read(written(tmp_path, GOOD))
    assert (case.name, case.use, case.load, len(case.stages)) == ("made_up", "choose", 0.010, 3)
    second = case.stages[1]
    assert (second.number, second.cell, second.pin, second.ties) == (2, "sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 1})
    assert second.fanout == (paths.Receiver("sg13g2_nand2_2", "B", {"A": 1}),
                             paths.Receiver("sg13g2_mux2_1", "S", {"A0": 0, "A1": 0}))
    assert [case.input_net(k) for k in (1, 2, 3)] == ["in", "n1", "n2"]
    assert [case.output_net(k) for k in (1, 2, 3)] == ["n1", "n2", "out"]
    assert case.cells() == ["sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_nand2_2"]


@pytest.mark.parametrize("old, new, says", [
    ('use = "choose"', 'use = "choose', "not TOML"),
    ('cell = "sg13g2_a21oi_1"', 'cell = "sg13g2_nor2_1"', "stage 2: unknown cell 'sg13g2_nor2_1'"),
    ('pin = "B1"', 'pin = "Y"', "stage 2: pin 'Y' is not an input of sg13g2_a21oi_1"),
    ("ties = {A1 = 0, A2 = 1}\nfanout", "ties = {A1 = 0}\nfanout", "stage 2: ties must give A1, A2 of sg13g2_a21oi_1, A2 missing"),
    ("ties = {A1 = 0, A2 = 1}\nfanout", "ties = {A1 = 0, A2 = 1, B1 = 0}\nfanout", "B1 not another input"),
    ("ties = {A1 = 0, A2 = 1}\nfanout", "ties = {A1 = 0, A2 = 2}\nfanout", "stage 2: tie A2 = 2 is not 0 or 1"),
    ("ties = {A1 = 0, A2 = 1}\nfanout", "ties = {A1 = 0, A2 = true}\nfanout", "tie A2 = True is not 0 or 1"),
    ("ties = {A1 = 0, A2 = 1}\nfanout", "ties = {A1 = 1, A2 = 1}\nfanout", "stage 2: ties A1 = 1, A2 = 1 block sg13g2_a21oi_1 B1"),
    ("ties = {S = 0, A1 = 1}", "ties = {S = 1, A1 = 1}", "stage 3: ties A1 = 1, S = 1 block sg13g2_mux2_1 A0"),
    ("{A = 1}}, {cell", "{}}, {cell", "stage 2, receiver 1: ties must give A of sg13g2_nand2_2, A missing"),
    ("ties = {A0 = 0, A1 = 0}", "ties = {A0 = 0, A1 = 3}", "stage 2, receiver 2: tie A1 = 3"),
    ('fanout = [{cell = "sg13g2_inv_1", pin = "A"}]',
     'fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}, '
     '{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]', "0 to 3 receivers"),
    ('use = "choose"', 'use = "train"', "use 'train' is not one of choose, show, case"),
    ("load = 0.010", "load = 0.0", "load 0.0 pF is not a positive number"),
    ("load = 0.010", "load = -0.01", "load -0.01 pF is not a positive number"),
    ("load = 0.010", 'load = "0.01"', "load '0.01' pF is not a positive number"),
    ("load = 0.010", "", "the file has no load"),
    ('use = "choose"', 'use = "choose"\nloads = 1', "the file has unknown keys loads"),
    ('pin = "B1"', 'pin = "B1"\nsense = 1', "stage 2 has unknown keys sense"),
])
def test_read_garbled(tmp_path, old, new, says):
    assert old in GOOD
    path = written(tmp_path, GOOD.replace(old, new, 1))
    with pytest.raises(paths.PathError, match=re.escape(says)) as error:
        paths.read(path)
    assert str(path) in str(error.value)


def test_read_no_stage(tmp_path):
    with pytest.raises(paths.PathError, match="no stage"):
        paths.read(written(tmp_path, 'use = "show"\nload = 0.01\n'))
    with pytest.raises(paths.PathError, match=r"no \[\[stage\]\]"):
        paths.read(written(tmp_path, 'use = "show"\nload = 0.01\nstage = []\n'))


@pytest.mark.parametrize("name", ["Chain", "2chain", "plan", "gate", "sg13g2_inv_1", "chain-1"])
def test_read_bad_name(tmp_path, name):
    with pytest.raises(paths.PathError, match=f"name '{re.escape(name)}'"):
        paths.read(written(tmp_path, GOOD, name))


def test_read_missing(tmp_path):
    with pytest.raises(paths.PathError, match="cannot be read"):
        paths.read(tmp_path / "absent.toml")


def test_cases(tmp_path):
    written(tmp_path, GOOD, "b_path")
    written(tmp_path, GOOD.replace('"choose"', '"show"'), "a_path")
    (tmp_path / "deck.sp").write_text("* not a path\n")
    assert [c.name for c in paths.cases(tmp_path)] == ["a_path", "b_path"]
    assert [c.name for c in paths.cases(tmp_path, "choose")] == ["b_path"]
    with pytest.raises(paths.PathError, match="use 'chosen'"):
        paths.cases(tmp_path, "chosen")


def test_chain_case():
    case = paths.read(CHAIN)
    assert (case.use, case.load) == ("case", 0.010)
    assert [(s.cell, s.pin, s.ties) for s in case.stages] == [
        ("sg13g2_inv_1", "A", {}), ("sg13g2_nand2_2", "A", {"B": 1}), ("sg13g2_inv_1", "A", {}),
        ("sg13g2_nand2_2", "B", {"A": 1}), ("sg13g2_inv_1", "A", {}), ("sg13g2_inv_1", "A", {})]
    for stage in case.stages:
        assert stage.fanout == (paths.Receiver("sg13g2_inv_1", "A", {}),) * 2


# ARCS AND EDGES
@pytest.mark.parametrize("cell_name, pin, ties, sense, when", [
    ("sg13g2_mux2_1", "A0", {"S": 0, "A1": 0}, "positive_unate", "!S"),
    ("sg13g2_mux2_1", "A0", {"S": 0, "A1": 1}, "positive_unate", "!S"),
    ("sg13g2_xor2_1", "B", {"A": 1}, "negative_unate", "A"),
    ("sg13g2_xor2_1", "B", {"A": 0}, "positive_unate", "!A"),
    ("sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 0}, "negative_unate", "A1&!A2"),
    ("sg13g2_nand2_2", "B", {"A": 1}, "negative_unate", ""),
])
def test_arc_of(cell_name, pin, ties, sense, when):
    arc = paths.arc_of(paths.Stage(1, cell_name, pin, ties, ()))
    assert (arc.pin, arc.sense, arc.when) == (pin, sense, when)


def test_edges():
    case = paths.read(CHAIN)
    assert [(s.number, i, o) for s, i, o in paths.edges(case, "rise")] == [
        (1, "rise", "fall"), (2, "fall", "rise"), (3, "rise", "fall"), (4, "fall", "rise"),
        (5, "rise", "fall"), (6, "fall", "rise")]


def test_alone():
    case = paths.read(CHAIN)
    single = paths.alone(case, 0.0086)
    assert (single.load, len(single.stages)) == (0.0086, 1)
    assert single.stages[0] == replace(case.stages[0], fanout=())
    assert single.output_net(1) == "out"


# WIRING
@pytest.fixture
def schematic(kit):
    case = paths.read(CHAIN)
    return paths.setting(kit, corner("typ_nom_25", kit), case.cells(), "schematic")


def verilog_instances(text):
    found = {}
    for cell_name, name, pins in re.findall(r"^\s*(sg13g2_\w+) (\w+) \((.*)\);$", text, re.M):
        found[name] = (cell_name, {pin: net for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", pins)})
    return found


def deck_instances(deck, ports):
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0][1:].lower()] = (words[-1], dict(zip(ports[words[-1]], words[1:-1])))
    return found


@pytest.mark.parametrize("file", [CHAIN, "made_up"])
def test_deck_wires_the_verilog(kit, tmp_path, file):
    case = paths.read(CHAIN if file == CHAIN else written(tmp_path, GOOD))
    s = paths.setting(kit, corner("typ_nom_25", kit), case.cells(), "schematic")
    verilog = verilog_instances(paths.verilog(case))
    spice = deck_instances(paths.deck(s, case, SLEWS), s.ports)
    assert set(verilog) == set(spice)
    assert len(verilog) == len(case.stages) + sum(len(stage.fanout) for stage in case.stages)
    used = [net for _, pins in spice.values() for net in pins.values()]
    for name, (cell_name, pins) in verilog.items():
        assert spice[name][0] == cell_name, name
        nodes = spice[name][1]
        assert nodes["VDD"] == "VDD" and nodes["VSS"] == "VSS", name
        assert set(nodes) == set(pins) | {"VDD", "VSS"}, name
        for pin, net in pins.items():
            if net in ("1'b1", "1'b0"):
                assert nodes[pin] == {"1'b1": "VDD", "1'b0": "VSS"}[net], (name, pin)
            elif net == "":
                # An unloaded output: a node on this instance alone.
                assert used.count(nodes[pin]) == 1, (name, pin)
            else:
                assert nodes[pin] == net, (name, pin)

    # The stages run from in through n1 ... to out.
    for stage in case.stages:
        cell_name, pins = verilog[stage.instance]
        assert pins[stage.pin] == case.input_net(stage.number)
        assert pins[cell(cell_name).output] == case.output_net(stage.number)


def test_deck_filled(schematic):
    case = paths.read(CHAIN)
    deck = paths.deck(schematic, case, SLEWS)
    assert "{{" not in deck
    assert deck.splitlines()[0].startswith("* egcarry path chain: 6 stages from in to out, corner typ_nom_25")
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck
    assert deck.count(".include") == 1
    assert "COUT out 0 1e-14" in deck

    # 80 of the larger slew a half, a twentieth of the smaller one a step.
    assert "tran 2.5e-12 1.13025e-08 0 2.5e-12" in deck

    # Thresholds of the shipped header at 1.2 V: 50 % delay, 20-80 % slew, 80 % of the swing.
    assert "meas tran delay1_1 trig v(in) val=0.6 td=0 rise=1 targ v(n1) val=0.6 td=0 fall=1" in deck
    assert "meas tran slew2_1 trig v(n2) val=0.24 td=0 rise=1 targ v(n2) val=0.96 td=0 rise=1" in deck
    assert "meas tran cross1_1 trig v(in) val=0.6 td=0 rise=1 targ v(n1) val=0.24 td=0 fall=1" in deck
    assert "meas tran cross1_2 trig v(in) val=0.6 td=5.7e-09 fall=1 targ v(n1) val=0.96 td=5.7e-09 rise=1" in deck
    assert "meas tran settle6_1 find v(out) at=5.7e-09" in deck
    assert "meas tran settle6_2 find v(out) at=1.13e-08" in deck
    assert "meas tran path_2 trig v(in) val=0.6 td=5.7e-09 fall=1 targ v(out) val=0.6 td=5.7e-09 fall=1" in deck


def test_setting_ports_differ(kit, tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1 A Y VDD\n.ends\n")
    with pytest.raises(paths.PathError, match="ports A Y VDD, the path deck wires A VDD VSS Y"):
        paths.setting(kit, corner("typ_nom_25", kit), ["sg13g2_inv_1"], "extracted", tmp_path)


def test_setting_netlist_missing(kit, tmp_path):
    with pytest.raises(KitError, match="signoff extract signoff/egcarry.toml"):
        paths.setting(kit, corner("typ_nom_25", kit), ["sg13g2_inv_1"], "extracted", tmp_path)


# INPUT SOURCE
def source_points(deck):
    match = re.search(r"^VIN in 0 PWL\(([^)]*)\)$", deck, re.M)
    assert match, "no VIN line"
    numbers = [float(x) for x in match.group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


# The edge corner's deck takes the edge configuration's shape, each edge as char's Setup builds it.
def test_input_is_char_pwl_at_the_edge_corner(kit):
    at = corner("slow_0.6_-55", kit)
    case = paths.read(CHAIN)
    s = paths.setting(kit, at, case.cells(), "schematic")
    shape = read_shape("signoff/egcarry_edges.toml")
    assert s.shape == shape and shape.source != read_shape("signoff/egcarry.toml").source
    slews = {"rise": 0.61, "fall": 0.74}
    setup = Setup(kit=kit, corner=at, view="schematic", cell=cell("sg13g2_inv_1"), netlist=None,
                  ports=(), header=s.header, runner=None, shape=shape)
    fall_at = paths.timing(slews).fall_at
    expected = ([(0.0, 0.0)] + setup.edge(slews["rise"], "rise", paths.RISE_AT)
                + setup.edge(slews["fall"], "fall", fall_at))
    deck = paths.deck(s, case, slews)
    points = source_points(deck)
    assert len(points) == len(expected) == 2 * len(shape.points) + 1
    for (t, v), (te, ve) in zip(points, expected):
        assert t == pytest.approx(te, rel=1e-8, abs=1e-18)
        assert v == pytest.approx(ve, rel=1e-8, abs=1e-12)
    assert "VVDD VDD 0 0.648" in deck and ".temp -55" in deck


def test_unjudged_corner_refused(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(paths.waveforms, "GRID_FOLDER", str(tmp_path / "nogrid"))
    with pytest.raises(paths.PathError, match="no configuration judges corner typ_0.8_25"):
        paths.setting(kit, corner("typ_0.8_25", kit), ["sg13g2_inv_1"], "schematic")


def test_grid_corner_takes_its_configuration(kit):
    found = paths.setting(kit, corner("typ_0.8_25", kit), ["sg13g2_inv_1"], "schematic")
    assert found.shape.configuration == "signoff/grid/egcarry_grid_typ_0.8_25.toml"
    assert found.shape.source == "signoff/grid/waveform_typ_0.8_25.toml"


@pytest.mark.parametrize("slews", [{"rise": 0.05}, {"rise": 0.05, "fall": 0.0}, {"rise": -0.05, "fall": 0.05},
                                   {"rise": 0.05, "fall": math.nan}])
def test_input_slews_garbled(schematic, slews):
    with pytest.raises(paths.PathError, match="input slew"):
        paths.deck(schematic, paths.read(CHAIN), slews)


def test_input_edge_runs_into_the_fall(schematic):
    # A half shorter than the rising edge.
    with pytest.raises(paths.PathError, match="after the falling edge starts"):
        paths.input_points(schematic, {"rise": 0.05, "fall": 0.05}, paths.Timing(half=1e-10, step=1e-12))


# NGSPICE
class Printed:
    """A runner whose every run prints the given text."""

    def __init__(self, folder, text):
        self.folder, self.text = folder, text

    def run(self, name, text):
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", self.text)


def path_line(case, half, **changes):
    input_edge = paths.EDGES[half - 1]
    values = dict(half=half, input_slew=SLEWS[input_edge] * 1e-9, path=3e-10, path_cross=3.3e-10,
                  load=case.load * 1e-12, temper=25, vdd=1.2)
    for stage, _, out in paths.edges(case, input_edge):
        k = stage.number
        values.update({f"delay{k}": 5e-11, f"slew{k}": 4e-11, f"cross{k}": 7e-11,
                       f"settle{k}": 1.2 if out == "rise" else 0.0})
    values.update(changes)
    return "egc " + " ".join(f"{k}={v}" for k, v in values.items() if v is not None) + "\n"


def test_path_lines_parse(schematic, tmp_path):
    case = paths.read(CHAIN)
    text = path_line(case, 1) + path_line(case, 2)
    measured, _ = paths.spice(schematic, case, SLEWS, Printed(tmp_path, text))
    assert measured["rise"]["stages"][1] == (pytest.approx(0.05), pytest.approx(0.04), pytest.approx(0.07))
    assert measured["fall"]["path"] == pytest.approx(0.3)
    assert measured["fall"]["input_slew"] == pytest.approx(0.07)

    # Just inside the limits of settling and input slew.
    text = (path_line(case, 1, settle6=1.1761, settle5=0.0239, input_slew=5.049e-11)
            + path_line(case, 2, settle1=1.1761, input_slew=6.931e-11))
    paths.spice(schematic, case, SLEWS, Printed(tmp_path, text))


CASE = paths.read(CHAIN)


@pytest.mark.parametrize("text", [
    "",
    path_line(CASE, 1),                                               # second half missing
    path_line(CASE, 2) + path_line(CASE, 1),                          # halves swapped
    path_line(CASE, 1) + path_line(CASE, 2, delay6=None, slew6=None,  # one stage fewer
                                   cross6=None, settle6=None),
    path_line(CASE, 1, cross3=None) + path_line(CASE, 2),             # one measurement fewer
    path_line(CASE, 1) + path_line(CASE, 2, delay3=""),               # failed measurement
    path_line(CASE, 1) + path_line(CASE, 2, settle1=0.6),             # n1 not settled
    path_line(CASE, 1, settle6=1.1759) + path_line(CASE, 2),          # out just past 2 % under its rail
    path_line(CASE, 1, settle5=0.0241) + path_line(CASE, 2),          # n5 just past 2 % over its rail
    path_line(CASE, 1) + path_line(CASE, 2, temper=27),
    path_line(CASE, 1) + path_line(CASE, 2, vdd=1.08),
    path_line(CASE, 1, temper=None) + path_line(CASE, 2),             # no echo
    path_line(CASE, 1, input_slew=5.051e-11) + path_line(CASE, 2),    # input just past 1 % slow
    path_line(CASE, 1) + path_line(CASE, 2, input_slew=6.929e-11),    # input just past 1 % fast
    path_line(CASE, 1, load=1.0001e-14) + path_line(CASE, 2),         # load echoed off
])
def test_path_lines_garbled(schematic, tmp_path, text):
    with pytest.raises(RunError):
        paths.spice(schematic, CASE, SLEWS, Printed(tmp_path, text))


def test_chain_runs(kit, schematic, tmp_path):
    case = paths.read(CHAIN)
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        measured, result = paths.spice(schematic, case, SLEWS, runner)
    finally:
        runner.close()
    for input_edge in paths.EDGES:
        spice = measured[input_edge]
        assert spice["input_slew"] == pytest.approx(SLEWS[input_edge], rel=0.01)
        delays = [spice["stages"][s.number][0] for s in case.stages]
        for delay, slew, cross in spice["stages"].values():
            assert 0.01 < delay < cross < 0.2 and 0.01 < slew < 0.2

        # 50 % to 50 % stage by stage adds up to the whole path.
        assert sum(delays) == pytest.approx(spice["path"], rel=1e-4)
        assert spice["path_cross"] - spice["path"] == pytest.approx(
            spice["stages"][6][2] - spice["stages"][6][0], rel=1e-3)


# ONE STAGE AGAINST A SECOND DECK
# tests/cases/paths/stage_check.sp holds stage 1 of the chain with its two receivers and stage 2
# loaded as in the path, at typ_nom_25 on the schematic view, its input stretched here apart from
# egcarry.waveform, at 50 ps rise and 70 ps fall. In a run of this test the generated deck's
# stage 1 lay within 0.02 % of it on both edges, the deck without one receiver moved stage 1 by
# -14.0 and -14.7 %, and its rise delay lay 27 % over its fall delay. STAGE_CHECK catches either.
STAGE_CHECK = 0.005


def test_stage_against_second_deck(kit, schematic, tmp_path):
    case = paths.read(CHAIN)
    text = render(paths.CASES / "stage_check.sp", netlist=kit.netlist("schematic", "sg13g2_inv_1"),
                  input=hand_input(SLEWS["rise"], SLEWS["fall"]))
    receiver = "XLOAD1B y1b n1 VDD VSS sg13g2_inv_1\n"
    assert text.count(receiver) == 1
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        second = hand_delays(runner, "stage_check", text, SLEWS["rise"])
        short = hand_delays(runner, "stage_check_short", text.replace(receiver, ""), SLEWS["rise"])
        measured, _ = paths.spice(schematic, case, SLEWS, runner)
    finally:
        runner.close()

    # Keyed by stage 1's output edge: a rise at in makes n1 fall.
    generated = {paths.output_edge(case.stages[0], e): measured[e]["stages"][1][0] for e in paths.EDGES}
    for edge in paths.EDGES:
        assert generated[edge] == pytest.approx(second[edge], rel=STAGE_CHECK)
        assert abs(short[edge] / second[edge] - 1) > STAGE_CHECK
    assert abs(second["rise"] / second["fall"] - 1) > STAGE_CHECK


# STA OUTPUT
def sta_text(case=CASE, drop=None, change=None):
    lines = ["path units ns", "path as_is rise 0.330000", "path as_is fall 0.310000", "path disabled 4"]
    for input_edge in paths.EDGES:
        lines.append(f"path begin {input_edge}")
        arrival = 0.0
        for index, (pin, edge) in enumerate(paths.expected(case, input_edge)):
            if index and index % 2 == 0:
                arrival += 0.05
            lines.append(f"path point {input_edge} {pin} {edge} {arrival:.6f} 0.040000")
        lines.append(f"path end {input_edge}")
    if change:
        assert change[0] in lines, change[0]
        lines = [change[1] if line == change[0] else line for line in lines]
    if drop:
        lines.remove(drop)
    return "\n".join(lines) + "\n"


def test_sta_parse():
    found = paths.parse_sta(sta_text(), CASE)
    assert [p.pin for p in found.points["fall"]][:3] == ["in", "stage1/A", "stage1/Y"]
    assert [p.edge for p in found.points["fall"]][:3] == ["fall", "fall", "rise"]
    assert found.points["rise"][-1].arrival == pytest.approx(0.30)
    assert found.as_is == {"rise": pytest.approx(0.33), "fall": pytest.approx(0.31)}
    assert found.disabled == 4


@pytest.mark.parametrize("text", [
    "",
    sta_text(drop="path units ns"),
    sta_text(drop="path end fall"),
    sta_text(drop="path point rise stage3/Y fall 0.150000 0.040000"),
    sta_text(change=("path point rise stage3/Y fall 0.150000 0.040000",
                     "path point rise stage3/Y rise 0.150000 0.040000")),
    sta_text(change=("path point fall stage4/B rise 0.150000 0.040000",
                     "path point fall stage4/A rise 0.150000 0.040000")),
    sta_text(change=("path point rise stage2/A fall 0.050000 0.040000",
                     "path point rise load1a/A fall 0.050000 0.040000")),
    sta_text(change=("path point rise out rise 0.300000 0.040000",
                     "path point rise out rise 0.3x 0.040000")),
    sta_text(change=("path point fall stage1/Y rise 0.050000 0.040000",
                     "path point rise stage1/Y rise 0.050000 0.040000")),
    sta_text() + "Warning 1140: chain.v line 9, module sg13g2_inv_1 not found.\n",
    "Warning 1140: something\n" + sta_text(),
    sta_text() + "path begin rise\npath end rise\n",
    "\n".join(sta_text().splitlines()[:20]) + "\n",               # the fall section missing
    sta_text(drop="path as_is rise 0.330000"),
    sta_text(drop="path disabled 4"),
    sta_text(change=("path as_is rise 0.330000", "path as_is fall 0.330000")),
    sta_text(change=("path as_is fall 0.310000", "path as_is fall 0.31x")),
    sta_text(change=("path disabled 4", "path disabled four")),
    "path units ns\npath as_is rise 0.33\npath as_is fall 0.31\n",
])
def test_sta_parse_garbled(text):
    with pytest.raises(paths.StaError):
        paths.parse_sta(text, CASE)


def test_sta_script_paths():
    # Relative paths are made whole: sta runs in its own folder.
    script = paths.sta_script(CASE, ["a/x.lib", "a/y.lib"], "a/chain.v", SLEWS)
    here = Path.cwd()
    assert "set design chain" in script
    assert f"set libraries [list {{{here}/a/x.lib}} {{{here}/a/y.lib}}]" in script
    assert f"set netlist {{{here}/a/chain.v}}" in script
    assert "set rise_slew 0.05" in script and "set fall_slew 0.07" in script and "set load 0.01" in script
    with pytest.raises(paths.StaError, match="space"):
        paths.sta_script(CASE, ["a b/x.lib"], "a/chain.v", SLEWS)


def test_sta_missing(tmp_path):
    with pytest.raises(paths.StaError, match="not found"):
        paths.run_sta(CASE, ["x.lib"], tmp_path, SLEWS, sta="egcarry-no-such-sta")


# The kit's shipped library only gives OpenSTA tables to walk here; no figure of it is compared.
def test_walker_runs(kit, tmp_path):
    found, script, log = paths.run_sta(CASE, [kit.core_liberty("typ")], tmp_path, SLEWS)
    assert [(p.pin, p.edge) for p in found.points["rise"]] == paths.expected(CASE, "rise")
    assert all(p.slew > 0 for e in paths.EDGES for p in found.points[e])
    assert found.points["rise"][0].slew == pytest.approx(0.05) and found.points["fall"][0].slew == pytest.approx(0.07)


# TIED-OFF STATES
# A made-up library: the inverter's delay is 0.010 ns plus 0.1 of its input slew past 0.01 ns, and
# the xor2's A arc when B makes a 0.05 ns slew where every other arc makes 0.5 ns. With B tied
# high, the last inverter sees 0.05 ns, 0.014 ns of delay, where OpenSTA as it is merges the
# tied-off arc's 0.5 ns and gives 0.059 ns. Stage 1 takes 0.014 ns (rise input, 0.05 ns slew) or
# 0.016 ns (fall, 0.07 ns), the xor2 0.020 ns.
TIED = Path(__file__).resolve().parent / "cases" / "tied_xor"


@pytest.mark.parametrize("input_edge, first", [("rise", 0.014), ("fall", 0.016)])
def test_walker_takes_the_tied_state_slew(tmp_path, input_edge, first):
    case = paths.read(TIED / "tied_xor.toml")
    found, script, log = paths.run_sta(case, [TIED / "tied_xor.lib"], tmp_path, SLEWS)
    points = {p.pin: p for p in found.points[input_edge]}
    assert points["stage2/X"].slew == pytest.approx(0.05, abs=1e-6)
    assert points["out"].arrival == pytest.approx(first + 0.020 + 0.014, abs=1e-6)
    assert found.as_is[input_edge] == pytest.approx(first + 0.020 + 0.059, abs=1e-6)
    assert found.disabled > 0


def test_sta_fails_on_error(kit, tmp_path):
    with pytest.raises(paths.StaError, match="sta exited"):
        paths.run_sta(CASE, [tmp_path / "absent.lib"], tmp_path, SLEWS)


def test_libraries_missing(tmp_path):
    folder = tmp_path / "lib" / "typ_nom_25"
    folder.mkdir(parents=True)
    (folder / "sg13g2_inv_1.lib").write_text("library (x) {}\n")
    with pytest.raises(paths.PathError, match="sg13g2_nand2_2.lib missing: run 'make char'"):
        paths.libraries(folder, CASE, "schematic", SHAPE)


# VIEW AND SHAPE OF THE LIBRARIES
# Each library's comment must give the path run's view and the corner's driver shape.
SHAPE = "signoff/waveform_typ_nom_25.toml"


def library_with_comment(folder, name, view="schematic", shape=SHAPE):
    path = folder / f"{name}.lib"
    path.write_text(f'library (egcarry_{name}_typ_nom_25) {{\n  comment : "egcarry: {name} at corner typ_nom_25 '
                    f'(1.2 V, 25 C), ngspice runs of the {view} view, driver shape {shape}";\n}}\n')
    return path


def test_libraries_of_view_and_shape(kit, tmp_path):
    found = [library_with_comment(tmp_path, name) for name in ("sg13g2_inv_1", "sg13g2_nand2_2")]
    assert paths.libraries(tmp_path, CASE, "schematic", SHAPE) == found
    assert paths.libraries(tmp_path, CASE, "schematic", f"./{SHAPE}") == found
    assert paths.shape_of(corner("typ_nom_25", kit)).source == SHAPE


@pytest.mark.parametrize("view, shape", [("extracted", SHAPE), ("schematic", "signoff/waveform_slow_0.6_-55.toml")])
def test_libraries_of_another_view_or_shape(tmp_path, view, shape):
    library_with_comment(tmp_path, "sg13g2_inv_1")
    other = library_with_comment(tmp_path, "sg13g2_nand2_2", view, shape)
    with pytest.raises(paths.PathError) as error:
        paths.libraries(tmp_path, CASE, "schematic", SHAPE)
    expected = (f"{other} holds ngspice runs of the extracted view, not of the schematic view asked for"
                if view != "schematic" else f"{other} was made with driver shape {shape}, not with {SHAPE}")
    assert str(error.value) == expected


def test_libraries_without_provenance(tmp_path):
    library_with_comment(tmp_path, "sg13g2_inv_1")
    (tmp_path / "sg13g2_nand2_2.lib").write_text('library (x) {\n  comment : "made up";\n}\n')
    with pytest.raises(paths.PathError, match="sg13g2_nand2_2.lib: comment 'made up' does not give the view"):
        paths.libraries(tmp_path, CASE, "schematic", SHAPE)


# FO4 SLEWS FROM THE CHAR RECORD
def place_record(build, capacitance):
    path = build / "char" / "typ_nom_25" / "sg13g2_inv_1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": "sg13g2_inv_1", "corner": "typ_nom_25", "capacitance": capacitance}))
    return path


def test_fo4_slews(tmp_path):
    place_record(tmp_path, {"A": {"fo4_slew": {"rise": 0.057, "fall": 0.050}}})
    assert paths.fo4_slews(tmp_path, "typ_nom_25") == {"rise": 0.057, "fall": 0.050}


@pytest.mark.parametrize("capacitance", [
    {}, {"A": {}}, {"A": {"fo4_slew": {"rise": 0.057}}}, {"A": {"fo4_slew": {"rise": 0.057, "fall": 0}}},
    {"A": {"fo4_slew": {"rise": 0.057, "fall": "0.05"}}}, {"A": {"fo4_slew": [0.057, 0.05]}}, [],
])
def test_fo4_slews_garbled(tmp_path, capacitance):
    path = place_record(tmp_path, capacitance)
    with pytest.raises(paths.PathError, match=re.escape(str(path)) + ".*run 'egcarry char' for sg13g2_inv_1"):
        paths.fo4_slews(tmp_path, "typ_nom_25")


def test_fo4_slews_missing_or_cut(tmp_path):
    with pytest.raises(paths.PathError, match="sg13g2_inv_1.json missing: run 'egcarry char'"):
        paths.fo4_slews(tmp_path, "typ_nom_25")
    place_record(tmp_path, {}).write_text('{"cell": "sg13g2_inv_1", ')
    with pytest.raises(paths.PathError, match="not a whole char record"):
        paths.fo4_slews(tmp_path, "typ_nom_25")


# STAGE TABLE
def measured_of(delay, slew, path, case=CASE):
    return {e: dict(stages={s.number: (delay, slew, 1.5 * delay) for s in case.stages}, path=path,
                    path_cross=1.2 * path, input_slew=SLEWS[e]) for e in paths.EDGES}


def test_stage_table_errors():
    rows = paths.stage_table(CASE, "typ_nom_25", paths.parse_sta(sta_text(), CASE), measured_of(0.04, 0.05, 0.25))
    stage = rows[0]
    assert (stage.path, stage.corner, stage.input_edge, stage.stage, stage.cell, stage.pin, stage.output_edge) == (
        "chain", "typ_nom_25", "rise", 1, "sg13g2_inv_1", "A", "fall")
    assert stage.key == "chain:stage:1_rise"

    # STA 50 ps against ngspice 40 ps is slow, STA slew 40 ps against 50 ps is low.
    assert stage.sta_delay == pytest.approx(0.05)
    assert stage.delay_error == pytest.approx(0.25)
    assert stage.slew_error == pytest.approx(-0.2)
    assert stage.spice_cross == pytest.approx(0.06)
    path = [r for r in rows if r.stage == 0 and r.input_edge == "fall"][0]
    assert path.sta_delay == pytest.approx(0.30)
    assert path.delay_error == pytest.approx(0.2)
    assert len(rows) == 14


@pytest.mark.parametrize("delay, slew, path", [(0.0, 0.05, 0.25), (-0.04, 0.05, 0.25), (0.04, 0.0, 0.25),
                                               (0.04, 0.05, -0.25), (0.04, math.inf, 0.25)])
def test_stage_table_rejects_figures(delay, slew, path):
    with pytest.raises(paths.PathError):
        paths.stage_table(CASE, "typ_nom_25", paths.parse_sta(sta_text(), CASE), measured_of(delay, slew, path))


def test_stage_table_rejects_sta_zero():
    text = sta_text(change=("path point rise stage1/Y fall 0.050000 0.040000",
                            "path point rise stage1/Y fall 0.000000 0.040000"))
    with pytest.raises(paths.PathError, match="stage 1: sta_delay"):
        paths.stage_table(CASE, "typ_nom_25", paths.parse_sta(text, CASE), measured_of(0.04, 0.05, 0.25))


# PATH ROWS
# The whole path's row is the one of stage 0.
def test_path_rows():
    rows = [paths.Row("chain", "typ_nom_25", "rise", stage, "sg13g2_inv_1", "A", "fall", 0.05 * (stage + 1), 0.05,
                      0.04, 0.04, 0.07) for stage in (0, 1, 2)]
    assert paths.path_rows(rows) == [rows[0]]
    assert paths.stage_rows(rows) == rows[1:]


# PENDING ROWS
def rows_with(errors, corner_name="typ_nom_25", name="chain"):
    """Stage rows of both input edges, every delay error 0 unless given as {(stage, edge): error}."""
    rows = []
    for input_edge in paths.EDGES:
        for stage in CASE.stages:
            error = errors.get((stage.number, input_edge), 0.0)
            rows.append(paths.Row(name, corner_name, input_edge, stage.number, stage.cell, stage.pin, "rise",
                                  0.05 * (1 + error), 0.05, 0.04, 0.04, 0.07))
    return rows


def test_pending_all_within():
    assert paths.check_pending(rows_with({}), [("plan:effort", "not built yet")]) == []


@pytest.mark.parametrize("error, figure", [(0.101, "+10.1 %"), (-0.101, "-10.1 %")])
def test_pending_stage_past_bound(error, figure):
    rows = rows_with({(1, "rise"): error})
    problems = paths.check_pending(rows, [])
    assert len(problems) == 1 and "chain:stage:1_rise" in problems[0]
    assert paths.check_pending(rows, [("chain:stage:1_rise", f"STA {figure} against ngspice at typ_nom_25")]) == []

    # The row must name the corner where the stage is past the bound.
    problems = paths.check_pending(rows, [("chain:stage:1_rise", f"STA {figure} against ngspice at fast_nom_-40")])
    assert len(problems) == 1 and f"does not give the {figure} at typ_nom_25" in problems[0]


# The message gives the stage's error in percent.
@pytest.mark.parametrize("error, figure", [(0.101, "+10.1 %"), (-0.101, "-10.1 %")])
def test_pending_message_figure(error, figure):
    problems = paths.check_pending(rows_with({(1, "rise"): error}), [])
    assert problems == [f"stage 1 of chain (sg13g2_inv_1 A, rise input, at typ_nom_25) is {figure} off ngspice "
                        f"and has no pending row chain:stage:1_rise"]


@pytest.mark.parametrize("error, figure", [(0.051, "+5.1 %"), (-0.051, "-5.1 %")])
def test_pending_message_figure_of_definition(error, figure):
    comparison = paths.compare("chain", "typ_nom_25", "rise", 0.0086 * (1 + error), 0.0086)
    problems = paths.check_pending(rows_with({}), [], [comparison])
    assert problems == [f"the written fanout of chain stage 1 (rise out, at typ_nom_25) is {figure} off its "
                        f"{paths.DEFINITION} match and has no pending row chain:definition:rise"]


@pytest.mark.parametrize("error, figure", [(0.099, "+9.9 %"), (-0.099, "-9.9 %")])
def test_pending_row_for_stage_within(error, figure):
    rows = rows_with({(6, "fall"): error})
    assert paths.check_pending(rows, []) == []
    problems = paths.check_pending(rows, [("chain:stage:6_fall", "STA 9.9 % against ngspice at typ_nom_25")])
    assert problems == [f"pending row chain:stage:6_fall names typ_nom_25, where it is within 10 % ({figure})"]


def test_pending_rows_across_corners():
    # Past at typ_nom_25 only: the row names that corner, and a row naming a corner not run stands.
    rows = rows_with({(2, "rise"): -0.121}) + rows_with({}, "slow_nom_125")
    assert paths.check_pending(rows, [("chain:stage:2_rise", "STA -12.1 % at typ_nom_25, -11.0 % at fast_nom_-40")]) == []
    problems = paths.check_pending(rows, [("chain:stage:2_rise", "STA -12.1 % at typ_nom_25 and slow_nom_125")])
    assert len(problems) == 1 and "names slow_nom_125, where it is within" in problems[0]


def test_pending_row_without_figure():
    rows = rows_with({(1, "fall"): 0.196})
    problems = paths.check_pending(rows, [("chain:stage:1_fall", "STA 17.1 % against ngspice at typ_nom_25")])
    assert len(problems) == 1 and "+19.6 %" in problems[0]


@pytest.mark.parametrize("key, reason", [
    ("chain:stage:7_rise", "at typ_nom_25"), ("chain:stage:0_rise", "at typ_nom_25"),
    ("chain:stage:1_up", "at typ_nom_25"), ("chain:stage:1", "at typ_nom_25"),
    ("chain:stages:1_rise", "at typ_nom_25"), ("chain:stage:1_rise", "at no corner"),
])
def test_pending_row_garbled(key, reason):
    problems = paths.check_pending(rows_with({}), [(key, f"STA 12.0 % against ngspice {reason}")])
    assert len(problems) == 1 and key in problems[0]


def test_pending_row_of_another_path():
    # Rows of paths not timed here are left to their own runs.
    assert paths.check_pending(rows_with({}), [("show_1:stage:9_rise", "STA 12.0 % at typ_nom_25")]) == []


def test_pending_row_twice():
    rows = rows_with({(1, "rise"): 0.171})
    pending = [("chain:stage:1_rise", "17.1 % at typ_nom_25"), ("chain:stage:1_rise", "17.1 % at typ_nom_25")]
    assert any("twice" in p for p in paths.check_pending(rows, pending))


def test_pending_file_rows_read():
    # The path rows of signoff/pending take the forms the check reads.
    from egcarry.pending import corners_named, read
    names = {case.name for case in paths.cases()}
    keys = [key for key, _ in read(ROOT / "signoff" / "pending") if key.split(":")[0] in names]
    for key, reason in read(ROOT / "signoff" / "pending"):
        if key.split(":")[0] in names:
            assert (paths.STAGE_KEY.fullmatch(key) or paths.DEFINITION_KEY.fullmatch(key)), key
            assert corners_named(reason), key
    assert len(keys) == len(set(keys))


# THE COMMAND
@pytest.mark.parametrize("words, says", [
    (["--corners", ""], "--corners names no corner"),
    (["--corners", "typ_nom_25,,fast_nom_-40"], "--corners 'typ_nom_25,,fast_nom_-40' has an empty name"),
    (["--corners", "typ_nom_25,typ_nom_25"], "--corners names typ_nom_25 more than once"),
    (["--corners", "typ_0.8_25"], "no configuration judges corner typ_0.8_25"),
    (["--corners", "typ_nom_25", "--paths", ""], "--paths names no path"),
    (["--corners", "typ_nom_25", "--paths", ","], "--paths names no path"),
    (["--corners", "typ_nom_25", "--paths", "chain,"], "--paths 'chain,' has an empty name"),
    (["--corners", "typ_nom_25", "--paths", "chain,nosuch"], "--paths nosuch: no such file in"),
])
def test_command_arguments(kit, tmp_path, capsys, monkeypatch, words, says):
    monkeypatch.setattr(paths.waveforms, "GRID_FOLDER", str(tmp_path.parent / "nogrid"))
    code = cli.main(["--build", str(tmp_path), "paths", *words, "--view", "schematic", "-j", "1"])
    assert code == 1
    assert says in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_command_could_not_judge(kit, tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "paths", "--corners", "typ_nom_25", "--paths", "chain",
                     "--view", "schematic", "-j", "1"])
    assert code == 1
    out = capsys.readouterr().out
    assert f"could not judge chain at typ_nom_25: {tmp_path}/char/typ_nom_25/sg13g2_inv_1.json missing" in out
    assert not (tmp_path / "paths" / "typ_nom_25" / "chain.json").exists()


# The whole-path gate over made-up runs: every case timed, its record written, the lines printed.
def made_up_run(case, corner_name, error):
    rows = rows_with({}, corner_name, case.name)
    # OpenSTA as it is lies 20 % off, which the gate does not judge.
    rows += [paths.Row(case.name, corner_name, e, 0, "path", "in to out", "rise", 0.3 * (1 + error), 0.3,
                       0.04, 0.04, 0.33, 0.36) for e in paths.EDGES]
    return paths.PathRun(case=case, corner=corner_name, view="schematic", slews=SLEWS, input_slews=SLEWS,
                         rows=rows, timing=paths.timing(SLEWS), shape="made up", deck=Path("d.sp"),
                         log=Path("d.log"), sta_script=Path("s.tcl"), sta_log=Path("s.log"), libraries=[],
                         netlists={})


@pytest.mark.parametrize("error, passed", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_check_whole_path(kit, tmp_path, monkeypatch, error, passed):
    other = replace(CASE, name="other")
    monkeypatch.setattr(paths, "fo4_slews", lambda build, name: SLEWS)
    monkeypatch.setattr(paths, "time_path", lambda kit, at, case, *rest: made_up_run(
        case, at.name, error if case.name == "chain" else 0.0))
    monkeypatch.setattr(paths, "definition_check", lambda *args: {})
    runner = SimpleNamespace(jobs=2, writing=threading.Lock(), check=lambda: None)
    lines, ok = paths.check(kit, [corner("typ_nom_25", kit)], [CASE, other], runner, [], "schematic", tmp_path)
    assert ok is passed
    assert len([line for line in lines if "path in to out" in line]) == 4
    assert any("chain at typ_nom_25, rise input: the whole path" in line for line in lines) is not passed
    assert all("OpenSTA with the tied-off edges' slews 360.00 ps, +20.0 %, not gated" in line
               for line in lines if "path in to out" in line)
    record = json.loads((tmp_path / "paths" / "typ_nom_25" / "chain.json").read_text())
    assert record["rows"][-1]["delay_error"] == pytest.approx(error)
    assert record["rows"][-1]["sta_as_is"] == pytest.approx(0.36)


def test_check_could_not_judge(kit, tmp_path, monkeypatch):
    def fails(kit, at, case, *rest):
        if case.name == "chain":
            raise RunError("ngspice exited 1")
        return made_up_run(case, at.name, 0.0)

    monkeypatch.setattr(paths, "fo4_slews", lambda build, name: SLEWS)
    monkeypatch.setattr(paths, "time_path", fails)
    monkeypatch.setattr(paths, "definition_check", lambda *args: {})
    runner = SimpleNamespace(jobs=1, writing=threading.Lock(), check=lambda: None)
    lines, ok = paths.check(kit, [corner("typ_nom_25", kit)], [CASE, replace(CASE, name="other")], runner, [],
                            "schematic", tmp_path)
    assert not ok
    assert "could not judge chain at typ_nom_25: ngspice exited 1" in lines
    assert (tmp_path / "paths" / "typ_nom_25" / "other.json").is_file()


# DEFINITION CHECK
# A stage-1 fanout past 5 % of its definition's match stands in signoff/pending with its figure,
# as a stage past 10 % does: it fails the command only without its row.
@pytest.mark.parametrize("error, over", [(0.051, True), (0.049, False), (-0.051, True), (-0.049, False)])
def test_check_definition_bound(kit, tmp_path, monkeypatch, error, over):
    monkeypatch.setattr(paths, "fo4_slews", lambda build, name: SLEWS)
    monkeypatch.setattr(paths, "time_path", lambda kit, at, case, *rest: made_up_run(case, at.name, 0.0))
    monkeypatch.setattr(paths, "definition_check", lambda *args: {
        "rise": paths.compare("chain", "typ_nom_25", "rise", 0.0086 * (1 + error), 0.0086),
        "fall": paths.compare("chain", "typ_nom_25", "fall", 0.0086, 0.0086)})
    runner = SimpleNamespace(jobs=1, writing=threading.Lock(), check=lambda: None)
    at = [corner("typ_nom_25", kit)]
    lines, ok = paths.check(kit, at, [CASE], runner, [], "schematic", tmp_path)
    assert ok is not over
    assert any("has no pending row chain:definition:rise" in line for line in lines) is over
    row = ("chain:definition:rise", f"written fanout {100 * error:+.1f} % off its match at typ_nom_25")
    lines, ok = paths.check(kit, at, [CASE], runner, [row], "schematic", tmp_path)
    assert ok is over
    assert any("where it is within 5 %" in line for line in lines) is not over
    record = json.loads((tmp_path / "paths" / "typ_nom_25" / "chain.json").read_text())
    assert record["definition_check"][0]["error"] == pytest.approx(error)


@pytest.mark.parametrize("ratio, passed", [
    (1.0501, False), (1.0499, True),      # written above matched
    (0.9499, False), (0.9501, True),      # written below matched
])
def test_definition_bound(ratio, passed):
    comparison = paths.compare("chain", "typ_nom_25", "rise", 0.0086 * ratio, 0.0086)
    assert comparison.error == pytest.approx(ratio - 1)
    assert comparison.passed is passed


@pytest.mark.parametrize("written_value, matched", [
    (0.0, 0.0086), (-0.0124, 0.0086), (math.nan, 0.0086), (None, 0.0086), (0.0124, 0.0), (0.0124, math.inf),
])
def test_definition_garbled(written_value, matched):
    with pytest.raises(paths.PathError):
        paths.compare("chain", "typ_nom_25", "rise", written_value, matched)


LIBRARY = """library (made_up) {{
  cell ({cell}) {{
    pin ({pin}) {{
      direction : input;
      {attributes}
    }}
  }}
}}
"""


def made_up_library(folder, cell_name, attributes, pin="A"):
    path = folder / f"{cell_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIBRARY.format(cell=cell_name, pin=pin, attributes=attributes))
    return path


def test_written_fanout_edges_not_swapped(tmp_path):
    # Made-up pins whose two edges differ: the rise sum takes rise_capacitance only.
    made_up_library(tmp_path, "sg13g2_inv_1", "rise_capacitance : 0.0031; fall_capacitance : 0.0027;")
    made_up_library(tmp_path, "sg13g2_nand2_2", "rise_capacitance : 0.0065; fall_capacitance : 0.0058;")
    assert paths.written_fanout(CASE, tmp_path, "rise") == pytest.approx(0.0065 + 2 * 0.0031)
    assert paths.written_fanout(CASE, tmp_path, "fall") == pytest.approx(0.0058 + 2 * 0.0027)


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
    with pytest.raises(paths.PathError, match=says):
        paths.written_fanout(CASE, tmp_path, "rise")


# liberty-parser asserts on a cell, pin or attribute it does not find once; each fails naming the
# library.
@pytest.mark.parametrize("cell_name, pin, attributes, says", [
    ("sg13g2_inv_2", "A", "rise_capacitance : 0.0031;", "0 cells sg13g2_inv_1, one expected"),
    ("sg13g2_inv_1", "B", "rise_capacitance : 0.0031;", "sg13g2_inv_1 has 0 pins A, one expected"),
    ("sg13g2_inv_1", "A", "rise_capacitance : 0.0031; rise_capacitance : 0.0032;",
     "sg13g2_inv_1 A has 2 rise_capacitance, one expected"),
])
def test_pin_capacitance_not_found_once(tmp_path, cell_name, pin, attributes, says):
    path = tmp_path / "sg13g2_inv_1.lib"
    path.write_text(LIBRARY.format(cell=cell_name, pin=pin, attributes=attributes))
    with pytest.raises(paths.PathError) as error:
        paths.pin_capacitance(path, "sg13g2_inv_1", "A", "rise")
    assert str(error.value) == f"{path}: {says}"


def test_pin_capacitance_twice(tmp_path):
    path = tmp_path / "sg13g2_inv_1.lib"
    text = LIBRARY.format(cell="sg13g2_inv_1", pin="A", attributes="rise_capacitance : 0.0031;")
    path.write_text(text.replace("  cell (", "  cell (sg13g2_inv_1) {\n  }\n  cell (", 1))
    with pytest.raises(paths.PathError, match="2 cells sg13g2_inv_1, one expected"):
        paths.pin_capacitance(path, "sg13g2_inv_1", "A", "rise")
    path.write_text(text.replace("    pin (A) {", "    pin (A) {\n    }\n    pin (A) {", 1))
    with pytest.raises(paths.PathError, match="sg13g2_inv_1 has 2 pins A, one expected"):
        paths.pin_capacitance(path, "sg13g2_inv_1", "A", "rise")


def test_written_fanout_missing(tmp_path):
    made_up_library(tmp_path, "sg13g2_inv_1", "rise_capacitance : 0.0031;")
    with pytest.raises(paths.PathError, match="sg13g2_nand2_2.lib missing: run 'make char'"):
        paths.written_fanout(CASE, tmp_path, "rise")
    made_up_library(tmp_path, "sg13g2_nand2_2", "rise_capacitance : 0.0065;", pin="B")
    with pytest.raises(paths.PathError, match="sg13g2_nand2_2 has 0 pins A"):
        paths.written_fanout(CASE, tmp_path, "rise")


class CurveRunner:
    """A runner that answers each one-stage deck from made-up delay curves of its capacitor."""

    def __init__(self, folder):
        self.folder = folder
        self.decks = 0

    def run(self, name, text):
        self.decks += 1
        load = float(re.search(r"^COUT out 0 (\S+)$", text, re.M).group(1))
        # In rises, out falls.
        fall, rise = delay_curve(load * 1e15) * 1e-12, (delay_curve(load * 1e15) + 5.0) * 1e-12
        lines = "".join(f"egc half={half} input_slew={SLEWS[edge] * 1e-9} delay1={delay} slew1=4e-11 "
                        f"cross1={2 * delay} settle1={settle} path={delay} path_cross={2 * delay} "
                        f"load={load} temper=25 vdd=1.2\n"
                        for half, edge, delay, settle in ((1, "rise", fall, 0.0), (2, "fall", rise, 1.2)))
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", lines)


# The chain's stage 1 is an inv_1 with its output falling on a rising input. A made-up path run
# puts its 50 % delays at those of 11.0 fF (output fall) and 12.4 fF (output rise) on the curve
# runner, and its 80 % crossings at twice those. The written fanout of the made-up libraries is
# 12.7 fF rise and 11.2 fF fall.
def found_run(targets):
    rows = []
    for input_edge, output in (("rise", "fall"), ("fall", "rise")):
        delay = (delay_curve(1e3 * targets[output]) + (5.0 if output == "rise" else 0.0)) * 1e-3
        rows.append(paths.Row("chain", "typ_nom_25", input_edge, 1, "sg13g2_inv_1", "A", output,
                              delay, delay, 0.04, 0.04, 2 * delay))
    return replace(made_up_run(CASE, "typ_nom_25", 0.0), rows=rows)


def fanout_libraries(folder):
    made_up_library(folder, "sg13g2_inv_1", "rise_capacitance : 0.0031; fall_capacitance : 0.0027;")
    made_up_library(folder, "sg13g2_nand2_2", "rise_capacitance : 0.0065; fall_capacitance : 0.0058;")


@pytest.mark.parametrize("definition", ["delay", "crossing"])
def test_definition_check(kit, tmp_path, definition):
    fanout_libraries(tmp_path)
    runner = CurveRunner(tmp_path)
    found = paths.definition_check(kit, corner("typ_nom_25", kit), found_run({"fall": 0.0110, "rise": 0.0124}),
                                   runner, tmp_path, definition, "schematic")
    assert found["rise"].matched == pytest.approx(0.0124, rel=2e-3)
    assert found["fall"].matched == pytest.approx(0.0110, rel=2e-3)
    assert found["rise"].written == pytest.approx(0.0127) and found["fall"].written == pytest.approx(0.0112)
    assert found["rise"].passed and found["fall"].passed
    assert runner.decks == len(paths.FACTORS)


def test_definition_check_past_sweep(kit, tmp_path):
    fanout_libraries(tmp_path)
    with pytest.raises(paths.PathError, match="stage 1 rise: target .* lies above"):
        paths.definition_check(kit, corner("typ_nom_25", kit), found_run({"fall": 0.0110, "rise": 0.040}),
                               CurveRunner(tmp_path), tmp_path, "crossing", "schematic")


def test_definition_check_unknown(kit, tmp_path):
    with pytest.raises(paths.PathError, match="no check of definition two_stage"):
        paths.definition_check(kit, corner("typ_nom_25", kit), found_run({"fall": 0.011, "rise": 0.012}),
                               CurveRunner(tmp_path), tmp_path, "two_stage", "schematic")


def test_stage1_alone_runs(kit, schematic, tmp_path):
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        small, _ = paths.spice(schematic, paths.alone(CASE, 0.005), SLEWS, runner, "small")
        large, _ = paths.spice(schematic, paths.alone(CASE, 0.010), SLEWS, runner, "large")
    finally:
        runner.close()
    for edge in paths.EDGES:
        for index in range(3):
            assert 0 < small[edge]["stages"][1][index] < large[edge]["stages"][1][index]
